v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1400 -1100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -1400 -1060 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -1400 -1020 0 0 {name=p3 lab=ENB}
C {devices/ipin.sym} -1400 -940 0 0 {name=p5 lab=RANGE}
C {devices/ipin.sym} -1400 -900 0 0 {name=p6 lab=VIN}
C {devices/opin.sym} -1400 -860 0 0 {name=p7 lab=VOUT}
C {devices/ipin.sym} -1400 -820 0 0 {name=p8 lab=IBN}
C {devices/opin.sym} -1250 -1100 0 0 {name=p9 lab=FB}
C {devices/ipin.sym} -1250 -1060 0 0 {name=p10 lab=INN}
T {FB and INN are joined outside, so that a loop probe can sit between them.} -1250 -1020 0 0 0.2 0.2 {}
T {CONTROL INVERTERS} -1400 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -700 0 0 {name=MI1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1380 -730 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1380 -670 0 0 {name=l2 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -1420 -700 0 0 {name=l3 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -1380 -700 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {L 0.13u: logic, low leakage} -1340 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -580 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1380 -610 0 0 {name=l5 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -1380 -550 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1420 -580 0 0 {name=l7 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -1380 -580 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {minimum size} -1340 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 -700 0 0 {name=MI3P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -620 -730 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -620 -670 0 0 {name=l18 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} -660 -700 0 0 {name=l19 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} -620 -700 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {L 0.13u: logic, low leakage} -580 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 -580 0 0 {name=MI3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -620 -610 0 0 {name=l21 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} -620 -550 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -660 -580 0 0 {name=l23 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} -620 -580 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {minimum size} -580 -590 0 0 0.2 0.2 {}
T {BIAS FROM IBN} -1400 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -300 0 0 {name=MSW l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1380 -330 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1380 -270 0 0 {name=l26 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -1420 -300 0 0 {name=l27 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -1380 -300 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {W 20u: 10 mV drop at 85 uA} -1340 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -300 0 0 {name=MPB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -880 -330 0 0 {name=l29 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -880 -270 0 0 {name=l30 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} -920 -300 0 0 {name=l31 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} -880 -300 0 0 {name=l32 sig_type=std_logic lab=VDDA}
T {half unit (unit W 8u L 1u): VSG 0.53 V} -840 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -140 0 0 {name=MNBS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -880 -170 0 0 {name=l33 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} -880 -110 0 0 {name=l34 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -920 -140 0 0 {name=l35 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -880 -140 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {switch at the drain: no degeneration} -840 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 20 0 0 {name=MNB l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -880 -10 0 0 {name=l37 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -880 50 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -920 20 0 0 {name=l39 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} -880 20 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {half the IBN diode: 3 uA} -840 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=MPC l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -330 0 0 {name=l41 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -380 -270 0 0 {name=l42 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l43 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} -380 -300 0 0 {name=l44 sig_type=std_logic lab=VDDA}
T {half unit: 3 uA} -340 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -140 0 0 {name=MCB l=4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -170 0 0 {name=l45 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} -380 -110 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -420 -140 0 0 {name=l47 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} -380 -140 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {L 4u: cascode gate near 0.35 V} -340 -150 0 0 0.2 0.2 {}
T {TAIL} -200 -1580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -1500 0 0 {name=MTAIL l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -1530 0 0 {name=l49 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -180 -1470 0 0 {name=l50 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -220 -1500 0 0 {name=l51 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} -180 -1500 0 0 {name=l52 sig_type=std_logic lab=VDDA}
T {1.5 units: 9 uA tail} -140 -1510 0 0 0.2 0.2 {}
T {INPUT PAIR AND CASCODED MIRROR} -200 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -600 0 0 {name=M1 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -630 0 0 {name=l77 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -180 -570 0 0 {name=l78 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} -220 -600 0 0 {name=l79 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -180 -600 0 0 {name=l80 sig_type=std_logic lab=VDDA}
T {W 40u L 1u: weak inversion, gm/ID 21} -140 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=M2 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l81 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l82 sig_type=std_logic lab=OUT1}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l83 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l84 sig_type=std_logic lab=VDDA}
T {matched to M1} 360 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -440 0 0 {name=M3C l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -470 0 0 {name=l85 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} -180 -410 0 0 {name=l86 sig_type=std_logic lab=SM1}
C {devices/lab_pin.sym} -220 -440 0 0 {name=l87 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} -180 -440 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {wide cascode: low VDS} -140 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -440 0 0 {name=M4C l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -470 0 0 {name=l89 sig_type=std_logic lab=OUT1}
C {devices/lab_pin.sym} 320 -410 0 0 {name=l90 sig_type=std_logic lab=SM2}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l91 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 320 -440 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {first-stage gain about x3} 360 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -280 0 0 {name=M3 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -310 0 0 {name=l93 sig_type=std_logic lab=SM1}
C {devices/lab_pin.sym} -180 -250 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 -280 0 0 {name=l95 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} -180 -280 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {L 2u: VGS holds both VDS at ff} -140 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -280 0 0 {name=M4 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -310 0 0 {name=l97 sig_type=std_logic lab=SM2}
C {devices/lab_pin.sym} 320 -250 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l99 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 320 -280 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {matched to M3} 360 -290 0 0 0.2 0.2 {}
T {Pair bulks sit at VDDA, not TAIL, so a move of the tail does not reach VIN through the gate-bulk capacitance.} -200 -180 0 0 0.2 0.2 {}
T {OUTPUT STAGE AND COMPENSATION} 1100 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -600 0 0 {name=ML l=1u w=56u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -630 0 0 {name=l101 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1120 -570 0 0 {name=l102 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l103 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l104 sig_type=std_logic lab=VDDA}
T {seven units: 45 uA, 36 uA at ss against 22 uA of load} 1160 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -400 0 0 {name=MO l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -430 0 0 {name=l105 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1120 -370 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l107 sig_type=std_logic lab=OUT1}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {W 10u: wider lowers OUT1 and starves the mirror at ff} 1160 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -500 0 0 {name=CC1 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -530 0 0 {name=l109 sig_type=std_logic lab=OUT1}
C {devices/lab_pin.sym} 1600 -470 0 0 {name=l110 sig_type=std_logic lab=ZERO}
T {Miller 2 pF in two units: UGF 4 MHz at gain 2} 1640 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -500 0 0 {name=CC2 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -530 0 0 {name=l197 sig_type=std_logic lab=OUT1}
C {devices/lab_pin.sym} 1900 -470 0 0 {name=l198 sig_type=std_logic lab=ZERO}
T {the kit's MIM is at most 30 um a side} 1940 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -380 0 0 {name=RZ w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 -410 0 0 {name=l111 sig_type=std_logic lab=ZERO}
C {devices/lab_pin.sym} 1600 -350 0 0 {name=l112 sig_type=std_logic lab=VOUT}
T {5 k above 1/gm2: LHP zero} 1640 -390 0 0 0.2 0.2 {}
T {FEEDBACK DIVIDER} 1100 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1100 -100 0 0 {name=RD1 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 -130 0 0 {name=l113 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1100 -70 0 0 {name=l114 sig_type=std_logic lab=DIV1}
T {25 k units, 4 uA at 0.8 V} 1140 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1350 -100 0 0 {name=RD2 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1350 -130 0 0 {name=l115 sig_type=std_logic lab=DIV1}
C {devices/lab_pin.sym} 1350 -70 0 0 {name=l116 sig_type=std_logic lab=DIV2}
T {matched 25 k unit} 1390 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -100 0 0 {name=RD3 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 -130 0 0 {name=l117 sig_type=std_logic lab=DIV2}
C {devices/lab_pin.sym} 1600 -70 0 0 {name=l118 sig_type=std_logic lab=DIV3}
T {matched 25 k unit} 1640 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1850 -100 0 0 {name=RD4 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1850 -130 0 0 {name=l119 sig_type=std_logic lab=DIV3}
C {devices/lab_pin.sym} 1850 -70 0 0 {name=l120 sig_type=std_logic lab=TAP}
T {matched 25 k unit} 1890 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 100 0 0 {name=RD5 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 70 0 0 {name=l121 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l122 sig_type=std_logic lab=DIV5}
T {matched 25 k unit} 1140 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1350 100 0 0 {name=RD6 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1350 70 0 0 {name=l123 sig_type=std_logic lab=DIV5}
C {devices/lab_pin.sym} 1350 130 0 0 {name=l124 sig_type=std_logic lab=DIV6}
T {matched 25 k unit} 1390 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 100 0 0 {name=RD7 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 70 0 0 {name=l125 sig_type=std_logic lab=DIV6}
C {devices/lab_pin.sym} 1600 130 0 0 {name=l126 sig_type=std_logic lab=DIV7}
T {matched 25 k unit} 1640 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1850 100 0 0 {name=RD8 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1850 70 0 0 {name=l127 sig_type=std_logic lab=DIV7}
C {devices/lab_pin.sym} 1850 130 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {matched 25 k unit} 1890 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 -100 0 0 {name=MS1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 -130 0 0 {name=l129 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 2270 -70 0 0 {name=l130 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 2230 -100 0 0 {name=l131 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 2270 -100 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {no DC current: gain set by RD alone} 2310 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 100 0 0 {name=MS2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 70 0 0 {name=l133 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 2270 130 0 0 {name=l134 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 2230 100 0 0 {name=l135 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 2270 100 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {L 0.5u: on at 0.4 V and ss} 2310 90 0 0 0.2 0.2 {}
T {SLEEP CLAMPS} -1400 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 300 0 0 {name=MCL1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1380 270 0 0 {name=l137 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} -1380 330 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1420 300 0 0 {name=l139 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -1380 300 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {L 0.13u: sleep clamp} -1340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 300 0 0 {name=MCL2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1080 270 0 0 {name=l141 sig_type=std_logic lab=OUT1}
C {devices/lab_pin.sym} -1080 330 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1120 300 0 0 {name=l143 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -1080 300 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {L 0.13u: sleep clamp} -1040 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 300 0 0 {name=MCL3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 270 0 0 {name=l145 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} -780 330 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -820 300 0 0 {name=l147 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -780 300 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {L 0.13u: sleep clamp} -740 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 300 0 0 {name=MCL4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -480 270 0 0 {name=l149 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -480 330 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -520 300 0 0 {name=l151 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -480 300 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {L 0.13u: sleep clamp} -440 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 300 0 0 {name=MCL5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 270 0 0 {name=l153 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} -180 330 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 300 0 0 {name=l155 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -180 300 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {L 0.13u: sleep clamp} -140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 300 0 0 {name=MPBC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 330 0 0 {name=l158 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 80 300 0 0 {name=l159 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 120 300 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {L 0.13u: sleep clamp} 160 290 0 0 0.2 0.2 {}
T {OUT1 sleeps at VSS, so MO is off. PBIAS sleeps at VDD.} -1400 360 0 0 0.2 0.2 {}
