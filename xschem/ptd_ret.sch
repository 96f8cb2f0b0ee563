v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -2000 -300 -1860 -300 {}
N -2000 0 -1900 0 {}
N -2000 300 -1860 300 {}
N -1900 -100 -1900 0 {}
N -1900 0 -1900 100 {}
N -1860 -300 -1860 -130 {}
N -1860 -300 -1620 -300 {}
N -1860 -130 -1840 -130 {}
N -1860 -100 -1840 -100 {}
N -1860 -70 -1860 0 {}
N -1860 0 -1860 70 {}
N -1860 0 -1800 0 {}
N -1860 100 -1840 100 {}
N -1860 130 -1860 300 {}
N -1860 130 -1840 130 {}
N -1860 300 -1620 300 {}
N -1840 -130 -1840 -100 {}
N -1840 100 -1840 130 {}
N -1760 -460 -1700 -460 {}
N -1760 -420 -1700 -420 {}
N -1760 -380 -1700 -380 {}
N -1620 -300 -1620 -250 {}
N -1620 -300 -1480 -300 {}
N -1620 -250 -1600 -250 {}
N -1620 -220 -1600 -220 {}
N -1620 -190 -1620 -140 {}
N -1620 -140 -1620 -80 {}
N -1620 -140 -1480 -140 {}
N -1620 -80 -1620 -30 {}
N -1620 -80 -1440 -80 {}
N -1620 0 -1600 0 {}
N -1620 30 -1620 45 {}
N -1620 45 -1620 60 {}
N -1620 90 -1600 90 {}
N -1620 120 -1620 135 {}
N -1620 135 -1620 150 {}
N -1620 180 -1600 180 {}
N -1620 210 -1620 300 {}
N -1620 210 -1600 210 {}
N -1620 300 -1160 300 {}
N -1600 -250 -1600 -220 {}
N -1600 180 -1600 210 {}
N -1480 -300 -1480 -250 {}
N -1480 -300 -1340 -300 {}
N -1480 -250 -1460 -250 {}
N -1480 -220 -1460 -220 {}
N -1480 -190 -1480 -140 {}
N -1480 -140 -1340 -140 {}
N -1460 -250 -1460 -220 {}
N -1440 -80 -1260 -80 {}
N -1340 -300 -1340 -250 {}
N -1340 -300 -1160 -300 {}
N -1340 -250 -1320 -250 {}
N -1340 -220 -1320 -220 {}
N -1340 -190 -1340 -140 {}
N -1320 -250 -1320 -220 {}
N -1260 -80 -1260 0 {}
N -1260 0 -1200 0 {}
N -1200 -100 -1200 0 {}
N -1200 0 -1200 100 {}
N -1160 -300 -1160 -130 {}
N -1160 -300 -980 -300 {}
N -1160 -130 -1140 -130 {}
N -1160 -100 -1140 -100 {}
N -1160 -70 -1160 0 {}
N -1160 0 -1160 70 {}
N -1160 0 -1100 0 {}
N -1160 100 -1140 100 {}
N -1160 130 -1160 300 {}
N -1160 130 -1140 130 {}
N -1160 300 -980 300 {}
N -1140 -130 -1140 -100 {}
N -1140 100 -1140 130 {}
N -980 -300 -980 -250 {}
N -980 -300 -840 -300 {}
N -980 -250 -960 -250 {}
N -980 -220 -960 -220 {}
N -980 -190 -980 -140 {}
N -980 -140 -980 -80 {}
N -980 -140 -840 -140 {}
N -980 -80 -980 -30 {}
N -980 -80 -800 -80 {}
N -980 0 -960 0 {}
N -980 30 -980 45 {}
N -980 45 -980 60 {}
N -980 90 -960 90 {}
N -980 120 -980 135 {}
N -980 135 -980 150 {}
N -980 180 -960 180 {}
N -980 210 -980 300 {}
N -980 210 -960 210 {}
N -980 300 -520 300 {}
N -960 -250 -960 -220 {}
N -960 180 -960 210 {}
N -840 -300 -840 -250 {}
N -840 -300 -700 -300 {}
N -840 -250 -820 -250 {}
N -840 -220 -820 -220 {}
N -840 -190 -840 -140 {}
N -840 -140 -700 -140 {}
N -820 -250 -820 -220 {}
N -800 -80 -620 -80 {}
N -700 -300 -700 -250 {}
N -700 -300 -520 -300 {}
N -700 -250 -680 -250 {}
N -700 -220 -680 -220 {}
N -700 -190 -700 -140 {}
N -680 -250 -680 -220 {}
N -620 -80 -620 0 {}
N -620 0 -560 0 {}
N -560 -100 -560 0 {}
N -560 0 -560 100 {}
N -520 -300 -520 -130 {}
N -520 -300 20 -300 {}
N -520 -130 -500 -130 {}
N -520 -100 -500 -100 {}
N -520 -70 -520 0 {}
N -520 0 -520 70 {}
N -520 0 -460 0 {}
N -520 100 -500 100 {}
N -520 130 -520 300 {}
N -520 130 -500 130 {}
N -520 300 20 300 {}
N -500 -130 -500 -100 {}
N -500 100 -500 130 {}
N -120 0 -20 0 {}
N -20 -100 -20 0 {}
N -20 0 -20 100 {}
N 20 -300 20 -130 {}
N 20 -300 400 -300 {}
N 20 -130 40 -130 {}
N 20 -100 40 -100 {}
N 20 -70 20 0 {}
N 20 0 20 70 {}
N 20 0 60 0 {}
N 20 100 40 100 {}
N 20 130 20 300 {}
N 20 130 40 130 {}
N 20 300 160 300 {}
N 40 -130 40 -100 {}
N 40 100 40 130 {}
N 160 -20 160 30 {}
N 160 -20 300 -20 {}
N 160 60 180 60 {}
N 160 90 160 300 {}
N 160 90 180 90 {}
N 160 300 300 300 {}
N 180 60 180 90 {}
N 300 -20 300 30 {}
N 300 -20 400 -20 {}
N 300 60 320 60 {}
N 300 90 300 105 {}
N 300 105 300 120 {}
N 300 150 320 150 {}
N 300 180 300 300 {}
N 300 180 320 180 {}
N 300 300 400 300 {}
N 320 150 320 180 {}
N 380 -230 380 -200 {}
N 380 -230 400 -230 {}
N 380 -200 400 -200 {}
N 380 160 380 190 {}
N 380 160 400 160 {}
N 380 190 400 190 {}
N 400 -300 400 -230 {}
N 400 -300 600 -300 {}
N 400 -170 400 -110 {}
N 400 -110 400 -60 {}
N 400 -110 560 -110 {}
N 400 -60 400 -20 {}
N 400 -60 460 -60 {}
N 400 -20 400 70 {}
N 400 70 400 130 {}
N 400 70 560 70 {}
N 400 190 400 300 {}
N 400 300 600 300 {}
N 440 -200 440 -140 {}
N 440 -140 600 -140 {}
N 440 100 440 160 {}
N 440 100 600 100 {}
N 560 -200 560 -110 {}
N 560 70 560 160 {}
N 600 -300 600 -230 {}
N 600 -300 1020 -300 {}
N 600 -230 620 -230 {}
N 600 -200 620 -200 {}
N 600 -170 600 -140 {}
N 600 -140 600 -20 {}
N 600 -20 600 20 {}
N 600 -20 740 -20 {}
N 600 20 600 100 {}
N 600 100 600 130 {}
N 600 160 620 160 {}
N 600 190 600 300 {}
N 600 190 620 190 {}
N 600 300 740 300 {}
N 620 -230 620 -200 {}
N 620 160 620 190 {}
N 740 -20 740 30 {}
N 740 60 760 60 {}
N 740 90 740 105 {}
N 740 105 740 120 {}
N 740 150 760 150 {}
N 740 180 740 300 {}
N 740 180 760 180 {}
N 740 300 1020 300 {}
N 760 150 760 180 {}
N 880 0 980 0 {}
N 980 -100 980 0 {}
N 980 0 980 100 {}
N 1020 -300 1020 -130 {}
N 1020 -300 1400 -300 {}
N 1020 -130 1040 -130 {}
N 1020 -100 1040 -100 {}
N 1020 -70 1020 0 {}
N 1020 0 1020 70 {}
N 1020 0 1060 0 {}
N 1020 100 1040 100 {}
N 1020 130 1020 300 {}
N 1020 130 1040 130 {}
N 1020 300 1160 300 {}
N 1040 -130 1040 -100 {}
N 1040 100 1040 130 {}
N 1160 -20 1160 30 {}
N 1160 -20 1300 -20 {}
N 1160 60 1180 60 {}
N 1160 90 1160 300 {}
N 1160 90 1180 90 {}
N 1160 300 1300 300 {}
N 1180 60 1180 90 {}
N 1300 -20 1300 30 {}
N 1300 -20 1400 -20 {}
N 1300 60 1320 60 {}
N 1300 90 1300 105 {}
N 1300 105 1300 120 {}
N 1300 150 1320 150 {}
N 1300 180 1300 300 {}
N 1300 180 1320 180 {}
N 1300 300 1400 300 {}
N 1320 150 1320 180 {}
N 1380 -230 1380 -200 {}
N 1380 -230 1400 -230 {}
N 1380 -200 1400 -200 {}
N 1380 160 1380 190 {}
N 1380 160 1400 160 {}
N 1380 190 1400 190 {}
N 1400 -300 1400 -230 {}
N 1400 -300 1600 -300 {}
N 1400 -170 1400 -110 {}
N 1400 -110 1400 -60 {}
N 1400 -110 1560 -110 {}
N 1400 -60 1400 -20 {}
N 1400 -60 1460 -60 {}
N 1400 -20 1400 70 {}
N 1400 70 1400 130 {}
N 1400 70 1560 70 {}
N 1400 190 1400 300 {}
N 1400 300 1600 300 {}
N 1440 -200 1440 -140 {}
N 1440 -140 1600 -140 {}
N 1440 100 1440 160 {}
N 1440 100 1600 100 {}
N 1560 -200 1560 -110 {}
N 1560 70 1560 160 {}
N 1600 -300 1600 -230 {}
N 1600 -300 2020 -300 {}
N 1600 -230 1620 -230 {}
N 1600 -200 1620 -200 {}
N 1600 -170 1600 -140 {}
N 1600 -140 1600 -20 {}
N 1600 -20 1600 20 {}
N 1600 -20 1740 -20 {}
N 1600 20 1600 100 {}
N 1600 100 1600 130 {}
N 1600 160 1620 160 {}
N 1600 190 1600 300 {}
N 1600 190 1620 190 {}
N 1600 300 1740 300 {}
N 1620 -230 1620 -200 {}
N 1620 160 1620 190 {}
N 1740 -20 1740 30 {}
N 1740 60 1760 60 {}
N 1740 90 1740 105 {}
N 1740 105 1740 120 {}
N 1740 150 1760 150 {}
N 1740 180 1740 300 {}
N 1740 180 1760 180 {}
N 1740 300 2020 300 {}
N 1760 150 1760 180 {}
N 1880 0 1980 0 {}
N 1980 -100 1980 0 {}
N 1980 0 1980 100 {}
N 2020 -300 2020 -130 {}
N 2020 -300 2400 -300 {}
N 2020 -130 2040 -130 {}
N 2020 -100 2040 -100 {}
N 2020 -70 2020 0 {}
N 2020 0 2020 70 {}
N 2020 0 2060 0 {}
N 2020 100 2040 100 {}
N 2020 130 2020 300 {}
N 2020 130 2040 130 {}
N 2020 300 2160 300 {}
N 2040 -130 2040 -100 {}
N 2040 100 2040 130 {}
N 2160 -20 2160 30 {}
N 2160 -20 2300 -20 {}
N 2160 60 2180 60 {}
N 2160 90 2160 300 {}
N 2160 90 2180 90 {}
N 2160 300 2300 300 {}
N 2180 60 2180 90 {}
N 2300 -20 2300 30 {}
N 2300 -20 2400 -20 {}
N 2300 60 2320 60 {}
N 2300 90 2300 105 {}
N 2300 105 2300 120 {}
N 2300 150 2320 150 {}
N 2300 180 2300 300 {}
N 2300 180 2320 180 {}
N 2300 300 2400 300 {}
N 2320 150 2320 180 {}
N 2380 -230 2380 -200 {}
N 2380 -230 2400 -230 {}
N 2380 -200 2400 -200 {}
N 2380 160 2380 190 {}
N 2380 160 2400 160 {}
N 2380 190 2400 190 {}
N 2400 -300 2400 -230 {}
N 2400 -300 2600 -300 {}
N 2400 -170 2400 -110 {}
N 2400 -110 2400 -60 {}
N 2400 -110 2560 -110 {}
N 2400 -60 2400 -20 {}
N 2400 -60 2460 -60 {}
N 2400 -20 2400 70 {}
N 2400 70 2400 130 {}
N 2400 70 2560 70 {}
N 2400 190 2400 300 {}
N 2400 300 2600 300 {}
N 2440 -200 2440 -140 {}
N 2440 -140 2600 -140 {}
N 2440 100 2440 160 {}
N 2440 100 2600 100 {}
N 2560 -200 2560 -110 {}
N 2560 70 2560 160 {}
N 2600 -300 2600 -230 {}
N 2600 -300 3020 -300 {}
N 2600 -230 2620 -230 {}
N 2600 -200 2620 -200 {}
N 2600 -170 2600 -140 {}
N 2600 -140 2600 -20 {}
N 2600 -20 2600 20 {}
N 2600 -20 2740 -20 {}
N 2600 20 2600 100 {}
N 2600 100 2600 130 {}
N 2600 160 2620 160 {}
N 2600 190 2600 300 {}
N 2600 190 2620 190 {}
N 2600 300 2740 300 {}
N 2620 -230 2620 -200 {}
N 2620 160 2620 190 {}
N 2740 -20 2740 30 {}
N 2740 60 2760 60 {}
N 2740 90 2740 105 {}
N 2740 105 2740 120 {}
N 2740 150 2760 150 {}
N 2740 180 2740 300 {}
N 2740 180 2760 180 {}
N 2740 300 3020 300 {}
N 2760 150 2760 180 {}
N 2880 0 2980 0 {}
N 2980 -100 2980 0 {}
N 2980 0 2980 100 {}
N 3020 -300 3020 -130 {}
N 3020 -300 3400 -300 {}
N 3020 -130 3040 -130 {}
N 3020 -100 3040 -100 {}
N 3020 -70 3020 0 {}
N 3020 0 3020 70 {}
N 3020 0 3060 0 {}
N 3020 100 3040 100 {}
N 3020 130 3020 300 {}
N 3020 130 3040 130 {}
N 3020 300 3160 300 {}
N 3040 -130 3040 -100 {}
N 3040 100 3040 130 {}
N 3160 -20 3160 30 {}
N 3160 -20 3300 -20 {}
N 3160 60 3180 60 {}
N 3160 90 3160 300 {}
N 3160 90 3180 90 {}
N 3160 300 3300 300 {}
N 3180 60 3180 90 {}
N 3300 -20 3300 30 {}
N 3300 -20 3400 -20 {}
N 3300 60 3320 60 {}
N 3300 90 3300 105 {}
N 3300 105 3300 120 {}
N 3300 150 3320 150 {}
N 3300 180 3300 300 {}
N 3300 180 3320 180 {}
N 3300 300 3400 300 {}
N 3320 150 3320 180 {}
N 3380 -230 3380 -200 {}
N 3380 -230 3400 -230 {}
N 3380 -200 3400 -200 {}
N 3380 160 3380 190 {}
N 3380 160 3400 160 {}
N 3380 190 3400 190 {}
N 3400 -300 3400 -230 {}
N 3400 -300 3600 -300 {}
N 3400 -170 3400 -110 {}
N 3400 -110 3400 -60 {}
N 3400 -110 3560 -110 {}
N 3400 -60 3400 -20 {}
N 3400 -60 3460 -60 {}
N 3400 -20 3400 70 {}
N 3400 70 3400 130 {}
N 3400 70 3560 70 {}
N 3400 190 3400 300 {}
N 3400 300 3600 300 {}
N 3440 -200 3440 -140 {}
N 3440 -140 3600 -140 {}
N 3440 100 3440 160 {}
N 3440 100 3600 100 {}
N 3560 -200 3560 -110 {}
N 3560 70 3560 160 {}
N 3600 -300 3600 -230 {}
N 3600 -300 4020 -300 {}
N 3600 -230 3620 -230 {}
N 3600 -200 3620 -200 {}
N 3600 -170 3600 -140 {}
N 3600 -140 3600 -20 {}
N 3600 -20 3600 20 {}
N 3600 -20 3740 -20 {}
N 3600 20 3600 100 {}
N 3600 100 3600 130 {}
N 3600 160 3620 160 {}
N 3600 190 3600 300 {}
N 3600 190 3620 190 {}
N 3600 300 3740 300 {}
N 3620 -230 3620 -200 {}
N 3620 160 3620 190 {}
N 3740 -20 3740 30 {}
N 3740 60 3760 60 {}
N 3740 90 3740 105 {}
N 3740 105 3740 120 {}
N 3740 150 3760 150 {}
N 3740 180 3740 300 {}
N 3740 180 3760 180 {}
N 3740 300 4020 300 {}
N 3760 150 3760 180 {}
N 3880 0 3980 0 {}
N 3980 -100 3980 0 {}
N 3980 0 3980 100 {}
N 4020 -300 4020 -130 {}
N 4020 -300 4400 -300 {}
N 4020 -130 4040 -130 {}
N 4020 -100 4040 -100 {}
N 4020 -70 4020 0 {}
N 4020 0 4020 70 {}
N 4020 0 4060 0 {}
N 4020 100 4040 100 {}
N 4020 130 4020 300 {}
N 4020 130 4040 130 {}
N 4020 300 4160 300 {}
N 4040 -130 4040 -100 {}
N 4040 100 4040 130 {}
N 4160 -20 4160 30 {}
N 4160 -20 4300 -20 {}
N 4160 60 4180 60 {}
N 4160 90 4160 300 {}
N 4160 90 4180 90 {}
N 4160 300 4300 300 {}
N 4180 60 4180 90 {}
N 4300 -20 4300 30 {}
N 4300 -20 4400 -20 {}
N 4300 60 4320 60 {}
N 4300 90 4300 105 {}
N 4300 105 4300 120 {}
N 4300 150 4320 150 {}
N 4300 180 4300 300 {}
N 4300 180 4320 180 {}
N 4300 300 4400 300 {}
N 4320 150 4320 180 {}
N 4380 -230 4380 -200 {}
N 4380 -230 4400 -230 {}
N 4380 -200 4400 -200 {}
N 4380 160 4380 190 {}
N 4380 160 4400 160 {}
N 4380 190 4400 190 {}
N 4400 -300 4400 -230 {}
N 4400 -300 4600 -300 {}
N 4400 -170 4400 -110 {}
N 4400 -110 4400 -60 {}
N 4400 -110 4560 -110 {}
N 4400 -60 4400 -20 {}
N 4400 -60 4460 -60 {}
N 4400 -20 4400 70 {}
N 4400 70 4400 130 {}
N 4400 70 4560 70 {}
N 4400 190 4400 300 {}
N 4400 300 4600 300 {}
N 4440 -200 4440 -140 {}
N 4440 -140 4600 -140 {}
N 4440 100 4440 160 {}
N 4440 100 4600 100 {}
N 4560 -200 4560 -110 {}
N 4560 70 4560 160 {}
N 4600 -300 4600 -230 {}
N 4600 -300 5020 -300 {}
N 4600 -230 4620 -230 {}
N 4600 -200 4620 -200 {}
N 4600 -170 4600 -140 {}
N 4600 -140 4600 -20 {}
N 4600 -20 4600 20 {}
N 4600 -20 4740 -20 {}
N 4600 20 4600 100 {}
N 4600 100 4600 130 {}
N 4600 160 4620 160 {}
N 4600 190 4600 300 {}
N 4600 190 4620 190 {}
N 4600 300 4740 300 {}
N 4620 -230 4620 -200 {}
N 4620 160 4620 190 {}
N 4740 -20 4740 30 {}
N 4740 60 4760 60 {}
N 4740 90 4740 105 {}
N 4740 105 4740 120 {}
N 4740 150 4760 150 {}
N 4740 180 4740 300 {}
N 4740 180 4760 180 {}
N 4740 300 5020 300 {}
N 4760 150 4760 180 {}
N 4880 0 4980 0 {}
N 4980 -100 4980 0 {}
N 4980 0 4980 100 {}
N 5020 -300 5020 -130 {}
N 5020 -300 5400 -300 {}
N 5020 -130 5040 -130 {}
N 5020 -100 5040 -100 {}
N 5020 -70 5020 0 {}
N 5020 0 5020 70 {}
N 5020 0 5060 0 {}
N 5020 100 5040 100 {}
N 5020 130 5020 300 {}
N 5020 130 5040 130 {}
N 5020 300 5160 300 {}
N 5040 -130 5040 -100 {}
N 5040 100 5040 130 {}
N 5160 -20 5160 30 {}
N 5160 -20 5300 -20 {}
N 5160 60 5180 60 {}
N 5160 90 5160 300 {}
N 5160 90 5180 90 {}
N 5160 300 5300 300 {}
N 5180 60 5180 90 {}
N 5300 -20 5300 30 {}
N 5300 -20 5400 -20 {}
N 5300 60 5320 60 {}
N 5300 90 5300 105 {}
N 5300 105 5300 120 {}
N 5300 150 5320 150 {}
N 5300 180 5300 300 {}
N 5300 180 5320 180 {}
N 5300 300 5400 300 {}
N 5320 150 5320 180 {}
N 5380 -230 5380 -200 {}
N 5380 -230 5400 -230 {}
N 5380 -200 5400 -200 {}
N 5380 160 5380 190 {}
N 5380 160 5400 160 {}
N 5380 190 5400 190 {}
N 5400 -300 5400 -230 {}
N 5400 -300 5600 -300 {}
N 5400 -170 5400 -110 {}
N 5400 -110 5400 -60 {}
N 5400 -110 5560 -110 {}
N 5400 -60 5400 -20 {}
N 5400 -60 5460 -60 {}
N 5400 -20 5400 70 {}
N 5400 70 5400 130 {}
N 5400 70 5560 70 {}
N 5400 190 5400 300 {}
N 5400 300 5600 300 {}
N 5440 -200 5440 -140 {}
N 5440 -140 5600 -140 {}
N 5440 100 5440 160 {}
N 5440 100 5600 100 {}
N 5560 -200 5560 -110 {}
N 5560 70 5560 160 {}
N 5600 -300 5600 -230 {}
N 5600 -300 6020 -300 {}
N 5600 -230 5620 -230 {}
N 5600 -200 5620 -200 {}
N 5600 -170 5600 -140 {}
N 5600 -140 5600 -20 {}
N 5600 -20 5600 20 {}
N 5600 -20 5740 -20 {}
N 5600 20 5600 100 {}
N 5600 100 5600 130 {}
N 5600 160 5620 160 {}
N 5600 190 5600 300 {}
N 5600 190 5620 190 {}
N 5600 300 5740 300 {}
N 5620 -230 5620 -200 {}
N 5620 160 5620 190 {}
N 5740 -20 5740 30 {}
N 5740 60 5760 60 {}
N 5740 90 5740 105 {}
N 5740 105 5740 120 {}
N 5740 150 5760 150 {}
N 5740 180 5740 300 {}
N 5740 180 5760 180 {}
N 5740 300 6020 300 {}
N 5760 150 5760 180 {}
N 5880 0 5980 0 {}
N 5980 -100 5980 0 {}
N 5980 0 5980 100 {}
N 6020 -300 6020 -130 {}
N 6020 -300 6400 -300 {}
N 6020 -130 6040 -130 {}
N 6020 -100 6040 -100 {}
N 6020 -70 6020 0 {}
N 6020 0 6020 70 {}
N 6020 0 6060 0 {}
N 6020 100 6040 100 {}
N 6020 130 6020 300 {}
N 6020 130 6040 130 {}
N 6020 300 6160 300 {}
N 6040 -130 6040 -100 {}
N 6040 100 6040 130 {}
N 6160 -20 6160 30 {}
N 6160 -20 6300 -20 {}
N 6160 60 6180 60 {}
N 6160 90 6160 300 {}
N 6160 90 6180 90 {}
N 6160 300 6300 300 {}
N 6180 60 6180 90 {}
N 6300 -20 6300 30 {}
N 6300 -20 6400 -20 {}
N 6300 60 6320 60 {}
N 6300 90 6300 105 {}
N 6300 105 6300 120 {}
N 6300 150 6320 150 {}
N 6300 180 6300 300 {}
N 6300 180 6320 180 {}
N 6300 300 6400 300 {}
N 6320 150 6320 180 {}
N 6380 -230 6380 -200 {}
N 6380 -230 6400 -230 {}
N 6380 -200 6400 -200 {}
N 6380 160 6380 190 {}
N 6380 160 6400 160 {}
N 6380 190 6400 190 {}
N 6400 -300 6400 -230 {}
N 6400 -300 6600 -300 {}
N 6400 -170 6400 -110 {}
N 6400 -110 6400 -60 {}
N 6400 -110 6560 -110 {}
N 6400 -60 6400 -20 {}
N 6400 -60 6460 -60 {}
N 6400 -20 6400 70 {}
N 6400 70 6400 130 {}
N 6400 70 6560 70 {}
N 6400 190 6400 300 {}
N 6400 300 6600 300 {}
N 6440 -200 6440 -140 {}
N 6440 -140 6600 -140 {}
N 6440 100 6440 160 {}
N 6440 100 6600 100 {}
N 6560 -200 6560 -110 {}
N 6560 70 6560 160 {}
N 6600 -300 6600 -230 {}
N 6600 -300 7020 -300 {}
N 6600 -230 6620 -230 {}
N 6600 -200 6620 -200 {}
N 6600 -170 6600 -140 {}
N 6600 -140 6600 -20 {}
N 6600 -20 6600 20 {}
N 6600 -20 6740 -20 {}
N 6600 20 6600 100 {}
N 6600 100 6600 130 {}
N 6600 160 6620 160 {}
N 6600 190 6600 300 {}
N 6600 190 6620 190 {}
N 6600 300 6740 300 {}
N 6620 -230 6620 -200 {}
N 6620 160 6620 190 {}
N 6740 -20 6740 30 {}
N 6740 60 6760 60 {}
N 6740 90 6740 105 {}
N 6740 105 6740 120 {}
N 6740 150 6760 150 {}
N 6740 180 6740 300 {}
N 6740 180 6760 180 {}
N 6740 300 7020 300 {}
N 6760 150 6760 180 {}
N 6880 0 6980 0 {}
N 6980 -100 6980 0 {}
N 6980 0 6980 100 {}
N 7020 -300 7020 -130 {}
N 7020 -300 7400 -300 {}
N 7020 -130 7040 -130 {}
N 7020 -100 7040 -100 {}
N 7020 -70 7020 0 {}
N 7020 0 7020 70 {}
N 7020 0 7060 0 {}
N 7020 100 7040 100 {}
N 7020 130 7020 300 {}
N 7020 130 7040 130 {}
N 7020 300 7160 300 {}
N 7040 -130 7040 -100 {}
N 7040 100 7040 130 {}
N 7160 -20 7160 30 {}
N 7160 -20 7300 -20 {}
N 7160 60 7180 60 {}
N 7160 90 7160 300 {}
N 7160 90 7180 90 {}
N 7160 300 7300 300 {}
N 7180 60 7180 90 {}
N 7300 -20 7300 30 {}
N 7300 -20 7400 -20 {}
N 7300 60 7320 60 {}
N 7300 90 7300 105 {}
N 7300 105 7300 120 {}
N 7300 150 7320 150 {}
N 7300 180 7300 300 {}
N 7300 180 7320 180 {}
N 7300 300 7400 300 {}
N 7320 150 7320 180 {}
N 7380 -230 7380 -200 {}
N 7380 -230 7400 -230 {}
N 7380 -200 7400 -200 {}
N 7380 160 7380 190 {}
N 7380 160 7400 160 {}
N 7380 190 7400 190 {}
N 7400 -300 7400 -230 {}
N 7400 -300 7600 -300 {}
N 7400 -170 7400 -110 {}
N 7400 -110 7400 -60 {}
N 7400 -110 7560 -110 {}
N 7400 -60 7400 -20 {}
N 7400 -60 7460 -60 {}
N 7400 -20 7400 70 {}
N 7400 70 7400 130 {}
N 7400 70 7560 70 {}
N 7400 190 7400 300 {}
N 7400 300 7600 300 {}
N 7440 -200 7440 -140 {}
N 7440 -140 7600 -140 {}
N 7440 100 7440 160 {}
N 7440 100 7600 100 {}
N 7560 -200 7560 -110 {}
N 7560 70 7560 160 {}
N 7600 -300 7600 -230 {}
N 7600 -300 8020 -300 {}
N 7600 -230 7620 -230 {}
N 7600 -200 7620 -200 {}
N 7600 -170 7600 -140 {}
N 7600 -140 7600 -20 {}
N 7600 -20 7600 20 {}
N 7600 -20 7740 -20 {}
N 7600 20 7600 100 {}
N 7600 100 7600 130 {}
N 7600 160 7620 160 {}
N 7600 190 7600 300 {}
N 7600 190 7620 190 {}
N 7600 300 7740 300 {}
N 7620 -230 7620 -200 {}
N 7620 160 7620 190 {}
N 7740 -20 7740 30 {}
N 7740 60 7760 60 {}
N 7740 90 7740 105 {}
N 7740 105 7740 120 {}
N 7740 150 7760 150 {}
N 7740 180 7740 300 {}
N 7740 180 7760 180 {}
N 7740 300 8020 300 {}
N 7760 150 7760 180 {}
N 7880 0 7980 0 {}
N 7980 -100 7980 0 {}
N 7980 0 7980 100 {}
N 8020 -300 8020 -130 {}
N 8020 -300 8400 -300 {}
N 8020 -130 8040 -130 {}
N 8020 -100 8040 -100 {}
N 8020 -70 8020 0 {}
N 8020 0 8020 70 {}
N 8020 0 8060 0 {}
N 8020 100 8040 100 {}
N 8020 130 8020 300 {}
N 8020 130 8040 130 {}
N 8020 300 8160 300 {}
N 8040 -130 8040 -100 {}
N 8040 100 8040 130 {}
N 8160 -20 8160 30 {}
N 8160 -20 8300 -20 {}
N 8160 60 8180 60 {}
N 8160 90 8160 300 {}
N 8160 90 8180 90 {}
N 8160 300 8300 300 {}
N 8180 60 8180 90 {}
N 8300 -20 8300 30 {}
N 8300 -20 8400 -20 {}
N 8300 60 8320 60 {}
N 8300 90 8300 105 {}
N 8300 105 8300 120 {}
N 8300 150 8320 150 {}
N 8300 180 8300 300 {}
N 8300 180 8320 180 {}
N 8300 300 8400 300 {}
N 8320 150 8320 180 {}
N 8380 -230 8380 -200 {}
N 8380 -230 8400 -230 {}
N 8380 -200 8400 -200 {}
N 8380 160 8380 190 {}
N 8380 160 8400 160 {}
N 8380 190 8400 190 {}
N 8400 -300 8400 -230 {}
N 8400 -300 8600 -300 {}
N 8400 -170 8400 -110 {}
N 8400 -110 8400 -60 {}
N 8400 -110 8560 -110 {}
N 8400 -60 8400 -20 {}
N 8400 -60 8460 -60 {}
N 8400 -20 8400 70 {}
N 8400 70 8400 130 {}
N 8400 70 8560 70 {}
N 8400 190 8400 300 {}
N 8400 300 8600 300 {}
N 8440 -200 8440 -140 {}
N 8440 -140 8600 -140 {}
N 8440 100 8440 160 {}
N 8440 100 8600 100 {}
N 8560 -200 8560 -110 {}
N 8560 70 8560 160 {}
N 8600 -300 8600 -230 {}
N 8600 -300 8920 -300 {}
N 8600 -230 8620 -230 {}
N 8600 -200 8620 -200 {}
N 8600 -170 8600 -140 {}
N 8600 -140 8600 -20 {}
N 8600 -20 8600 20 {}
N 8600 -20 8740 -20 {}
N 8600 20 8600 100 {}
N 8600 100 8600 130 {}
N 8600 160 8620 160 {}
N 8600 190 8600 300 {}
N 8600 190 8620 190 {}
N 8600 300 8740 300 {}
N 8620 -230 8620 -200 {}
N 8620 160 8620 190 {}
N 8740 -20 8740 30 {}
N 8740 60 8760 60 {}
N 8740 90 8740 105 {}
N 8740 105 8740 120 {}
N 8740 150 8760 150 {}
N 8740 180 8740 300 {}
N 8740 180 8760 180 {}
N 8740 300 8920 300 {}
N 8760 150 8760 180 {}
N 8920 -300 8920 -170 {}
N 8920 -300 8960 -300 {}
N 8920 -170 8940 -170 {}
N 8920 -140 8940 -140 {}
N 8920 -110 8960 -110 {}
N 8920 110 8960 110 {}
N 8920 140 8940 140 {}
N 8920 170 8920 300 {}
N 8920 170 8940 170 {}
N 8920 300 8960 300 {}
N 8940 -170 8940 -140 {}
N 8940 140 8940 170 {}
N 8960 -300 8960 -110 {}
N 8960 110 8960 300 {}
N 8960 300 9100 300 {}
N 9100 120 9100 170 {}
N 9100 230 9100 300 {}
N 9100 300 9180 300 {}
N 9180 120 9180 170 {}
N 9180 230 9180 300 {}
N 9180 300 9260 300 {}
N 9260 120 9260 170 {}
N 9260 230 9260 300 {}
N 9260 300 9340 300 {}
N 9340 120 9340 170 {}
N 9340 230 9340 300 {}
N 9340 300 9420 300 {}
N 9420 120 9420 170 {}
N 9420 230 9420 300 {}
N 9420 300 9500 300 {}
N 9500 120 9500 170 {}
N 9500 230 9500 300 {}
N 9500 300 9580 300 {}
N 9580 120 9580 170 {}
N 9580 230 9580 300 {}
N 9580 300 9660 300 {}
N 9660 120 9660 170 {}
N 9660 230 9660 300 {}
N 9660 300 9740 300 {}
N 9740 120 9740 170 {}
N 9740 230 9740 300 {}
C {iopin.sym} -2000 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -2000 300 0 0 {name=p2 lab=VSS}
C {ipin.sym} -120 0 0 0 {name=p7 lab=d7}
C {ipin.sym} 880 0 0 0 {name=p9 lab=d6}
C {ipin.sym} 1880 0 0 0 {name=p11 lab=d5}
C {ipin.sym} 2880 0 0 0 {name=p13 lab=d4}
C {ipin.sym} 3880 0 0 0 {name=p15 lab=d3}
C {ipin.sym} 4880 0 0 0 {name=p17 lab=d2}
C {ipin.sym} 5880 0 0 0 {name=p19 lab=d1}
C {ipin.sym} 6880 0 0 0 {name=p21 lab=d0}
C {ipin.sym} -1760 -380 0 0 {name=p4 lab=we}
C {ipin.sym} 7880 0 0 0 {name=p23 lab=v0d}
C {ipin.sym} -1760 -460 0 0 {name=p6 lab=v0we}
C {ipin.sym} -2000 0 0 0 {name=p3 lab=clr_h}
C {ipin.sym} -1760 -420 0 0 {name=p5 lab=alive_h}
C {opin.sym} 460 -60 0 0 {name=p8 lab=q7}
C {opin.sym} 1460 -60 0 0 {name=p10 lab=q6}
C {opin.sym} 2460 -60 0 0 {name=p12 lab=q5}
C {opin.sym} 3460 -60 0 0 {name=p14 lab=q4}
C {opin.sym} 4460 -60 0 0 {name=p16 lab=q3}
C {opin.sym} 5460 -60 0 0 {name=p18 lab=q2}
C {opin.sym} 6460 -60 0 0 {name=p20 lab=q1}
C {opin.sym} 7460 -60 0 0 {name=p22 lab=q0}
C {opin.sym} 8460 -60 0 0 {name=p24 lab=v0q}
T {ptd_ret: nine hv latches on VDDA that keep N0[7:0] and V0 through power-down.} -2000 -700 0 0 0.3 0.3 {}
T {Each latch is a cross-coupled pair with weak pull-ups; the stack (d, wn) pulls qb low to store 1, the} -2000 -678 0 0 0.3 0.3 {}
T {stack (not d, wn) pulls q low to store 0, so the latch is transparent while wn is high.} -2000 -656 0 0 0.3 0.3 {}
T {wn = we AND alive_h AND NOT clr_h (wv for V0 with v0we): no write while the logic rail ramps or} -2000 -634 0 0 0.3 0.3 {}
T {collapses, since alive_h is low then. clr_h clears all nine at any time and wins over a write.} -2000 -612 0 0 0.3 0.3 {}
T {d must be steady from before we rises until after we falls (it is a level-sensitive latch).} -2000 -590 0 0 0.3 0.3 {}
T {The V0 latch is skewed (strong qb pull-up and q pull-down, MOS capacitors) so that a VDDA ramp leaves V0 = 0.} -2000 -568 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1880 -100 0 0 {name=MKp l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {clr_b = not clr_h} -1835 -112 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1880 100 0 0 {name=MKn l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1800 0 0 1 {name=l1 sig_type=std_logic lab=clr_b}
C {lab_pin.sym} -1700 -380 0 1 {name=l2 sig_type=std_logic lab=we}
C {lab_pin.sym} -1700 -420 0 1 {name=l3 sig_type=std_logic lab=alive_h}
C {lab_pin.sym} -1700 -460 0 1 {name=l4 sig_type=std_logic lab=v0we}
C {sg13g2_pr/sg13_hv_pmos.sym} -1640 -220 0 0 {name=MWp1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1660 -220 0 0 {name=l5 sig_type=std_logic lab=we}
C {sg13g2_pr/sg13_hv_pmos.sym} -1500 -220 0 0 {name=MWp2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1520 -220 0 0 {name=l6 sig_type=std_logic lab=alive_h}
C {sg13g2_pr/sg13_hv_pmos.sym} -1360 -220 0 0 {name=MWp3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1380 -220 0 0 {name=l7 sig_type=std_logic lab=clr_b}
C {sg13g2_pr/sg13_hv_nmos.sym} -1640 0 0 0 {name=MWn1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1660 0 0 0 {name=l8 sig_type=std_logic lab=we}
C {lab_pin.sym} -1600 0 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -1640 90 0 0 {name=MWn2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1620 45 0 1 {name=l10 sig_type=std_logic lab=wn1}
C {lab_pin.sym} -1660 90 0 0 {name=l11 sig_type=std_logic lab=alive_h}
C {lab_pin.sym} -1600 90 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -1640 180 0 0 {name=MWn3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1620 135 0 1 {name=l13 sig_type=std_logic lab=wn2}
C {lab_pin.sym} -1660 180 0 0 {name=l14 sig_type=std_logic lab=clr_b}
C {lab_pin.sym} -1440 -80 0 1 {name=l15 sig_type=std_logic lab=wnb}
T {wn = we AND alive_h AND NOT clr_h} -1640 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1180 -100 0 0 {name=MWip l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1180 100 0 0 {name=MWin l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1100 0 0 1 {name=l16 sig_type=std_logic lab=wn}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 -220 0 0 {name=MVp1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1020 -220 0 0 {name=l17 sig_type=std_logic lab=v0we}
C {sg13g2_pr/sg13_hv_pmos.sym} -860 -220 0 0 {name=MVp2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -880 -220 0 0 {name=l18 sig_type=std_logic lab=alive_h}
C {sg13g2_pr/sg13_hv_pmos.sym} -720 -220 0 0 {name=MVp3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -740 -220 0 0 {name=l19 sig_type=std_logic lab=clr_b}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 0 0 0 {name=MVn1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1020 0 0 0 {name=l20 sig_type=std_logic lab=v0we}
C {lab_pin.sym} -960 0 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 90 0 0 {name=MVn2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -980 45 0 1 {name=l22 sig_type=std_logic lab=wv1}
C {lab_pin.sym} -1020 90 0 0 {name=l23 sig_type=std_logic lab=alive_h}
C {lab_pin.sym} -960 90 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 180 0 0 {name=MVn3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -980 135 0 1 {name=l25 sig_type=std_logic lab=wv2}
C {lab_pin.sym} -1020 180 0 0 {name=l26 sig_type=std_logic lab=clr_b}
C {lab_pin.sym} -800 -80 0 1 {name=l27 sig_type=std_logic lab=wvb}
T {wv = v0we AND alive_h AND NOT clr_h} -1000 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -540 -100 0 0 {name=MVip l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -540 100 0 0 {name=MVin l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -460 0 0 1 {name=l28 sig_type=std_logic lab=wv}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MD7p l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MD7n l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 0 0 1 {name=l29 sig_type=std_logic lab=db7}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 60 0 0 {name=MC7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 60 0 0 {name=l30 sig_type=std_logic lab=clr_h}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 60 0 0 {name=MR71 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 150 0 0 {name=MR72 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 60 0 0 {name=l31 sig_type=std_logic lab=db7}
C {lab_pin.sym} 260 150 0 0 {name=l32 sig_type=std_logic lab=wn}
C {lab_pin.sym} 320 60 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 105 0 1 {name=l34 sig_type=std_logic lab=r7}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -200 0 1 {name=MPa7 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -200 0 0 {name=MPb7 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 160 0 1 {name=MNa7 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 160 0 0 {name=MNb7 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 20 0 1 {name=l35 sig_type=std_logic lab=qb7}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 60 0 0 {name=MS71 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 150 0 0 {name=MS72 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 60 0 0 {name=l36 sig_type=std_logic lab=d7}
C {lab_pin.sym} 700 150 0 0 {name=l37 sig_type=std_logic lab=wn}
C {lab_pin.sym} 760 60 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 105 0 1 {name=l39 sig_type=std_logic lab=s7}
T {N0 latch: pull-ups 0.3u/2u, weak against the 1u write stacks;} 360 -420 0 0 0.2 0.2 {}
T {l = 1u and 2u keep each latch's leakage near 0.5 nA at ff_hot} 360 -406 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -100 0 0 {name=MD6p l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=MD6n l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 0 0 1 {name=l40 sig_type=std_logic lab=db6}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 60 0 0 {name=MC6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 60 0 0 {name=l41 sig_type=std_logic lab=clr_h}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 60 0 0 {name=MR61 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 150 0 0 {name=MR62 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 60 0 0 {name=l42 sig_type=std_logic lab=db6}
C {lab_pin.sym} 1260 150 0 0 {name=l43 sig_type=std_logic lab=wn}
C {lab_pin.sym} 1320 60 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 105 0 1 {name=l45 sig_type=std_logic lab=r6}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -200 0 1 {name=MPa6 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 -200 0 0 {name=MPb6 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 160 0 1 {name=MNa6 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 160 0 0 {name=MNb6 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 20 0 1 {name=l46 sig_type=std_logic lab=qb6}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 60 0 0 {name=MS61 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 150 0 0 {name=MS62 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 60 0 0 {name=l47 sig_type=std_logic lab=d6}
C {lab_pin.sym} 1700 150 0 0 {name=l48 sig_type=std_logic lab=wn}
C {lab_pin.sym} 1760 60 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 105 0 1 {name=l50 sig_type=std_logic lab=s6}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -100 0 0 {name=MD5p l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 100 0 0 {name=MD5n l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 0 0 1 {name=l51 sig_type=std_logic lab=db5}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 60 0 0 {name=MC5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 60 0 0 {name=l52 sig_type=std_logic lab=clr_h}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 60 0 0 {name=MR51 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 150 0 0 {name=MR52 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 60 0 0 {name=l53 sig_type=std_logic lab=db5}
C {lab_pin.sym} 2260 150 0 0 {name=l54 sig_type=std_logic lab=wn}
C {lab_pin.sym} 2320 60 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2300 105 0 1 {name=l56 sig_type=std_logic lab=r5}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 -200 0 1 {name=MPa5 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 -200 0 0 {name=MPb5 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2420 160 0 1 {name=MNa5 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 160 0 0 {name=MNb5 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2600 20 0 1 {name=l57 sig_type=std_logic lab=qb5}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 60 0 0 {name=MS51 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 150 0 0 {name=MS52 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 60 0 0 {name=l58 sig_type=std_logic lab=d5}
C {lab_pin.sym} 2700 150 0 0 {name=l59 sig_type=std_logic lab=wn}
C {lab_pin.sym} 2760 60 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2740 105 0 1 {name=l61 sig_type=std_logic lab=s5}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -100 0 0 {name=MD4p l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 100 0 0 {name=MD4n l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3060 0 0 1 {name=l62 sig_type=std_logic lab=db4}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 60 0 0 {name=MC4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 60 0 0 {name=l63 sig_type=std_logic lab=clr_h}
C {sg13g2_pr/sg13_hv_nmos.sym} 3280 60 0 0 {name=MR41 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3280 150 0 0 {name=MR42 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 60 0 0 {name=l64 sig_type=std_logic lab=db4}
C {lab_pin.sym} 3260 150 0 0 {name=l65 sig_type=std_logic lab=wn}
C {lab_pin.sym} 3320 60 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3300 105 0 1 {name=l67 sig_type=std_logic lab=r4}
C {sg13g2_pr/sg13_hv_pmos.sym} 3420 -200 0 1 {name=MPa4 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3580 -200 0 0 {name=MPb4 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3420 160 0 1 {name=MNa4 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3580 160 0 0 {name=MNb4 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3600 20 0 1 {name=l68 sig_type=std_logic lab=qb4}
C {sg13g2_pr/sg13_hv_nmos.sym} 3720 60 0 0 {name=MS41 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3720 150 0 0 {name=MS42 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 60 0 0 {name=l69 sig_type=std_logic lab=d4}
C {lab_pin.sym} 3700 150 0 0 {name=l70 sig_type=std_logic lab=wn}
C {lab_pin.sym} 3760 60 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3740 105 0 1 {name=l72 sig_type=std_logic lab=s4}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -100 0 0 {name=MD3p l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 100 0 0 {name=MD3n l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4060 0 0 1 {name=l73 sig_type=std_logic lab=db3}
C {sg13g2_pr/sg13_hv_nmos.sym} 4140 60 0 0 {name=MC3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 60 0 0 {name=l74 sig_type=std_logic lab=clr_h}
C {sg13g2_pr/sg13_hv_nmos.sym} 4280 60 0 0 {name=MR31 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4280 150 0 0 {name=MR32 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4260 60 0 0 {name=l75 sig_type=std_logic lab=db3}
C {lab_pin.sym} 4260 150 0 0 {name=l76 sig_type=std_logic lab=wn}
C {lab_pin.sym} 4320 60 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4300 105 0 1 {name=l78 sig_type=std_logic lab=r3}
C {sg13g2_pr/sg13_hv_pmos.sym} 4420 -200 0 1 {name=MPa3 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4580 -200 0 0 {name=MPb3 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4420 160 0 1 {name=MNa3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4580 160 0 0 {name=MNb3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4600 20 0 1 {name=l79 sig_type=std_logic lab=qb3}
C {sg13g2_pr/sg13_hv_nmos.sym} 4720 60 0 0 {name=MS31 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4720 150 0 0 {name=MS32 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4700 60 0 0 {name=l80 sig_type=std_logic lab=d3}
C {lab_pin.sym} 4700 150 0 0 {name=l81 sig_type=std_logic lab=wn}
C {lab_pin.sym} 4760 60 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4740 105 0 1 {name=l83 sig_type=std_logic lab=s3}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -100 0 0 {name=MD2p l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 100 0 0 {name=MD2n l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 0 0 1 {name=l84 sig_type=std_logic lab=db2}
C {sg13g2_pr/sg13_hv_nmos.sym} 5140 60 0 0 {name=MC2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 60 0 0 {name=l85 sig_type=std_logic lab=clr_h}
C {sg13g2_pr/sg13_hv_nmos.sym} 5280 60 0 0 {name=MR21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5280 150 0 0 {name=MR22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5260 60 0 0 {name=l86 sig_type=std_logic lab=db2}
C {lab_pin.sym} 5260 150 0 0 {name=l87 sig_type=std_logic lab=wn}
C {lab_pin.sym} 5320 60 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5300 105 0 1 {name=l89 sig_type=std_logic lab=r2}
C {sg13g2_pr/sg13_hv_pmos.sym} 5420 -200 0 1 {name=MPa2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5580 -200 0 0 {name=MPb2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5420 160 0 1 {name=MNa2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5580 160 0 0 {name=MNb2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5600 20 0 1 {name=l90 sig_type=std_logic lab=qb2}
C {sg13g2_pr/sg13_hv_nmos.sym} 5720 60 0 0 {name=MS21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5720 150 0 0 {name=MS22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5700 60 0 0 {name=l91 sig_type=std_logic lab=d2}
C {lab_pin.sym} 5700 150 0 0 {name=l92 sig_type=std_logic lab=wn}
C {lab_pin.sym} 5760 60 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5740 105 0 1 {name=l94 sig_type=std_logic lab=s2}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 -100 0 0 {name=MD1p l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 100 0 0 {name=MD1n l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6060 0 0 1 {name=l95 sig_type=std_logic lab=db1}
C {sg13g2_pr/sg13_hv_nmos.sym} 6140 60 0 0 {name=MC1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6120 60 0 0 {name=l96 sig_type=std_logic lab=clr_h}
C {sg13g2_pr/sg13_hv_nmos.sym} 6280 60 0 0 {name=MR11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6280 150 0 0 {name=MR12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6260 60 0 0 {name=l97 sig_type=std_logic lab=db1}
C {lab_pin.sym} 6260 150 0 0 {name=l98 sig_type=std_logic lab=wn}
C {lab_pin.sym} 6320 60 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6300 105 0 1 {name=l100 sig_type=std_logic lab=r1}
C {sg13g2_pr/sg13_hv_pmos.sym} 6420 -200 0 1 {name=MPa1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 6580 -200 0 0 {name=MPb1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6420 160 0 1 {name=MNa1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6580 160 0 0 {name=MNb1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6600 20 0 1 {name=l101 sig_type=std_logic lab=qb1}
C {sg13g2_pr/sg13_hv_nmos.sym} 6720 60 0 0 {name=MS11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6720 150 0 0 {name=MS12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6700 60 0 0 {name=l102 sig_type=std_logic lab=d1}
C {lab_pin.sym} 6700 150 0 0 {name=l103 sig_type=std_logic lab=wn}
C {lab_pin.sym} 6760 60 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6740 105 0 1 {name=l105 sig_type=std_logic lab=s1}
C {sg13g2_pr/sg13_hv_pmos.sym} 7000 -100 0 0 {name=MD0p l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 100 0 0 {name=MD0n l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7060 0 0 1 {name=l106 sig_type=std_logic lab=db0}
C {sg13g2_pr/sg13_hv_nmos.sym} 7140 60 0 0 {name=MC0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7120 60 0 0 {name=l107 sig_type=std_logic lab=clr_h}
C {sg13g2_pr/sg13_hv_nmos.sym} 7280 60 0 0 {name=MR01 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 7280 150 0 0 {name=MR02 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7260 60 0 0 {name=l108 sig_type=std_logic lab=db0}
C {lab_pin.sym} 7260 150 0 0 {name=l109 sig_type=std_logic lab=wn}
C {lab_pin.sym} 7320 60 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7300 105 0 1 {name=l111 sig_type=std_logic lab=r0}
C {sg13g2_pr/sg13_hv_pmos.sym} 7420 -200 0 1 {name=MPa0 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 7580 -200 0 0 {name=MPb0 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 7420 160 0 1 {name=MNa0 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 7580 160 0 0 {name=MNb0 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7600 20 0 1 {name=l112 sig_type=std_logic lab=qb0}
C {sg13g2_pr/sg13_hv_nmos.sym} 7720 60 0 0 {name=MS01 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 7720 150 0 0 {name=MS02 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7700 60 0 0 {name=l113 sig_type=std_logic lab=d0}
C {lab_pin.sym} 7700 150 0 0 {name=l114 sig_type=std_logic lab=wn}
C {lab_pin.sym} 7760 60 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7740 105 0 1 {name=l116 sig_type=std_logic lab=s0}
C {sg13g2_pr/sg13_hv_pmos.sym} 8000 -100 0 0 {name=MDvp l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 8000 100 0 0 {name=MDvn l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8060 0 0 1 {name=l117 sig_type=std_logic lab=v0db}
C {sg13g2_pr/sg13_hv_nmos.sym} 8140 60 0 0 {name=MCv l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8120 60 0 0 {name=l118 sig_type=std_logic lab=clr_h}
C {sg13g2_pr/sg13_hv_nmos.sym} 8280 60 0 0 {name=MRv1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 8280 150 0 0 {name=MRv2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8260 60 0 0 {name=l119 sig_type=std_logic lab=v0db}
C {lab_pin.sym} 8260 150 0 0 {name=l120 sig_type=std_logic lab=wv}
C {lab_pin.sym} 8320 60 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8300 105 0 1 {name=l122 sig_type=std_logic lab=rv}
C {sg13g2_pr/sg13_hv_pmos.sym} 8420 -200 0 1 {name=MPav l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 8580 -200 0 0 {name=MPbv l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 8420 160 0 1 {name=MNav l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 8580 160 0 0 {name=MNbv l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8600 20 0 1 {name=l123 sig_type=std_logic lab=v0qb}
C {sg13g2_pr/sg13_hv_nmos.sym} 8720 60 0 0 {name=MSv1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 8720 150 0 0 {name=MSv2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8700 60 0 0 {name=l124 sig_type=std_logic lab=v0d}
C {lab_pin.sym} 8700 150 0 0 {name=l125 sig_type=std_logic lab=wv}
C {lab_pin.sym} 8760 60 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8740 105 0 1 {name=l127 sig_type=std_logic lab=sv}
T {V0 latch, skewed for power-up at 0: qb's pull-up (1u/0.45u) and q's pull-down} 8200 -460 0 0 0.2 0.2 {}
T {(1u/0.45u) are strong, the others weak; set stack 3u to beat the strong pull-up} 8200 -446 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8900 -140 0 0 {name=CVb l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {v0qb to VDDA: rises} 8945 -152 0 0 0.18 0.18 {}
T {with the VDDA ramp} 8945 -138 0 0 0.18 0.18 {}
C {lab_pin.sym} 8880 -140 0 0 {name=l128 sig_type=std_logic lab=v0qb}
C {sg13g2_pr/sg13_hv_nmos.sym} 8900 140 0 0 {name=CVq l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {v0q to VSS: stays} 8945 128 0 0 0.18 0.18 {}
T {low on the ramp} 8945 142 0 0 0.18 0.18 {}
C {lab_pin.sym} 8880 140 0 0 {name=l129 sig_type=std_logic lab=v0q}
C {sg13g2_pr/cap_cpara.sym} 9100 200 0 0 {name=Cwq7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 9100 120 0 1 {name=l130 sig_type=std_logic lab=q7}
C {sg13g2_pr/cap_cpara.sym} 9180 200 0 0 {name=Cwq6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 9180 120 0 1 {name=l131 sig_type=std_logic lab=q6}
C {sg13g2_pr/cap_cpara.sym} 9260 200 0 0 {name=Cwq5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 9260 120 0 1 {name=l132 sig_type=std_logic lab=q5}
C {sg13g2_pr/cap_cpara.sym} 9340 200 0 0 {name=Cwq4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 9340 120 0 1 {name=l133 sig_type=std_logic lab=q4}
C {sg13g2_pr/cap_cpara.sym} 9420 200 0 0 {name=Cwq3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 9420 120 0 1 {name=l134 sig_type=std_logic lab=q3}
C {sg13g2_pr/cap_cpara.sym} 9500 200 0 0 {name=Cwq2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 9500 120 0 1 {name=l135 sig_type=std_logic lab=q2}
C {sg13g2_pr/cap_cpara.sym} 9580 200 0 0 {name=Cwq1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 9580 120 0 1 {name=l136 sig_type=std_logic lab=q1}
C {sg13g2_pr/cap_cpara.sym} 9660 200 0 0 {name=Cwq0 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 9660 120 0 1 {name=l137 sig_type=std_logic lab=q0}
C {sg13g2_pr/cap_cpara.sym} 9740 200 0 0 {name=Cwv0q model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 9740 120 0 1 {name=l138 sig_type=std_logic lab=v0q}
T {estimated wire loads: 10 fF on each output to its down-shifter} 9100 340 0 0 0.18 0.18 {}
