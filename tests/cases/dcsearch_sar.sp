* search at DC on a stand-in: out = VREF + lsb*(nnull - N), window VREF +- d, N from the bit sources
.param lsb = 0.09 nnull = 37.4 d = 0.07 vddd = 1.2
vddd vddd 0 {vddd}
vref vref 0 1.65
vpos6 pos6 0 0
vpos5 pos5 0 0
vpos4 pos4 0 0
vpos3 pos3 0 0
vpos2 pos2 0 0
vpos1 pos1 0 0
vpos0 pos0 0 0
vneg6 neg6 0 0
vneg5 neg5 0 0
vneg4 neg4 0 0
vneg3 neg3 0 0
vneg2 neg2 0 0
vneg1 neg1 0 0
vneg0 neg0 0 0
bn n 0 v = (64*v(pos6) + 32*v(pos5) + 16*v(pos4) + 8*v(pos3) + 4*v(pos2) + 2*v(pos1) + v(pos0)
+ - 64*v(neg6) - 32*v(neg5) - 16*v(neg4) - 8*v(neg3) - 4*v(neg2) - 2*v(neg1) - v(neg0))/vddd
xana n vref dcstandin
.subckt dcstandin n vref
bout out 0 v = min(max(1.65 + lsb*(nnull - v(n)), 0.2), 3.06)
rout out 0 1meg
.ends
blo lo_n 0 v = v(xana.out) >= v(vref) - d ? vddd : 0
bhi hi_n 0 v = v(xana.out) <= v(vref) + d ? vddd : 0
.control
let vdl = @vddd[dc]
set vdl = $&vdl
let thd = vdl/2
set thd = $&thd
.include ../../benches/search.inc
echo "code = $c"
echo "resid = $residc"
echo "hi = $hic"
.endc
.end
