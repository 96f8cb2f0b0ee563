* ptd_sense: the sensing chain of ptd_analog: bias, core, window and comparators, with the
* logic's shifters for aon and the code (input stage on vddsw, forced low by alive_h) and the
* comparators' down-shifters (output stage on vddsw)
.subckt ptd_sense VDDA VSS VREF vddsw alive_h aon pos6 pos5 pos4 pos3 pos2 pos1 pos0
+ neg6 neg5 neg4 neg3 neg2 neg1 neg0 hi_n lo_n

* up-shifters from the logic
xlsaon VDDA vddsw VSS aon alive_h aonh ptd_lsup
xlsp6 VDDA vddsw VSS pos6 alive_h p6 ptd_lsup
xlsp5 VDDA vddsw VSS pos5 alive_h p5 ptd_lsup
xlsp4 VDDA vddsw VSS pos4 alive_h p4 ptd_lsup
xlsp3 VDDA vddsw VSS pos3 alive_h p3 ptd_lsup
xlsp2 VDDA vddsw VSS pos2 alive_h p2 ptd_lsup
xlsp1 VDDA vddsw VSS pos1 alive_h p1 ptd_lsup
xlsp0 VDDA vddsw VSS pos0 alive_h p0 ptd_lsup
xlsm6 VDDA vddsw VSS neg6 alive_h m6 ptd_lsup
xlsm5 VDDA vddsw VSS neg5 alive_h m5 ptd_lsup
xlsm4 VDDA vddsw VSS neg4 alive_h m4 ptd_lsup
xlsm3 VDDA vddsw VSS neg3 alive_h m3 ptd_lsup
xlsm2 VDDA vddsw VSS neg2 alive_h m2 ptd_lsup
xlsm1 VDDA vddsw VSS neg1 alive_h m1 ptd_lsup
xlsm0 VDDA vddsw VSS neg0 alive_h m0 ptd_lsup

* bias and sensor core
xbias VDDA VSS aonh vg vbn vbp vcn vcp ptd_bias
xcore VDDA VSS VREF out vg vbn vbp vcn vcp aonh p6 p5 p4 p3 p2 p1 p0
+ m6 m5 m4 m3 m2 m1 m0 ptd_core

* window and comparators
xwin VDDA VSS VREF vbn vbp vhi vlo aonh ptd_window
xchi VDDA VSS out vhi vbn aonh hin_a ptd_comp
xclo VDDA VSS vlo out vbn aonh lon_a ptd_comp

* down-shifters to the logic
xldhi VDDA vddsw VSS hin_a hi_n ptd_lsdn
xldlo VDDA vddsw VSS lon_a lo_n ptd_lsdn
.ends ptd_sense
