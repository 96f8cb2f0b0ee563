* the pins at time $tread: N0, N1 (two's complement), V0, V1; dt_codes only when both are valid
meas tran vdd_d find v(VDDD) at = $tread
let thr = vdd_d/2
meas tran v0_end find v(V0) at = $tread
meas tran v1_end find v(V1) at = $tread
let n0 = 0
let n1 = 0
let w = 1
foreach k 0 1 2 3 4 5 6 7
  meas tran b0 find v(N0_$k) at = $tread
  meas tran b1 find v(N1_$k) at = $tread
  let n0 = n0 + (b0 gt thr)*w
  let n1 = n1 + (b1 gt thr)*w
  let w = w*2
end
if n0 gt 127
  let n0 = n0 - 256
end
if n1 gt 127
  let n1 = n1 - 256
end
echo "code_n0 = $&n0"
echo "code_n1 = $&n1"
let v0_valid = v0_end gt thr
let v1_valid = v1_end gt thr
echo "v0_valid = $&v0_valid"
echo "v1_valid = $&v1_valid"
if v0_valid
  if v1_valid
    let dt_codes = n1 - n0
    echo "dt_codes = $&dt_codes"
  end
end
