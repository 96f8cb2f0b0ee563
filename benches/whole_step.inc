* Mhot 5 C hotter: its fingers' dta, then a model change so that ngspice takes the new temperature
set thot = 8
.include set_mhot.inc
altermod rnudge tc1=0
