* dac_dnl: DNL of both offset DACs from their bit currents, one mismatch sample a run
* Both DACs from the real bias, each output held at VREF by an ammeter (out sits there at the null).
* The units steer to iout or the dump, so with iout held the code's current is the sum of its
* bits' currents: zero code, then each bit alone (in both DACs at once), gives all 127 steps.
.include build/xschem/ptd_bias.spice
.include build/xschem/ptd_dac.spice

vdda vdda 0 {vdd}
vaon aons 0 {vdd}
raon aons aon 2k
xbias vdda 0 aon vg vbn vbp vcn vcp ptd_bias
vpos ipos 0 {vdd/2}
vneg ineg 0 {vdd/2}

* bits at VDDA level through an up-shifter's output resistance
vb6 b6s 0 0
rb6 b6s b6 2k
vb5 b5s 0 0
rb5 b5s b5 2k
vb4 b4s 0 0
rb4 b4s b4 2k
vb3 b3s 0 0
rb3 b3s b3 2k
vb2 b2s 0 0
rb2 b2s b2 2k
vb1 b1s 0 0
rb1 b1s b1 2k
vb0 b0s 0 0
rb0 b0s b0 2k
xdacpos vdda 0 b6 b5 b4 b3 b2 b1 b0 ipos vbp vcp aon ptd_dac
xdacneg vdda 0 b6 b5 b4 b3 b2 b1 b0 ineg vbp vcp aon ptd_dac

.control
let x = @vdda[dc]
set vh = $&x

* current out of each DAC (into the ammeter), zero code first, then each bit alone
op
let x = -i(vpos)
set p0 = $&x
let x = -i(vneg)
set n0 = $&x
destroy all
foreach k 0 1 2 3 4 5 6
  alter vb$k dc = $vh
  op
  let x = -i(vpos) - $p0
  set pb$k = $&x
  let x = -i(vneg) - $n0
  set nb$k = $&x
  alter vb$k dc = 0
  destroy all
end

* DNL at every code step from the bit currents, LSB = full scale / 127
let bits = vector(14)
let bits[0] = $pb0
let bits[1] = $pb1
let bits[2] = $pb2
let bits[3] = $pb3
let bits[4] = $pb4
let bits[5] = $pb5
let bits[6] = $pb6
let bits[7] = $nb0
let bits[8] = $nb1
let bits[9] = $nb2
let bits[10] = $nb3
let bits[11] = $nb4
let bits[12] = $nb5
let bits[13] = $nb6
let worst = 0
foreach side 0 7
  let full = 0
  foreach k 0 1 2 3 4 5 6
    let full = full + bits[$side + $k]
  end
  let lsb = full/127
  let code = 1
  let prev = 0
  repeat 127
    let c = code
    let i = 0
    foreach k 0 1 2 3 4 5 6
      let half = floor(c/2)
      let i = i + (c - 2*half)*bits[$side + $k]
      let c = half
    end
    let dnl = abs((i - prev)/lsb - 1)
    if dnl gt worst
      let worst = dnl
    end
    let prev = i
    let code = code + 1
  end
  let lsb_na = abs(lsb)*1e9
  echo "lsb_na = $&lsb_na"
end
let dnl_lsb = worst
echo "dnl_lsb = $&dnl_lsb"
.endc
.end
