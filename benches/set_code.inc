* drive both DACs' bit sources for the trial code in vector ctry (c = N + 128)
* N > 0 drives DAC pos (out falls), N < 0 drives DAC neg (out rises); $vdl is the logic's high level
let n = ctry - 128
let mp = 0
let mn = 0
if n > 0
  let mp = n
else
  let mn = -n
  if mn > 127
    let mn = 127
  end
end
let w = 64
foreach k 6 5 4 3 2 1 0
  let bp = floor(mp/w)
  let mp = mp - bp*w
  let bn = floor(mn/w)
  let mn = mn - bn*w
  let w = w/2
  let vp = bp*$vdl
  let vn = bn*$vdl
  alter vpos$k dc = $&vp
  alter vneg$k dc = $&vn
end
