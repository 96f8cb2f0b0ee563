* the sensing chain (ptd_sense) at DC as xana, held as the logic and ptd_lgate hold it in a search:
* vddsw from the header's on-resistance, alive_h high, aon and the code bits from logic gates
* the first Newton pass never converges on the extracted core and gmin stepping follows anyway:
* skip it (same codes and out to seven digits, half the time; doc/failures.md, CI time)
.option noopiter
vdda vdda 0 {vdd}
vddd vsws 0 {vddd}
rsw vsws vddsw 10
vref_src vrs 0 {vdd/2}
rref vrs vref 1k
valive alives 0 {vdd}
ralive alives alive_h 2k
vaon aons 0 {vddd}
raon aons aon 2k
vpos6 pos6s 0 0
rpos6 pos6s pos6 2k
vpos5 pos5s 0 0
rpos5 pos5s pos5 2k
vpos4 pos4s 0 0
rpos4 pos4s pos4 2k
vpos3 pos3s 0 0
rpos3 pos3s pos3 2k
vpos2 pos2s 0 0
rpos2 pos2s pos2 2k
vpos1 pos1s 0 0
rpos1 pos1s pos1 2k
vpos0 pos0s 0 0
rpos0 pos0s pos0 2k
vneg6 neg6s 0 0
rneg6 neg6s neg6 2k
vneg5 neg5s 0 0
rneg5 neg5s neg5 2k
vneg4 neg4s 0 0
rneg4 neg4s neg4 2k
vneg3 neg3s 0 0
rneg3 neg3s neg3 2k
vneg2 neg2s 0 0
rneg2 neg2s neg2 2k
vneg1 neg1s 0 0
rneg1 neg1s neg1 2k
vneg0 neg0s 0 0
rneg0 neg0s neg0 2k
* the logic's inputs on hi_n, lo_n
chi hi_n 0 5f
clo lo_n 0 5f
xana vdda 0 vref vddsw alive_h aon pos6 pos5 pos4 pos3 pos2 pos1 pos0
+ neg6 neg5 neg4 neg3 neg2 neg1 neg0 hi_n lo_n ptd_sense
