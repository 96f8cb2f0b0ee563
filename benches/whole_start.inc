* Mhot 3 C above Mref before the run; XSPICE would force trtol to 1, and 7 was 1.4 times faster
* with the same output node
set core = xtop.xana.xsense.xcore.
.include fingers.inc
set thot = 3
.include set_mhot.inc
set xtrtol = 7
