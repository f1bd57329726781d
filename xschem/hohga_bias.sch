v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {@name  @model
w=@w l=@l ng=@ng m=@m} 185 -1092 0 0 0.2 0.2 {name=nptat_shift layer=13}
T {@name  @model
w=@w l=@l ng=@ng m=@m} 435 -1092 0 0 0.2 0.2 {name=nptat_cascode layer=13}
T {rptat_1 to 4
@model w=@w l=@l} 1220 -680 0 0 0.25 0.25 {name=rptat_1}
T {qptat_eight_1 to 8, 8 units each
@model Nx=@Nx} 600 -770 0 0 0.25 0.25 {name=qptat_eight_1}
T {@name  @model
w=@w l=@l ng=@ng m=@m} 1535 -1092 0 0 0.2 0.2 {name=nvbe_cascode layer=13}
T {@name  @model
w=@w l=@l ng=@ng m=@m} 1735 -1242 0 0 0.2 0.2 {name=nvbe_follower layer=13}
T {rvbe_1 to 20
@model w=@w l=@l} 1990 -690 0 0 0.25 0.25 {name=rvbe_1}
T {@name  @model
w=@w l=@l ng=@ng m=@m} 3700 -445 0 0 0.2 0.2 {name=nsink_ptat layer=13}
T {@name
@model Nx=@Nx} 2435 -992 0 0 0.2 0.2 {name=qrail_upper layer=13}
T {@name  @model
w=@w l=@l ng=@ng m=@m} 2735 -1092 0 0 0.2 0.2 {name=nloop_cascode layer=13}
T {@name  @model
w=@w l=@l ng=@ng m=@m} 5685 -1092 0 0 0.2 0.2 {name=nloop_out_cascode layer=13}
T {qloop_ptat_1 to 8, 4 units each
@model Nx=@Nx} 3100 -1105 0 0 0.25 0.25 {name=qloop_ptat_1}
T {qloop_bias_1 to 8, 4 units each
@model Nx=@Nx} 3100 -705 0 0 0.25 0.25 {name=qloop_bias_1}
T {qloop_difference_1 to 8, 4 units each
@model Nx=@Nx} 4950 -1105 0 0 0.25 0.25 {name=qloop_difference_1}
T {qloop_out_1 to 8, 4 units each
@model Nx=@Nx} 4950 -705 0 0 0.25 0.25 {name=qloop_out_1}
T {hohga_bias: IC1 reference} -300 -1900 0 0 0.6 0.6 {}
T {I_P = dVBE/R, I_N = VBE/(5 R) - I_P, I_out = 36 IBIAS I_P/I_N} -300 -1800 0 0 0.4 0.4 {}
T {IBIAS diode
and copies} -250 -1720 0 0 0.4 0.4 {}
T {delta-VBE cell, 1 : 8} 150 -1720 0 0 0.4 0.4 {}
T {VBE/R cell} 1500 -1720 0 0 0.4 0.4 {}
T {subtraction} 1950 -1720 0 0 0.4 0.4 {}
T {follower rail} 2360 -1720 0 0 0.4 0.4 {}
T {translinear divider} 2900 -1720 0 0 0.4 0.4 {}
T {divider sinks} 3770 -1720 0 0 0.4 0.4 {}
T {start-up} 4070 -1720 0 0 0.4 0.4 {}
T {output mirrors} 5650 -1720 0 0 0.4 0.4 {}
N -300 -1600 -80 -1600 {}
N -80 -1600 170 -1600 {}
N 170 -1600 420 -1600 {}
N 420 -1600 1520 -1600 {}
N 1520 -1600 1970 -1600 {}
N 1970 -1600 2170 -1600 {}
N 2170 -1600 2420 -1600 {}
N 2420 -1600 2720 -1600 {}
N 2720 -1600 3890 -1600 {}
N 3890 -1600 4090 -1600 {}
N 4090 -1600 4450 -1600 {}
N 4450 -1600 5670 -1600 {}
N 5670 -1600 5870 -1600 {}
N 5870 -1600 6250 -1600 {}
N -300 -350 170 -350 {}
N 170 -350 1200 -350 {}
N 1200 -350 1300 -350 {}
N 1300 -350 1520 -350 {}
N 1520 -350 1960 -350 {}
N 1960 -350 2420 -350 {}
N 2420 -350 2530 -350 {}
N 2530 -350 2920 -350 {}
N 2920 -350 3020 -350 {}
N 3020 -350 3120 -350 {}
N 3120 -350 3220 -350 {}
N 3220 -350 3320 -350 {}
N 3320 -350 3420 -350 {}
N 3420 -350 3520 -350 {}
N 3520 -350 3620 -350 {}
N 3620 -350 3650 -350 {}
N 3650 -350 3890 -350 {}
N 3890 -350 4090 -350 {}
N 4090 -350 4270 -350 {}
N 4270 -350 4450 -350 {}
N 4450 -350 4650 -350 {}
N 4650 -350 4770 -350 {}
N 4770 -350 4870 -350 {}
N 4870 -350 4970 -350 {}
N 4970 -350 5070 -350 {}
N 5070 -350 5170 -350 {}
N 5170 -350 5270 -350 {}
N 5270 -350 5370 -350 {}
N 5370 -350 5470 -350 {}
N 5470 -350 5870 -350 {}
N -80 -1500 -80 -1530 {}
N -80 -1530 -80 -1600 {}
N -120 -1500 -120 -1360 {}
N -80 -1470 -80 -1360 {}
N 1520 -1500 1520 -1530 {}
N 1520 -1530 1520 -1600 {}
N 1480 -1500 1480 -1360 {}
N 2720 -1500 2720 -1530 {}
N 2720 -1530 2720 -1600 {}
N 2680 -1500 2680 -1360 {}
N 2420 -1500 2420 -1530 {}
N 2420 -1530 2420 -1600 {}
N 2380 -1500 2380 -1360 {}
N 420 -1500 420 -1530 {}
N 420 -1530 420 -1600 {}
N 380 -1500 380 -1420 {}
N 170 -1500 170 -1530 {}
N 170 -1530 170 -1600 {}
N 130 -1500 130 -1420 {}
N 170 -1470 170 -1230 {}
N 170 -1230 170 -1160 {}
N 170 -1160 170 -1130 {}
N 130 -1100 130 -1160 {}
N 130 -1160 170 -1160 {}
N 170 -1160 380 -1160 {}
N 380 -1160 380 -1100 {}
N 420 -1470 420 -1420 {}
N 420 -1420 420 -1230 {}
N 420 -1230 420 -1130 {}
N 170 -1070 170 -1040 {}
N 170 -1040 170 -895 {}
N 170 -895 170 -880 {}
N 170 -850 170 -820 {}
N 170 -820 170 -350 {}
N 130 -850 130 -895 {}
N 130 -895 170 -895 {}
N 170 -895 380 -895 {}
N 380 -895 480 -895 {}
N 480 -895 580 -895 {}
N 580 -895 680 -895 {}
N 680 -895 780 -895 {}
N 780 -895 880 -895 {}
N 880 -895 980 -895 {}
N 980 -895 1080 -895 {}
N 420 -1070 420 -1040 {}
N 420 -1040 420 -920 {}
N 420 -920 520 -920 {}
N 520 -920 620 -920 {}
N 620 -920 720 -920 {}
N 720 -920 820 -920 {}
N 820 -920 920 -920 {}
N 920 -920 1020 -920 {}
N 1020 -920 1120 -920 {}
N 380 -850 380 -895 {}
N 420 -880 420 -920 {}
N 420 -820 420 -780 {}
N 480 -850 480 -895 {}
N 520 -880 520 -920 {}
N 520 -820 520 -780 {}
N 580 -850 580 -895 {}
N 620 -880 620 -920 {}
N 620 -820 620 -780 {}
N 680 -850 680 -895 {}
N 720 -880 720 -920 {}
N 720 -820 720 -780 {}
N 780 -850 780 -895 {}
N 820 -880 820 -920 {}
N 820 -820 820 -780 {}
N 880 -850 880 -895 {}
N 920 -880 920 -920 {}
N 920 -820 920 -780 {}
N 980 -850 980 -895 {}
N 1020 -880 1020 -920 {}
N 1020 -820 1020 -780 {}
N 1080 -850 1080 -895 {}
N 1120 -880 1120 -920 {}
N 1120 -820 1120 -780 {}
N 420 -780 520 -780 {}
N 520 -780 620 -780 {}
N 620 -780 720 -780 {}
N 720 -780 820 -780 {}
N 820 -780 920 -780 {}
N 920 -780 1020 -780 {}
N 1020 -780 1120 -780 {}
N 1120 -780 1160 -780 {}
N 1160 -780 1200 -780 {}
N 1200 -720 1200 -700 {}
N 1200 -640 1200 -620 {}
N 1200 -560 1200 -540 {}
N 1200 -480 1200 -350 {}
N 3890 -1500 3890 -1530 {}
N 3890 -1530 3890 -1600 {}
N 3850 -1500 3850 -1420 {}
N 1970 -1500 1970 -1530 {}
N 1970 -1530 1970 -1600 {}
N 1930 -1500 1930 -1420 {}
N 1970 -1470 1970 -1390 {}
N 1520 -1470 1520 -1250 {}
N 1520 -1250 1520 -1180 {}
N 1520 -1180 1520 -1130 {}
N 1300 -1250 1520 -1250 {}
N 1520 -1250 1680 -1250 {}
N 1300 -1190 1300 -350 {}
N 1520 -1070 1520 -1040 {}
N 1520 -1040 1520 -880 {}
N 1520 -850 1520 -820 {}
N 1520 -820 1520 -350 {}
N 1720 -1280 1720 -1390 {}
N 1720 -1220 1720 -1050 {}
N 1720 -1050 1720 -850 {}
N 1720 -850 1560 -850 {}
N 1720 -850 1720 -790 {}
N 1720 -730 1720 -710 {}
N 1720 -650 1720 -630 {}
N 1720 -570 1720 -550 {}
N 1720 -490 1720 -470 {}
N 1720 -470 1780 -470 {}
N 1780 -470 1780 -490 {}
N 1780 -550 1780 -570 {}
N 1780 -630 1780 -650 {}
N 1780 -710 1780 -730 {}
N 1780 -790 1780 -810 {}
N 1780 -810 1840 -810 {}
N 1840 -810 1840 -790 {}
N 1840 -730 1840 -710 {}
N 1840 -650 1840 -630 {}
N 1840 -570 1840 -550 {}
N 1840 -490 1840 -470 {}
N 1840 -470 1900 -470 {}
N 1900 -470 1900 -490 {}
N 1900 -550 1900 -570 {}
N 1900 -630 1900 -650 {}
N 1900 -710 1900 -730 {}
N 1900 -790 1900 -810 {}
N 1900 -810 1960 -810 {}
N 1960 -810 1960 -790 {}
N 1960 -730 1960 -710 {}
N 1960 -650 1960 -630 {}
N 1960 -570 1960 -550 {}
N 1960 -490 1960 -350 {}
N 2170 -1500 2170 -1530 {}
N 2170 -1530 2170 -1600 {}
N 2130 -1500 2130 -1390 {}
N 2170 -1470 2170 -1390 {}
N 4450 -1500 4450 -1530 {}
N 4450 -1530 4450 -1600 {}
N 4410 -1500 4410 -1390 {}
N 3890 -450 3890 -420 {}
N 3890 -420 3890 -350 {}
N 3850 -450 3850 -510 {}
N 3650 -450 3650 -420 {}
N 3650 -420 3650 -350 {}
N 3690 -450 3690 -510 {}
N 4450 -450 4450 -420 {}
N 4450 -420 4450 -350 {}
N 4410 -450 4410 -510 {}
N 4650 -450 4650 -420 {}
N 4650 -420 4650 -350 {}
N 4610 -450 4610 -510 {}
N 3890 -1470 3890 -680 {}
N 3890 -680 3890 -510 {}
N 3890 -510 3890 -480 {}
N 4450 -1470 4450 -680 {}
N 4450 -680 4450 -510 {}
N 4450 -510 4450 -480 {}
N 2420 -1470 2420 -1280 {}
N 2420 -1280 2420 -1150 {}
N 2420 -1150 2420 -1060 {}
N 2420 -1060 2420 -1030 {}
N 2380 -1000 2380 -1060 {}
N 2380 -1060 2420 -1060 {}
N 2420 -970 2420 -965 {}
N 2420 -965 2420 -860 {}
N 2420 -860 2420 -830 {}
N 2380 -800 2380 -860 {}
N 2380 -860 2420 -860 {}
N 2420 -800 2420 -770 {}
N 2420 -770 2420 -350 {}
N 2920 -750 2920 -720 {}
N 3020 -750 3020 -720 {}
N 3120 -750 3120 -720 {}
N 3220 -750 3220 -720 {}
N 3320 -750 3320 -720 {}
N 3420 -750 3420 -720 {}
N 3520 -750 3520 -720 {}
N 3620 -750 3620 -720 {}
N 4770 -750 4770 -720 {}
N 4870 -750 4870 -720 {}
N 4970 -750 4970 -720 {}
N 5070 -750 5070 -720 {}
N 5170 -750 5170 -720 {}
N 5270 -750 5270 -720 {}
N 5370 -750 5370 -720 {}
N 5470 -750 5470 -720 {}
N 2720 -1470 2720 -1250 {}
N 2720 -1250 2720 -1180 {}
N 2720 -1180 2720 -1130 {}
N 2530 -1250 2720 -1250 {}
N 2720 -1250 2880 -1250 {}
N 2880 -1250 2980 -1250 {}
N 2980 -1250 3080 -1250 {}
N 3080 -1250 3180 -1250 {}
N 3180 -1250 3280 -1250 {}
N 3280 -1250 3380 -1250 {}
N 3380 -1250 3480 -1250 {}
N 3480 -1250 3580 -1250 {}
N 3580 -1250 4730 -1250 {}
N 4730 -1250 4830 -1250 {}
N 4830 -1250 4930 -1250 {}
N 4930 -1250 5030 -1250 {}
N 5030 -1250 5130 -1250 {}
N 5130 -1250 5230 -1250 {}
N 5230 -1250 5330 -1250 {}
N 5330 -1250 5430 -1250 {}
N 2530 -1190 2530 -350 {}
N 2420 -1280 2920 -1280 {}
N 2920 -1280 3020 -1280 {}
N 3020 -1280 3120 -1280 {}
N 3120 -1280 3220 -1280 {}
N 3220 -1280 3320 -1280 {}
N 3320 -1280 3420 -1280 {}
N 3420 -1280 3520 -1280 {}
N 3520 -1280 3620 -1280 {}
N 3620 -1280 4770 -1280 {}
N 4770 -1280 4870 -1280 {}
N 4870 -1280 4970 -1280 {}
N 4970 -1280 5070 -1280 {}
N 5070 -1280 5170 -1280 {}
N 5170 -1280 5270 -1280 {}
N 5270 -1280 5370 -1280 {}
N 5370 -1280 5470 -1280 {}
N 2880 -1200 2880 -1250 {}
N 2920 -1230 2920 -1280 {}
N 2920 -1170 2920 -1120 {}
N 2980 -1200 2980 -1250 {}
N 3020 -1230 3020 -1280 {}
N 3020 -1170 3020 -1120 {}
N 3080 -1200 3080 -1250 {}
N 3120 -1230 3120 -1280 {}
N 3120 -1170 3120 -1120 {}
N 3180 -1200 3180 -1250 {}
N 3220 -1230 3220 -1280 {}
N 3220 -1170 3220 -1120 {}
N 3280 -1200 3280 -1250 {}
N 3320 -1230 3320 -1280 {}
N 3320 -1170 3320 -1120 {}
N 3380 -1200 3380 -1250 {}
N 3420 -1230 3420 -1280 {}
N 3420 -1170 3420 -1120 {}
N 3480 -1200 3480 -1250 {}
N 3520 -1230 3520 -1280 {}
N 3520 -1170 3520 -1120 {}
N 3580 -1200 3580 -1250 {}
N 3620 -1230 3620 -1280 {}
N 3620 -1170 3620 -1120 {}
N 4730 -1200 4730 -1250 {}
N 4770 -1230 4770 -1280 {}
N 4770 -1170 4770 -1120 {}
N 4830 -1200 4830 -1250 {}
N 4870 -1230 4870 -1280 {}
N 4870 -1170 4870 -1120 {}
N 4930 -1200 4930 -1250 {}
N 4970 -1230 4970 -1280 {}
N 4970 -1170 4970 -1120 {}
N 5030 -1200 5030 -1250 {}
N 5070 -1230 5070 -1280 {}
N 5070 -1170 5070 -1120 {}
N 5130 -1200 5130 -1250 {}
N 5170 -1230 5170 -1280 {}
N 5170 -1170 5170 -1120 {}
N 5230 -1200 5230 -1250 {}
N 5270 -1230 5270 -1280 {}
N 5270 -1170 5270 -1120 {}
N 5330 -1200 5330 -1250 {}
N 5370 -1230 5370 -1280 {}
N 5370 -1170 5370 -1120 {}
N 5430 -1200 5430 -1250 {}
N 5470 -1230 5470 -1280 {}
N 5470 -1170 5470 -1120 {}
N 2880 -750 2880 -795 {}
N 2920 -780 2920 -820 {}
N 2920 -720 2920 -350 {}
N 2980 -750 2980 -795 {}
N 3020 -780 3020 -820 {}
N 3020 -720 3020 -350 {}
N 3080 -750 3080 -795 {}
N 3120 -780 3120 -820 {}
N 3120 -720 3120 -350 {}
N 3180 -750 3180 -795 {}
N 3220 -780 3220 -820 {}
N 3220 -720 3220 -350 {}
N 3280 -750 3280 -795 {}
N 3320 -780 3320 -820 {}
N 3320 -720 3320 -350 {}
N 3380 -750 3380 -795 {}
N 3420 -780 3420 -820 {}
N 3420 -720 3420 -350 {}
N 3480 -750 3480 -795 {}
N 3520 -780 3520 -820 {}
N 3520 -720 3520 -350 {}
N 3580 -750 3580 -795 {}
N 3620 -780 3620 -820 {}
N 3620 -720 3620 -350 {}
N 4730 -750 4730 -795 {}
N 4770 -780 4770 -820 {}
N 4770 -720 4770 -350 {}
N 4830 -750 4830 -795 {}
N 4870 -780 4870 -820 {}
N 4870 -720 4870 -350 {}
N 4930 -750 4930 -795 {}
N 4970 -780 4970 -820 {}
N 4970 -720 4970 -350 {}
N 5030 -750 5030 -795 {}
N 5070 -780 5070 -820 {}
N 5070 -720 5070 -350 {}
N 5130 -750 5130 -795 {}
N 5170 -780 5170 -820 {}
N 5170 -720 5170 -350 {}
N 5230 -750 5230 -795 {}
N 5270 -780 5270 -820 {}
N 5270 -720 5270 -350 {}
N 5330 -750 5330 -795 {}
N 5370 -780 5370 -820 {}
N 5370 -720 5370 -350 {}
N 5430 -750 5430 -795 {}
N 5470 -780 5470 -820 {}
N 5470 -720 5470 -350 {}
N 2720 -1070 2720 -900 {}
N 2720 -900 2720 -820 {}
N 2720 -820 2920 -820 {}
N 2920 -820 3020 -820 {}
N 3020 -820 3120 -820 {}
N 3120 -820 3220 -820 {}
N 3220 -820 3320 -820 {}
N 3320 -820 3420 -820 {}
N 3420 -820 3520 -820 {}
N 3520 -820 3620 -820 {}
N 2920 -1120 3020 -1120 {}
N 3020 -1120 3120 -1120 {}
N 3120 -1120 3220 -1120 {}
N 3220 -1120 3320 -1120 {}
N 3320 -1120 3420 -1120 {}
N 3420 -1120 3520 -1120 {}
N 3520 -1120 3620 -1120 {}
N 3620 -1120 3650 -1120 {}
N 3650 -1120 3650 -795 {}
N 3650 -795 3650 -680 {}
N 3650 -680 3650 -480 {}
N 2880 -795 2980 -795 {}
N 2980 -795 3080 -795 {}
N 3080 -795 3180 -795 {}
N 3180 -795 3280 -795 {}
N 3280 -795 3380 -795 {}
N 3380 -795 3480 -795 {}
N 3480 -795 3580 -795 {}
N 3580 -795 3650 -795 {}
N 5470 -1120 5370 -1120 {}
N 5370 -1120 5270 -1120 {}
N 5270 -1120 5170 -1120 {}
N 5170 -1120 5070 -1120 {}
N 5070 -1120 4970 -1120 {}
N 4970 -1120 4870 -1120 {}
N 4870 -1120 4770 -1120 {}
N 4770 -1120 4650 -1120 {}
N 4650 -1120 4650 -795 {}
N 4650 -795 4650 -680 {}
N 4650 -680 4650 -480 {}
N 5430 -795 5330 -795 {}
N 5330 -795 5230 -795 {}
N 5230 -795 5130 -795 {}
N 5130 -795 5030 -795 {}
N 5030 -795 4930 -795 {}
N 4930 -795 4830 -795 {}
N 4830 -795 4730 -795 {}
N 4730 -795 4650 -795 {}
N 5670 -1070 5670 -900 {}
N 5670 -900 5670 -820 {}
N 5670 -820 5470 -820 {}
N 5470 -820 5370 -820 {}
N 5370 -820 5270 -820 {}
N 5270 -820 5170 -820 {}
N 5170 -820 5070 -820 {}
N 5070 -820 4970 -820 {}
N 4970 -820 4870 -820 {}
N 4870 -820 4770 -820 {}
N 5670 -1500 5670 -1530 {}
N 5670 -1530 5670 -1600 {}
N 5630 -1500 5630 -1390 {}
N 5870 -1500 5870 -1530 {}
N 5870 -1530 5870 -1600 {}
N 5830 -1500 5830 -1390 {}
N 5870 -450 5870 -420 {}
N 5870 -420 5870 -350 {}
N 5830 -450 5830 -510 {}
N 5670 -1470 5670 -1390 {}
N 5670 -1390 5670 -1180 {}
N 5670 -1180 5670 -1130 {}
N 5870 -1470 5870 -680 {}
N 5870 -680 5870 -510 {}
N 5870 -510 5870 -480 {}
N 4090 -1500 4090 -1530 {}
N 4090 -1530 4090 -1600 {}
N 4050 -1500 4050 -1360 {}
N 4090 -450 4090 -420 {}
N 4090 -420 4090 -350 {}
N 4050 -450 4050 -510 {}
N 4090 -1470 4090 -800 {}
N 4090 -800 4090 -600 {}
N 4090 -600 4090 -480 {}
N 4090 -600 4230 -600 {}
N 4270 -630 4270 -1420 {}
N 4270 -600 4270 -570 {}
N 4270 -570 4270 -350 {}
N -300 -1360 -120 -1360 {}
N -120 -1360 -80 -1360 {}
N -80 -1360 1480 -1360 {}
N 1480 -1360 2380 -1360 {}
N 2380 -1360 2680 -1360 {}
N 2680 -1360 4050 -1360 {}
N 130 -1420 380 -1420 {}
N 380 -1420 420 -1420 {}
N 420 -1420 1930 -1420 {}
N 1930 -1420 3850 -1420 {}
N 3850 -1420 4270 -1420 {}
N 1720 -1390 1970 -1390 {}
N 1970 -1390 2030 -1390 {}
N 2030 -1390 2130 -1390 {}
N 2130 -1390 2170 -1390 {}
N 2170 -1390 4410 -1390 {}
N 3690 -510 3850 -510 {}
N 3850 -510 3890 -510 {}
N 3890 -510 4050 -510 {}
N 4410 -510 4450 -510 {}
N 4450 -510 4610 -510 {}
N 5630 -1390 5670 -1390 {}
N 5670 -1390 5830 -1390 {}
N 5830 -510 5870 -510 {}
C {iopin.sym} -300 -1600 0 1 {name=l1 lab=VDD}
C {iopin.sym} -300 -350 0 1 {name=l2 lab=VSS}
C {iopin.sym} -300 -1360 0 1 {name=l3 lab=IBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -1500 0 0 {name=mbias
l=4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=x
}
C {iopin.sym} 5870 -680 0 0 {name=l58 lab=NG}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -1500 0 0 {name=mvbe_feed
l=4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=x
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -1500 0 0 {name=mloop_feed
l=4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=x
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -1500 0 0 {name=mrail_feed
l=4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=x
}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -1500 0 0 {name=mptat_diode
l=8u
w=2u
ng=1
m=4
model=sg13_hv_pmos
spiceprefix=x
}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -1500 0 0 {name=mptat_feed
l=8u
w=2u
ng=1
m=4
model=sg13_hv_pmos
spiceprefix=x
}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 -1100 0 0 {name=nptat_shift
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=x
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 150 -850 0 0 {name=qptat_unit[7:0]
model=npn13G2
spiceprefix=x
Nx=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -1100 0 0 {name=nptat_cascode
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=x
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 400 -850 0 0 {name=qptat_eight_1[7:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 500 -850 0 0 {name=qptat_eight_2[7:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 600 -850 0 0 {name=qptat_eight_3[7:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 700 -850 0 0 {name=qptat_eight_4[7:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 800 -850 0 0 {name=qptat_eight_5[7:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 900 -850 0 0 {name=qptat_eight_6[7:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 1000 -850 0 0 {name=qptat_eight_7[7:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 1100 -850 0 0 {name=qptat_eight_8[7:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/rppd.sym} 1200 -750 0 0 {name=rptat_1
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=x
b=0
m=1
hide_texts=true
}
C {sg13g2_pr/rppd.sym} 1200 -670 0 0 {name=rptat_2
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=x
b=0
m=1
hide_texts=true
}
C {sg13g2_pr/rppd.sym} 1200 -590 0 0 {name=rptat_3
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=x
b=0
m=1
hide_texts=true
}
C {sg13g2_pr/rppd.sym} 1200 -510 0 0 {name=rptat_4
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=x
b=0
m=1
hide_texts=true
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3870 -1500 0 0 {name=mptat_sink
l=8u
w=2u
ng=1
m=4
model=sg13_hv_pmos
spiceprefix=x
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1950 -1500 0 0 {name=mptat_subtract
l=8u
w=2u
ng=1
m=4
model=sg13_hv_pmos
spiceprefix=x
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -1100 0 0 {name=nvbe_cascode
l=2u
w=10u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=x
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 1540 -850 0 1 {name=qvbe
model=npn13G2
spiceprefix=x
Nx=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -1250 0 0 {name=nvbe_follower
l=2u
w=10u
ng=1
m=3
model=sg13_hv_nmos
spiceprefix=x
hide_texts=true
}
C {sg13g2_pr/cap_cmim.sym} 1300 -1220 0 0 {name=cvbe
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=x
}
C {sg13g2_pr/rppd.sym} 1720 -760 0 0 {name=rvbe_1
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=x
b=0
m=1
hide_texts=true
}
C {sg13g2_pr/rppd.sym} 1720 -680 0 0 {name=rvbe_2
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=x
b=0
m=1
hide_texts=true
}
C {sg13g2_pr/rppd.sym} 1720 -600 0 0 {name=rvbe_3
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=x
b=0
m=1
hide_texts=true
}
C {sg13g2_pr/rppd.sym} 1720 -520 0 0 {name=rvbe_4
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=x
b=0
m=1
hide_texts=true
}
C {sg13g2_pr/rppd.sym} 1780 -520 2 0 {name=rvbe_5
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=x
b=0
m=1
hide_texts=true
}
C {sg13g2_pr/rppd.sym} 1780 -600 2 0 {name=rvbe_6
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=x
b=0
m=1
hide_texts=true
}
C {sg13g2_pr/rppd.sym} 1780 -680 2 0 {name=rvbe_7
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=x
b=0
m=1
hide_texts=true
}
C {sg13g2_pr/rppd.sym} 1780 -760 2 0 {name=rvbe_8
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=x
b=0
m=1
hide_texts=true
}
C {sg13g2_pr/rppd.sym} 1840 -760 0 0 {name=rvbe_9
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=x
b=0
m=1
hide_texts=true
}
C {sg13g2_pr/rppd.sym} 1840 -680 0 0 {name=rvbe_10
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=x
b=0
m=1
hide_texts=true
}
C {sg13g2_pr/rppd.sym} 1840 -600 0 0 {name=rvbe_11
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=x
b=0
m=1
hide_texts=true
}
C {sg13g2_pr/rppd.sym} 1840 -520 0 0 {name=rvbe_12
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=x
b=0
m=1
hide_texts=true
}
C {sg13g2_pr/rppd.sym} 1900 -520 2 0 {name=rvbe_13
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=x
b=0
m=1
hide_texts=true
}
C {sg13g2_pr/rppd.sym} 1900 -600 2 0 {name=rvbe_14
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=x
b=0
m=1
hide_texts=true
}
C {sg13g2_pr/rppd.sym} 1900 -680 2 0 {name=rvbe_15
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=x
b=0
m=1
hide_texts=true
}
C {sg13g2_pr/rppd.sym} 1900 -760 2 0 {name=rvbe_16
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=x
b=0
m=1
hide_texts=true
}
C {sg13g2_pr/rppd.sym} 1960 -760 0 0 {name=rvbe_17
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=x
b=0
m=1
hide_texts=true
}
C {sg13g2_pr/rppd.sym} 1960 -680 0 0 {name=rvbe_18
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=x
b=0
m=1
hide_texts=true
}
C {sg13g2_pr/rppd.sym} 1960 -600 0 0 {name=rvbe_19
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=x
b=0
m=1
hide_texts=true
}
C {sg13g2_pr/rppd.sym} 1960 -520 0 0 {name=rvbe_20
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=x
b=0
m=1
hide_texts=true
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2150 -1500 0 0 {name=mdifference_diode
l=8u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=x
}
C {sg13g2_pr/sg13_hv_pmos.sym} 4430 -1500 0 0 {name=mdifference_copy
l=8u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=x
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3870 -450 0 0 {name=nsink_ptat_diode
l=8u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=x
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3670 -450 0 1 {name=nsink_ptat
l=8u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=x
hide_texts=true
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4430 -450 0 0 {name=nsink_difference_diode
l=8u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=x
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4630 -450 0 0 {name=nsink_difference
l=8u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=x
}
C {sg13g2_pr/npn13G2.sym} 2400 -1000 0 0 {name=qrail_upper
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 2400 -800 0 0 {name=qrail_lower
model=npn13G2
spiceprefix=x
Nx=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -1100 0 0 {name=nloop_cascode
l=2u
w=10u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=x
hide_texts=true
}
C {sg13g2_pr/cap_cmim.sym} 2530 -1220 0 0 {name=cloop
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=x
}
C {sg13g2_pr/npn13G2.sym} 2900 -750 0 0 {name=qloop_bias_1[3:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 3000 -750 0 0 {name=qloop_bias_2[3:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 3100 -750 0 0 {name=qloop_bias_3[3:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 3200 -750 0 0 {name=qloop_bias_4[3:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 3300 -750 0 0 {name=qloop_bias_5[3:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 3400 -750 0 0 {name=qloop_bias_6[3:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 3500 -750 0 0 {name=qloop_bias_7[3:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 3600 -750 0 0 {name=qloop_bias_8[3:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 2900 -1200 0 0 {name=qloop_ptat_1[3:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 3000 -1200 0 0 {name=qloop_ptat_2[3:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 3100 -1200 0 0 {name=qloop_ptat_3[3:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 3200 -1200 0 0 {name=qloop_ptat_4[3:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 3300 -1200 0 0 {name=qloop_ptat_5[3:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 3400 -1200 0 0 {name=qloop_ptat_6[3:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 3500 -1200 0 0 {name=qloop_ptat_7[3:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 3600 -1200 0 0 {name=qloop_ptat_8[3:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 4750 -1200 0 0 {name=qloop_difference_1[3:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 4850 -1200 0 0 {name=qloop_difference_2[3:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 4950 -1200 0 0 {name=qloop_difference_3[3:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 5050 -1200 0 0 {name=qloop_difference_4[3:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 5150 -1200 0 0 {name=qloop_difference_5[3:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 5250 -1200 0 0 {name=qloop_difference_6[3:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 5350 -1200 0 0 {name=qloop_difference_7[3:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 5450 -1200 0 0 {name=qloop_difference_8[3:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5650 -1100 0 0 {name=nloop_out_cascode
l=2u
w=10u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=x
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 4750 -750 0 0 {name=qloop_out_1[3:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 4850 -750 0 0 {name=qloop_out_2[3:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 4950 -750 0 0 {name=qloop_out_3[3:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 5050 -750 0 0 {name=qloop_out_4[3:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 5150 -750 0 0 {name=qloop_out_5[3:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 5250 -750 0 0 {name=qloop_out_6[3:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 5350 -750 0 0 {name=qloop_out_7[3:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/npn13G2.sym} 5450 -750 0 0 {name=qloop_out_8[3:0]
model=npn13G2
spiceprefix=x
Nx=1
hide_texts=true
}
C {sg13g2_pr/sg13_hv_pmos.sym} 5650 -1500 0 0 {name=mout_diode
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=x
}
C {sg13g2_pr/sg13_hv_pmos.sym} 5850 -1500 0 0 {name=mout_copy
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=x
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5850 -450 0 0 {name=nout_diode
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=x
}
C {sg13g2_pr/sg13_hv_pmos.sym} 4070 -1500 0 0 {name=mstart_pull
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=x
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4070 -450 0 0 {name=nstart_sense
l=8u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=x
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4250 -600 0 0 {name=nstart_kick
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=x
}
C {lab_pin.sym} 420 -850 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 520 -850 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 620 -850 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 720 -850 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 820 -850 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 920 -850 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 1020 -850 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 1120 -850 0 1 {name=l11 lab=VSS}
C {lab_wire.sym} 170 -1230 1 0 {name=l12 lab=ptat_cascode}
C {lab_pin.sym} 170 -1100 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 420 -1100 0 1 {name=l14 lab=VSS}
C {lab_wire.sym} 420 -1230 1 0 {name=l15 lab=ptat_gate}
C {lab_wire.sym} 170 -1040 1 0 {name=l16 lab=ptat_base}
C {lab_wire.sym} 420 -1040 1 0 {name=l17 lab=ptat_collector}
C {lab_wire.sym} 1160 -780 0 0 {name=l18 lab=ptat_emitter}
C {lab_wire.sym} 2030 -1390 0 0 {name=l19 lab=difference}
C {lab_wire.sym} 1520 -1180 1 0 {name=l20 lab=vbe_top}
C {lab_pin.sym} 1480 -1100 0 0 {name=l21 lab=ptat_cascode}
C {lab_pin.sym} 1520 -1100 0 1 {name=l22 lab=VSS}
C {lab_wire.sym} 1520 -1040 1 0 {name=l23 lab=vbe_collector}
C {lab_pin.sym} 1720 -1250 0 1 {name=l24 lab=VSS}
C {lab_wire.sym} 1720 -1050 1 0 {name=l25 lab=vbe_base}
C {lab_wire.sym} 3890 -680 1 0 {name=l26 lab=sink_ptat}
C {lab_wire.sym} 4450 -680 1 0 {name=l27 lab=sink_difference}
C {lab_wire.sym} 2420 -1150 1 0 {name=l28 lab=rail}
C {lab_pin.sym} 2420 -1000 0 1 {name=l29 lab=VSS}
C {lab_wire.sym} 2420 -965 1 0 {name=l30 lab=rail_middle}
C {lab_pin.sym} 2920 -1200 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 3020 -1200 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 3120 -1200 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 3220 -1200 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 3320 -1200 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 3420 -1200 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 3520 -1200 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 3620 -1200 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 4770 -1200 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 4870 -1200 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 4970 -1200 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 5070 -1200 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 5170 -1200 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 5270 -1200 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 5370 -1200 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 5470 -1200 0 1 {name=l46 lab=VSS}
C {lab_wire.sym} 2720 -1180 1 0 {name=l47 lab=loop_top}
C {lab_pin.sym} 2680 -1100 0 0 {name=l48 lab=ptat_cascode}
C {lab_pin.sym} 2720 -1100 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 5630 -1100 0 0 {name=l50 lab=ptat_cascode}
C {lab_pin.sym} 5670 -1100 0 1 {name=l51 lab=VSS}
C {lab_wire.sym} 2720 -900 1 0 {name=l52 lab=loop_collector}
C {lab_wire.sym} 3650 -680 1 0 {name=l53 lab=loop_ptat}
C {lab_wire.sym} 4650 -680 1 0 {name=l54 lab=loop_difference}
C {lab_wire.sym} 5670 -900 1 0 {name=l55 lab=loop_out_collector}
C {iopin.sym} 5670 -1180 0 0 {name=l56 lab=PG}

C {lab_wire.sym} 4090 -800 1 0 {name=l59 lab=start}
C {sg13g2_pr/sg13_hv_pmos.sym} 6400 -1500 0 0 {name=mrep_const
l=4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=x
}
C {lab_pin.sym} 6420 -1470 0 1 {name=l901 lab=rep_top}
C {lab_pin.sym} 6380 -1500 0 0 {name=l902 lab=IBIAS}
C {lab_pin.sym} 6420 -1530 0 1 {name=l903 lab=VDD}
C {lab_pin.sym} 6420 -1500 0 1 {name=l904 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 6650 -1500 0 0 {name=mrep_follow
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=x
}
C {lab_pin.sym} 6670 -1470 0 1 {name=l905 lab=rep_top}
C {lab_pin.sym} 6630 -1500 0 0 {name=l906 lab=PG}
C {lab_pin.sym} 6670 -1530 0 1 {name=l907 lab=VDD}
C {lab_pin.sym} 6670 -1500 0 1 {name=l908 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 6900 -1500 0 0 {name=mrep_law
l=2u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=x
}
C {lab_pin.sym} 6920 -1470 0 1 {name=l909 lab=rep_diode}
C {lab_pin.sym} 6880 -1500 0 0 {name=l910 lab=PG}
C {lab_pin.sym} 6920 -1530 0 1 {name=l911 lab=VDD}
C {lab_pin.sym} 6920 -1500 0 1 {name=l912 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 6500 -1250 0 0 {name=mrep_shift
l=2u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=x
}
C {lab_pin.sym} 6520 -1220 0 1 {name=l913 lab=rep_gate}
C {lab_pin.sym} 6480 -1250 0 0 {name=l914 lab=rep_gate}
C {lab_pin.sym} 6520 -1280 0 1 {name=l915 lab=rep_top}
C {lab_pin.sym} 6520 -1250 0 1 {name=l916 lab=rep_top}
C {sg13g2_pr/sg13_hv_pmos.sym} 7250 -1250 0 0 {name=msense
l=2u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=x
}
C {lab_pin.sym} 7270 -1220 0 1 {name=l917 lab=shunt_gate}
C {lab_pin.sym} 7230 -1250 0 0 {name=l918 lab=rep_gate}
C {lab_pin.sym} 7270 -1280 0 1 {name=l919 lab=C1}
C {lab_pin.sym} 7270 -1250 0 1 {name=l920 lab=C1}
C {sg13g2_pr/rppd.sym} 6750 -1150 0 0 {name=rrep[10:0]
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=x
b=0
m=1
}
C {lab_pin.sym} 6750 -1180 0 0 {name=l921 lab=rep_top,rrep[9:0]}
C {lab_pin.sym} 6750 -1120 0 0 {name=l922 lab=rrep[9:0],rep_diode}
C {sg13g2_pr/npn13G2.sym} 6950 -1000 0 0 {name=qrep_upper
model=npn13G2
spiceprefix=x
Nx=1
}
C {lab_pin.sym} 6970 -1030 0 1 {name=l923 lab=rep_diode}
C {lab_pin.sym} 6930 -1000 0 0 {name=l924 lab=rep_diode}
C {lab_pin.sym} 6970 -970 0 1 {name=l925 lab=rep_mid}
C {lab_pin.sym} 6970 -1000 0 1 {name=l926 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6950 -850 0 0 {name=qrep_lower
model=npn13G2
spiceprefix=x
Nx=1
}
C {lab_pin.sym} 6970 -880 0 1 {name=l927 lab=rep_mid}
C {lab_pin.sym} 6930 -850 0 0 {name=l928 lab=rep_mid}
C {lab_pin.sym} 6970 -820 0 1 {name=l929 lab=VSS}
C {lab_pin.sym} 6970 -850 0 1 {name=l930 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6500 -850 0 0 {name=nrep_sink
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=x
}
C {lab_pin.sym} 6520 -880 0 1 {name=l931 lab=rep_gate}
C {lab_pin.sym} 6480 -850 0 0 {name=l932 lab=NG}
C {lab_pin.sym} 6520 -820 0 1 {name=l933 lab=VSS}
C {lab_pin.sym} 6520 -850 0 1 {name=l934 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 7250 -850 0 0 {name=nshunt_diode
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=x
}
C {lab_pin.sym} 7270 -880 0 1 {name=l935 lab=shunt_gate}
C {lab_pin.sym} 7230 -850 0 0 {name=l936 lab=shunt_gate}
C {lab_pin.sym} 7270 -820 0 1 {name=l937 lab=VSS}
C {lab_pin.sym} 7270 -850 0 1 {name=l938 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 7450 -850 0 0 {name=nshunt
l=1u
w=10u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=x
}
C {lab_pin.sym} 7470 -880 0 1 {name=l939 lab=C1}
C {lab_pin.sym} 7430 -850 0 0 {name=l940 lab=shunt_gate}
C {lab_pin.sym} 7470 -820 0 1 {name=l941 lab=VSS}
C {lab_pin.sym} 7470 -850 0 1 {name=l942 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 7650 -850 0 0 {name=cc1
model=cap_cmim
w=73e-6
l=73e-6
m=1
spiceprefix=x
}
C {lab_pin.sym} 7650 -880 0 0 {name=l943 lab=C1}
C {lab_pin.sym} 7650 -820 0 0 {name=l944 lab=VSS}
C {iopin.sym} 7650 -1000 0 0 {name=l990 lab=C1}
T {C1 feed and clamp: the core's M_feed feeds C1 from PG; the shunt nshunt takes what Q1 and the
IC1 array leave, under a gate loop (msense against mrep_shift) that holds V(C1) at rep_top, which is
a replica of V(B1) (qrep_upper, qrep_lower on a copy of the law current) plus the drop of a constant
current in rrep; cc1 holds C1 at RF} 6350 -1750 0 0 0.3 0.3 {}
T {rrep[10:0]
rppd w=1u l=10u} 6790 -1170 0 0 0.2 0.2 {}
