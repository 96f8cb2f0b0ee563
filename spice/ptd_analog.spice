* ptd_analog: every analog block of prithermdiff, the level shifters, heater and header
* Logic pins (aon, pos*, neg*, heat, lg_on, hi_n, lo_n) are at VDDD level.
.subckt ptd_analog VDDA VDDD VSS VREF aon pos6 pos5 pos4 pos3 pos2 pos1 pos0
+ neg6 neg5 neg4 neg3 neg2 neg1 neg0 heat lg_on hi_n lo_n vddsw

* up shifters
xlsaon VDDA VDDD VSS aon aonh ptd_lsup
xlsp6 VDDA VDDD VSS pos6 p6 ptd_lsup
xlsp5 VDDA VDDD VSS pos5 p5 ptd_lsup
xlsp4 VDDA VDDD VSS pos4 p4 ptd_lsup
xlsp3 VDDA VDDD VSS pos3 p3 ptd_lsup
xlsp2 VDDA VDDD VSS pos2 p2 ptd_lsup
xlsp1 VDDA VDDD VSS pos1 p1 ptd_lsup
xlsp0 VDDA VDDD VSS pos0 p0 ptd_lsup
xlsm6 VDDA VDDD VSS neg6 m6 ptd_lsup
xlsm5 VDDA VDDD VSS neg5 m5 ptd_lsup
xlsm4 VDDA VDDD VSS neg4 m4 ptd_lsup
xlsm3 VDDA VDDD VSS neg3 m3 ptd_lsup
xlsm2 VDDA VDDD VSS neg2 m2 ptd_lsup
xlsm1 VDDA VDDD VSS neg1 m1 ptd_lsup
xlsm0 VDDA VDDD VSS neg0 m0 ptd_lsup
xlsheat VDDA VDDD VSS heat heath ptd_lsup
xlslg VDDA VDDD VSS lg_on lgh ptd_lsup

* bias and sensor core
xbias VDDA VSS aonh vg vbn vbp vcn vcp ptd_bias
xcore VDDA VSS VREF out vg vbn vbp vcn vcp aonh p6 p5 p4 p3 p2 p1 p0
+ m6 m5 m4 m3 m2 m1 m0 ptd_core

* window and comparators
xwin VDDA VSS VREF vbn vbp vhi vlo aonh ptd_window
xchi VDDA VSS out vhi vbn aonh hin_a ptd_comp
xclo VDDA VSS vlo out vbn aonh lon_a ptd_comp

* down shifters
xldhi VDDA VDDD VSS hin_a hi_n ptd_lsdn
xldlo VDDA VDDD VSS lon_a lo_n ptd_lsdn

* heater and the search's power header
xheat VDDA VSS heath ptd_heater
xlgate VDDA VDDD VSS lgh vddsw ptd_lgate
.ends ptd_analog
