* Mhot 3 C above Mref before the run
set core = xtop.xana.xsense.xcore.
.include fingers.inc
set thot = 3
.include set_mhot.inc
