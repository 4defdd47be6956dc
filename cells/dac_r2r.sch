v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1400 -900 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -1400 -860 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -1400 -820 0 0 {name=p3 lab=ENB}
C {devices/iopin.sym} -1400 -780 0 0 {name=p4 lab=VREF}
C {devices/ipin.sym} -1400 -740 0 0 {name=p5 lab=B0}
C {devices/ipin.sym} -1400 -700 0 0 {name=p6 lab=B1}
C {devices/ipin.sym} -1400 -660 0 0 {name=p7 lab=B2}
C {devices/ipin.sym} -1400 -620 0 0 {name=p8 lab=B3}
C {devices/ipin.sym} -1400 -580 0 0 {name=p9 lab=B4}
C {devices/ipin.sym} -1400 -540 0 0 {name=p10 lab=B5}
C {devices/ipin.sym} -1400 -500 0 0 {name=p11 lab=B6}
C {devices/ipin.sym} -1400 -460 0 0 {name=p12 lab=B7}
C {devices/opin.sym} -1400 -420 0 0 {name=p13 lab=VOUT}
T {ENABLE INVERTER} -1000 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -600 0 0 {name=MPE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -980 -630 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} -1020 -600 0 0 {name=l15 lab=ENB}
C {devices/lab_pin.sym} -980 -570 0 0 {name=l16 lab=EN}
C {devices/lab_pin.sym} -980 -600 0 0 {name=l17 lab=VDD}
T {short L: low leakage in sleep} -950 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -450 0 0 {name=MNE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -980 -480 0 0 {name=l18 lab=EN}
C {devices/lab_pin.sym} -1020 -450 0 0 {name=l19 lab=ENB}
C {devices/lab_pin.sym} -980 -420 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} -980 -450 0 0 {name=l21 lab=VSS}
T {short L: low leakage in sleep} -950 -470 0 0 0.2 0.2 {}
T {TERMINATION} -1000 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -700 -200 0 0 {name=RT0 w=2u l=310u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -700 -230 0 0 {name=l22 lab=N0}
C {devices/lab_pin.sym} -700 -170 0 0 {name=l23 lab=MIDT}
T {unit R} -670 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -700 -50 0 0 {name=RT1 w=2u l=310u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -700 -80 0 0 {name=l24 lab=MIDT}
C {devices/lab_pin.sym} -700 -20 0 0 {name=l25 lab=SWT}
T {unit R} -670 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -50 0 0 {name=MT l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -980 -80 0 0 {name=l26 lab=SWT}
C {devices/lab_pin.sym} -1020 -50 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} -980 -20 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} -980 -50 0 0 {name=l29 lab=VSS}
T {W 3.2u: same Ron as a leg switch to VSS} -950 -70 0 0 0.2 0.2 {}
T {BIT 0, sizes as bit 7} 0 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPA0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l31 lab=B0}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l32 lab=ONB0}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l33 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MPB0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l35 lab=EN}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l36 lab=ONB0}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l37 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -450 0 0 {name=MNA0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l38 lab=ONB0}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l39 lab=B0}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l40 lab=ND0}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l41 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -350 0 0 {name=MNB0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -380 0 0 {name=l42 lab=ND0}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l43 lab=EN}
C {devices/lab_pin.sym} 20 -320 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l45 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MPI0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l47 lab=ONB0}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l48 lab=ON0}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l49 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -450 0 0 {name=MNI0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -480 0 0 {name=l50 lab=ON0}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l51 lab=ONB0}
C {devices/lab_pin.sym} 620 -420 0 0 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 620 -450 0 0 {name=l53 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MSN0 l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l54 lab=VREF}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l55 lab=ON0}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l56 lab=SW0}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l57 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MSP0 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l58 lab=VREF}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l59 lab=ONB0}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l60 lab=SW0}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l61 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MSG0 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l62 lab=SW0}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l63 lab=ONB0}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l65 lab=VSS}
C {sg13g2_pr/rppd.sym} 650 -200 0 0 {name=RL0A w=2u l=310u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 650 -230 0 0 {name=l66 lab=SW0}
C {devices/lab_pin.sym} 650 -170 0 0 {name=l67 lab=MID0}
C {sg13g2_pr/rppd.sym} 650 -50 0 0 {name=RL0B w=2u l=310u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 650 -80 0 0 {name=l68 lab=MID0}
C {devices/lab_pin.sym} 650 -20 0 0 {name=l69 lab=N0}
C {devices/capa.sym} 200 260 0 0 {name=CM0 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 230 0 0 {name=l70 lab=MID0}
C {devices/lab_pin.sym} 200 290 0 0 {name=l71 lab=VSS}
T {wire est} 220 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 450 260 0 0 {name=CN0 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 450 230 0 0 {name=l72 lab=N0}
C {devices/lab_pin.sym} 450 290 0 0 {name=l73 lab=VSS}
T {wire est} 470 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 260 0 0 {name=CB0 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 230 0 0 {name=l74 lab=B0}
C {devices/lab_pin.sym} 700 290 0 0 {name=l75 lab=VSS}
T {wire est} 720 250 0 0 0.2 0.2 {}
T {BIT 1, sizes as bit 7} 900 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -600 0 0 {name=MPA1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -630 0 0 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l77 lab=B1}
C {devices/lab_pin.sym} 920 -570 0 0 {name=l78 lab=ONB1}
C {devices/lab_pin.sym} 920 -600 0 0 {name=l79 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MPB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l81 lab=EN}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l82 lab=ONB1}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l83 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -450 0 0 {name=MNA1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -480 0 0 {name=l84 lab=ONB1}
C {devices/lab_pin.sym} 880 -450 0 0 {name=l85 lab=B1}
C {devices/lab_pin.sym} 920 -420 0 0 {name=l86 lab=ND1}
C {devices/lab_pin.sym} 920 -450 0 0 {name=l87 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -350 0 0 {name=MNB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -380 0 0 {name=l88 lab=ND1}
C {devices/lab_pin.sym} 880 -350 0 0 {name=l89 lab=EN}
C {devices/lab_pin.sym} 920 -320 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 920 -350 0 0 {name=l91 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -600 0 0 {name=MPI1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -630 0 0 {name=l92 lab=VDD}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l93 lab=ONB1}
C {devices/lab_pin.sym} 1520 -570 0 0 {name=l94 lab=ON1}
C {devices/lab_pin.sym} 1520 -600 0 0 {name=l95 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -450 0 0 {name=MNI1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -480 0 0 {name=l96 lab=ON1}
C {devices/lab_pin.sym} 1480 -450 0 0 {name=l97 lab=ONB1}
C {devices/lab_pin.sym} 1520 -420 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 1520 -450 0 0 {name=l99 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=MSN1 l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l100 lab=VREF}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l101 lab=ON1}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l102 lab=SW1}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l103 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MSP1 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l104 lab=VREF}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l105 lab=ONB1}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l106 lab=SW1}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l107 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -50 0 0 {name=MSG1 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -80 0 0 {name=l108 lab=SW1}
C {devices/lab_pin.sym} 880 -50 0 0 {name=l109 lab=ONB1}
C {devices/lab_pin.sym} 920 -20 0 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 920 -50 0 0 {name=l111 lab=VSS}
C {sg13g2_pr/rppd.sym} 1550 -200 0 0 {name=RL1A w=2u l=310u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1550 -230 0 0 {name=l112 lab=SW1}
C {devices/lab_pin.sym} 1550 -170 0 0 {name=l113 lab=MID1}
C {sg13g2_pr/rppd.sym} 1550 -50 0 0 {name=RL1B w=2u l=310u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1550 -80 0 0 {name=l114 lab=MID1}
C {devices/lab_pin.sym} 1550 -20 0 0 {name=l115 lab=N1}
C {sg13g2_pr/rppd.sym} 780 120 0 0 {name=RS1 w=2u l=310.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 90 0 0 {name=l116 lab=N0}
C {devices/lab_pin.sym} 780 150 0 0 {name=l117 lab=N1}
C {devices/capa.sym} 1100 260 0 0 {name=CM1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l118 lab=MID1}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l119 lab=VSS}
T {wire est} 1120 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 1350 260 0 0 {name=CN1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1350 230 0 0 {name=l120 lab=N1}
C {devices/lab_pin.sym} 1350 290 0 0 {name=l121 lab=VSS}
T {wire est} 1370 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 260 0 0 {name=CB1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l122 lab=B1}
C {devices/lab_pin.sym} 1600 290 0 0 {name=l123 lab=VSS}
T {wire est} 1620 250 0 0 0.2 0.2 {}
T {BIT 2, sizes as bit 7} 1800 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -600 0 0 {name=MPA2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -630 0 0 {name=l124 lab=VDD}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l125 lab=B2}
C {devices/lab_pin.sym} 1820 -570 0 0 {name=l126 lab=ONB2}
C {devices/lab_pin.sym} 1820 -600 0 0 {name=l127 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -600 0 0 {name=MPB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -630 0 0 {name=l128 lab=VDD}
C {devices/lab_pin.sym} 2080 -600 0 0 {name=l129 lab=EN}
C {devices/lab_pin.sym} 2120 -570 0 0 {name=l130 lab=ONB2}
C {devices/lab_pin.sym} 2120 -600 0 0 {name=l131 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -450 0 0 {name=MNA2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -480 0 0 {name=l132 lab=ONB2}
C {devices/lab_pin.sym} 1780 -450 0 0 {name=l133 lab=B2}
C {devices/lab_pin.sym} 1820 -420 0 0 {name=l134 lab=ND2}
C {devices/lab_pin.sym} 1820 -450 0 0 {name=l135 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -350 0 0 {name=MNB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -380 0 0 {name=l136 lab=ND2}
C {devices/lab_pin.sym} 1780 -350 0 0 {name=l137 lab=EN}
C {devices/lab_pin.sym} 1820 -320 0 0 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 1820 -350 0 0 {name=l139 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -600 0 0 {name=MPI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -630 0 0 {name=l140 lab=VDD}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l141 lab=ONB2}
C {devices/lab_pin.sym} 2420 -570 0 0 {name=l142 lab=ON2}
C {devices/lab_pin.sym} 2420 -600 0 0 {name=l143 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -450 0 0 {name=MNI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -480 0 0 {name=l144 lab=ON2}
C {devices/lab_pin.sym} 2380 -450 0 0 {name=l145 lab=ONB2}
C {devices/lab_pin.sym} 2420 -420 0 0 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 2420 -450 0 0 {name=l147 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=MSN2 l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l148 lab=VREF}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l149 lab=ON2}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l150 lab=SW2}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l151 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=MSP2 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -230 0 0 {name=l152 lab=VREF}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l153 lab=ONB2}
C {devices/lab_pin.sym} 2120 -170 0 0 {name=l154 lab=SW2}
C {devices/lab_pin.sym} 2120 -200 0 0 {name=l155 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -50 0 0 {name=MSG2 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -80 0 0 {name=l156 lab=SW2}
C {devices/lab_pin.sym} 1780 -50 0 0 {name=l157 lab=ONB2}
C {devices/lab_pin.sym} 1820 -20 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 1820 -50 0 0 {name=l159 lab=VSS}
C {sg13g2_pr/rppd.sym} 2450 -200 0 0 {name=RL2A w=2u l=310u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2450 -230 0 0 {name=l160 lab=SW2}
C {devices/lab_pin.sym} 2450 -170 0 0 {name=l161 lab=MID2}
C {sg13g2_pr/rppd.sym} 2450 -50 0 0 {name=RL2B w=2u l=310u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2450 -80 0 0 {name=l162 lab=MID2}
C {devices/lab_pin.sym} 2450 -20 0 0 {name=l163 lab=N2}
C {sg13g2_pr/rppd.sym} 1680 120 0 0 {name=RS2 w=2u l=310.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 90 0 0 {name=l164 lab=N1}
C {devices/lab_pin.sym} 1680 150 0 0 {name=l165 lab=N2}
C {devices/capa.sym} 2000 260 0 0 {name=CM2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 230 0 0 {name=l166 lab=MID2}
C {devices/lab_pin.sym} 2000 290 0 0 {name=l167 lab=VSS}
T {wire est} 2020 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 2250 260 0 0 {name=CN2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2250 230 0 0 {name=l168 lab=N2}
C {devices/lab_pin.sym} 2250 290 0 0 {name=l169 lab=VSS}
T {wire est} 2270 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 260 0 0 {name=CB2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 230 0 0 {name=l170 lab=B2}
C {devices/lab_pin.sym} 2500 290 0 0 {name=l171 lab=VSS}
T {wire est} 2520 250 0 0 0.2 0.2 {}
T {BIT 3, sizes as bit 7} 2700 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -600 0 0 {name=MPA3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -630 0 0 {name=l172 lab=VDD}
C {devices/lab_pin.sym} 2680 -600 0 0 {name=l173 lab=B3}
C {devices/lab_pin.sym} 2720 -570 0 0 {name=l174 lab=ONB3}
C {devices/lab_pin.sym} 2720 -600 0 0 {name=l175 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -600 0 0 {name=MPB3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -630 0 0 {name=l176 lab=VDD}
C {devices/lab_pin.sym} 2980 -600 0 0 {name=l177 lab=EN}
C {devices/lab_pin.sym} 3020 -570 0 0 {name=l178 lab=ONB3}
C {devices/lab_pin.sym} 3020 -600 0 0 {name=l179 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -450 0 0 {name=MNA3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -480 0 0 {name=l180 lab=ONB3}
C {devices/lab_pin.sym} 2680 -450 0 0 {name=l181 lab=B3}
C {devices/lab_pin.sym} 2720 -420 0 0 {name=l182 lab=ND3}
C {devices/lab_pin.sym} 2720 -450 0 0 {name=l183 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -350 0 0 {name=MNB3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -380 0 0 {name=l184 lab=ND3}
C {devices/lab_pin.sym} 2680 -350 0 0 {name=l185 lab=EN}
C {devices/lab_pin.sym} 2720 -320 0 0 {name=l186 lab=VSS}
C {devices/lab_pin.sym} 2720 -350 0 0 {name=l187 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -600 0 0 {name=MPI3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 -630 0 0 {name=l188 lab=VDD}
C {devices/lab_pin.sym} 3280 -600 0 0 {name=l189 lab=ONB3}
C {devices/lab_pin.sym} 3320 -570 0 0 {name=l190 lab=ON3}
C {devices/lab_pin.sym} 3320 -600 0 0 {name=l191 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -450 0 0 {name=MNI3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 -480 0 0 {name=l192 lab=ON3}
C {devices/lab_pin.sym} 3280 -450 0 0 {name=l193 lab=ONB3}
C {devices/lab_pin.sym} 3320 -420 0 0 {name=l194 lab=VSS}
C {devices/lab_pin.sym} 3320 -450 0 0 {name=l195 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -200 0 0 {name=MSN3 l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -230 0 0 {name=l196 lab=VREF}
C {devices/lab_pin.sym} 2680 -200 0 0 {name=l197 lab=ON3}
C {devices/lab_pin.sym} 2720 -170 0 0 {name=l198 lab=SW3}
C {devices/lab_pin.sym} 2720 -200 0 0 {name=l199 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -200 0 0 {name=MSP3 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -230 0 0 {name=l200 lab=VREF}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l201 lab=ONB3}
C {devices/lab_pin.sym} 3020 -170 0 0 {name=l202 lab=SW3}
C {devices/lab_pin.sym} 3020 -200 0 0 {name=l203 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -50 0 0 {name=MSG3 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -80 0 0 {name=l204 lab=SW3}
C {devices/lab_pin.sym} 2680 -50 0 0 {name=l205 lab=ONB3}
C {devices/lab_pin.sym} 2720 -20 0 0 {name=l206 lab=VSS}
C {devices/lab_pin.sym} 2720 -50 0 0 {name=l207 lab=VSS}
C {sg13g2_pr/rppd.sym} 3350 -200 0 0 {name=RL3A w=2u l=310u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3350 -230 0 0 {name=l208 lab=SW3}
C {devices/lab_pin.sym} 3350 -170 0 0 {name=l209 lab=MID3}
C {sg13g2_pr/rppd.sym} 3350 -50 0 0 {name=RL3B w=2u l=310u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3350 -80 0 0 {name=l210 lab=MID3}
C {devices/lab_pin.sym} 3350 -20 0 0 {name=l211 lab=N3}
C {sg13g2_pr/rppd.sym} 2580 120 0 0 {name=RS3 w=2u l=310.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2580 90 0 0 {name=l212 lab=N2}
C {devices/lab_pin.sym} 2580 150 0 0 {name=l213 lab=N3}
C {devices/capa.sym} 2900 260 0 0 {name=CM3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2900 230 0 0 {name=l214 lab=MID3}
C {devices/lab_pin.sym} 2900 290 0 0 {name=l215 lab=VSS}
T {wire est} 2920 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 3150 260 0 0 {name=CN3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3150 230 0 0 {name=l216 lab=N3}
C {devices/lab_pin.sym} 3150 290 0 0 {name=l217 lab=VSS}
T {wire est} 3170 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 3400 260 0 0 {name=CB3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3400 230 0 0 {name=l218 lab=B3}
C {devices/lab_pin.sym} 3400 290 0 0 {name=l219 lab=VSS}
T {wire est} 3420 250 0 0 0.2 0.2 {}
T {BIT 4, sizes as bit 7} 3600 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -600 0 0 {name=MPA4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -630 0 0 {name=l220 lab=VDD}
C {devices/lab_pin.sym} 3580 -600 0 0 {name=l221 lab=B4}
C {devices/lab_pin.sym} 3620 -570 0 0 {name=l222 lab=ONB4}
C {devices/lab_pin.sym} 3620 -600 0 0 {name=l223 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -600 0 0 {name=MPB4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3920 -630 0 0 {name=l224 lab=VDD}
C {devices/lab_pin.sym} 3880 -600 0 0 {name=l225 lab=EN}
C {devices/lab_pin.sym} 3920 -570 0 0 {name=l226 lab=ONB4}
C {devices/lab_pin.sym} 3920 -600 0 0 {name=l227 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -450 0 0 {name=MNA4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -480 0 0 {name=l228 lab=ONB4}
C {devices/lab_pin.sym} 3580 -450 0 0 {name=l229 lab=B4}
C {devices/lab_pin.sym} 3620 -420 0 0 {name=l230 lab=ND4}
C {devices/lab_pin.sym} 3620 -450 0 0 {name=l231 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -350 0 0 {name=MNB4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -380 0 0 {name=l232 lab=ND4}
C {devices/lab_pin.sym} 3580 -350 0 0 {name=l233 lab=EN}
C {devices/lab_pin.sym} 3620 -320 0 0 {name=l234 lab=VSS}
C {devices/lab_pin.sym} 3620 -350 0 0 {name=l235 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -600 0 0 {name=MPI4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 -630 0 0 {name=l236 lab=VDD}
C {devices/lab_pin.sym} 4180 -600 0 0 {name=l237 lab=ONB4}
C {devices/lab_pin.sym} 4220 -570 0 0 {name=l238 lab=ON4}
C {devices/lab_pin.sym} 4220 -600 0 0 {name=l239 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -450 0 0 {name=MNI4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 -480 0 0 {name=l240 lab=ON4}
C {devices/lab_pin.sym} 4180 -450 0 0 {name=l241 lab=ONB4}
C {devices/lab_pin.sym} 4220 -420 0 0 {name=l242 lab=VSS}
C {devices/lab_pin.sym} 4220 -450 0 0 {name=l243 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -200 0 0 {name=MSN4 l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -230 0 0 {name=l244 lab=VREF}
C {devices/lab_pin.sym} 3580 -200 0 0 {name=l245 lab=ON4}
C {devices/lab_pin.sym} 3620 -170 0 0 {name=l246 lab=SW4}
C {devices/lab_pin.sym} 3620 -200 0 0 {name=l247 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -200 0 0 {name=MSP4 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3920 -230 0 0 {name=l248 lab=VREF}
C {devices/lab_pin.sym} 3880 -200 0 0 {name=l249 lab=ONB4}
C {devices/lab_pin.sym} 3920 -170 0 0 {name=l250 lab=SW4}
C {devices/lab_pin.sym} 3920 -200 0 0 {name=l251 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -50 0 0 {name=MSG4 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -80 0 0 {name=l252 lab=SW4}
C {devices/lab_pin.sym} 3580 -50 0 0 {name=l253 lab=ONB4}
C {devices/lab_pin.sym} 3620 -20 0 0 {name=l254 lab=VSS}
C {devices/lab_pin.sym} 3620 -50 0 0 {name=l255 lab=VSS}
C {sg13g2_pr/rppd.sym} 4250 -200 0 0 {name=RL4A w=2u l=310u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4250 -230 0 0 {name=l256 lab=SW4}
C {devices/lab_pin.sym} 4250 -170 0 0 {name=l257 lab=MID4}
C {sg13g2_pr/rppd.sym} 4250 -50 0 0 {name=RL4B w=2u l=310u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4250 -80 0 0 {name=l258 lab=MID4}
C {devices/lab_pin.sym} 4250 -20 0 0 {name=l259 lab=N4}
C {sg13g2_pr/rppd.sym} 3480 120 0 0 {name=RS4 w=2u l=310.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3480 90 0 0 {name=l260 lab=N3}
C {devices/lab_pin.sym} 3480 150 0 0 {name=l261 lab=N4}
C {devices/capa.sym} 3800 260 0 0 {name=CM4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3800 230 0 0 {name=l262 lab=MID4}
C {devices/lab_pin.sym} 3800 290 0 0 {name=l263 lab=VSS}
T {wire est} 3820 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 4050 260 0 0 {name=CN4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4050 230 0 0 {name=l264 lab=N4}
C {devices/lab_pin.sym} 4050 290 0 0 {name=l265 lab=VSS}
T {wire est} 4070 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 4300 260 0 0 {name=CB4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4300 230 0 0 {name=l266 lab=B4}
C {devices/lab_pin.sym} 4300 290 0 0 {name=l267 lab=VSS}
T {wire est} 4320 250 0 0 0.2 0.2 {}
T {BIT 5, sizes as bit 7} 4500 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -600 0 0 {name=MPA5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4520 -630 0 0 {name=l268 lab=VDD}
C {devices/lab_pin.sym} 4480 -600 0 0 {name=l269 lab=B5}
C {devices/lab_pin.sym} 4520 -570 0 0 {name=l270 lab=ONB5}
C {devices/lab_pin.sym} 4520 -600 0 0 {name=l271 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -600 0 0 {name=MPB5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 -630 0 0 {name=l272 lab=VDD}
C {devices/lab_pin.sym} 4780 -600 0 0 {name=l273 lab=EN}
C {devices/lab_pin.sym} 4820 -570 0 0 {name=l274 lab=ONB5}
C {devices/lab_pin.sym} 4820 -600 0 0 {name=l275 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -450 0 0 {name=MNA5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4520 -480 0 0 {name=l276 lab=ONB5}
C {devices/lab_pin.sym} 4480 -450 0 0 {name=l277 lab=B5}
C {devices/lab_pin.sym} 4520 -420 0 0 {name=l278 lab=ND5}
C {devices/lab_pin.sym} 4520 -450 0 0 {name=l279 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -350 0 0 {name=MNB5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4520 -380 0 0 {name=l280 lab=ND5}
C {devices/lab_pin.sym} 4480 -350 0 0 {name=l281 lab=EN}
C {devices/lab_pin.sym} 4520 -320 0 0 {name=l282 lab=VSS}
C {devices/lab_pin.sym} 4520 -350 0 0 {name=l283 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 -600 0 0 {name=MPI5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 -630 0 0 {name=l284 lab=VDD}
C {devices/lab_pin.sym} 5080 -600 0 0 {name=l285 lab=ONB5}
C {devices/lab_pin.sym} 5120 -570 0 0 {name=l286 lab=ON5}
C {devices/lab_pin.sym} 5120 -600 0 0 {name=l287 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 -450 0 0 {name=MNI5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 -480 0 0 {name=l288 lab=ON5}
C {devices/lab_pin.sym} 5080 -450 0 0 {name=l289 lab=ONB5}
C {devices/lab_pin.sym} 5120 -420 0 0 {name=l290 lab=VSS}
C {devices/lab_pin.sym} 5120 -450 0 0 {name=l291 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -200 0 0 {name=MSN5 l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4520 -230 0 0 {name=l292 lab=VREF}
C {devices/lab_pin.sym} 4480 -200 0 0 {name=l293 lab=ON5}
C {devices/lab_pin.sym} 4520 -170 0 0 {name=l294 lab=SW5}
C {devices/lab_pin.sym} 4520 -200 0 0 {name=l295 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -200 0 0 {name=MSP5 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 -230 0 0 {name=l296 lab=VREF}
C {devices/lab_pin.sym} 4780 -200 0 0 {name=l297 lab=ONB5}
C {devices/lab_pin.sym} 4820 -170 0 0 {name=l298 lab=SW5}
C {devices/lab_pin.sym} 4820 -200 0 0 {name=l299 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -50 0 0 {name=MSG5 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4520 -80 0 0 {name=l300 lab=SW5}
C {devices/lab_pin.sym} 4480 -50 0 0 {name=l301 lab=ONB5}
C {devices/lab_pin.sym} 4520 -20 0 0 {name=l302 lab=VSS}
C {devices/lab_pin.sym} 4520 -50 0 0 {name=l303 lab=VSS}
C {sg13g2_pr/rppd.sym} 5150 -200 0 0 {name=RL5A w=2u l=310u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5150 -230 0 0 {name=l304 lab=SW5}
C {devices/lab_pin.sym} 5150 -170 0 0 {name=l305 lab=MID5}
C {sg13g2_pr/rppd.sym} 5150 -50 0 0 {name=RL5B w=2u l=310u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5150 -80 0 0 {name=l306 lab=MID5}
C {devices/lab_pin.sym} 5150 -20 0 0 {name=l307 lab=N5}
C {sg13g2_pr/rppd.sym} 4380 120 0 0 {name=RS5 w=2u l=310.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4380 90 0 0 {name=l308 lab=N4}
C {devices/lab_pin.sym} 4380 150 0 0 {name=l309 lab=N5}
C {devices/capa.sym} 4700 260 0 0 {name=CM5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4700 230 0 0 {name=l310 lab=MID5}
C {devices/lab_pin.sym} 4700 290 0 0 {name=l311 lab=VSS}
T {wire est} 4720 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 4950 260 0 0 {name=CN5 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4950 230 0 0 {name=l312 lab=N5}
C {devices/lab_pin.sym} 4950 290 0 0 {name=l313 lab=VSS}
T {wire est} 4970 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 5200 260 0 0 {name=CB5 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 5200 230 0 0 {name=l314 lab=B5}
C {devices/lab_pin.sym} 5200 290 0 0 {name=l315 lab=VSS}
T {wire est} 5220 250 0 0 0.2 0.2 {}
T {BIT 6, sizes as bit 7} 5400 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -600 0 0 {name=MPA6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5420 -630 0 0 {name=l316 lab=VDD}
C {devices/lab_pin.sym} 5380 -600 0 0 {name=l317 lab=B6}
C {devices/lab_pin.sym} 5420 -570 0 0 {name=l318 lab=ONB6}
C {devices/lab_pin.sym} 5420 -600 0 0 {name=l319 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 -600 0 0 {name=MPB6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5720 -630 0 0 {name=l320 lab=VDD}
C {devices/lab_pin.sym} 5680 -600 0 0 {name=l321 lab=EN}
C {devices/lab_pin.sym} 5720 -570 0 0 {name=l322 lab=ONB6}
C {devices/lab_pin.sym} 5720 -600 0 0 {name=l323 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -450 0 0 {name=MNA6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5420 -480 0 0 {name=l324 lab=ONB6}
C {devices/lab_pin.sym} 5380 -450 0 0 {name=l325 lab=B6}
C {devices/lab_pin.sym} 5420 -420 0 0 {name=l326 lab=ND6}
C {devices/lab_pin.sym} 5420 -450 0 0 {name=l327 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -350 0 0 {name=MNB6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5420 -380 0 0 {name=l328 lab=ND6}
C {devices/lab_pin.sym} 5380 -350 0 0 {name=l329 lab=EN}
C {devices/lab_pin.sym} 5420 -320 0 0 {name=l330 lab=VSS}
C {devices/lab_pin.sym} 5420 -350 0 0 {name=l331 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 -600 0 0 {name=MPI6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6020 -630 0 0 {name=l332 lab=VDD}
C {devices/lab_pin.sym} 5980 -600 0 0 {name=l333 lab=ONB6}
C {devices/lab_pin.sym} 6020 -570 0 0 {name=l334 lab=ON6}
C {devices/lab_pin.sym} 6020 -600 0 0 {name=l335 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 -450 0 0 {name=MNI6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6020 -480 0 0 {name=l336 lab=ON6}
C {devices/lab_pin.sym} 5980 -450 0 0 {name=l337 lab=ONB6}
C {devices/lab_pin.sym} 6020 -420 0 0 {name=l338 lab=VSS}
C {devices/lab_pin.sym} 6020 -450 0 0 {name=l339 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -200 0 0 {name=MSN6 l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5420 -230 0 0 {name=l340 lab=VREF}
C {devices/lab_pin.sym} 5380 -200 0 0 {name=l341 lab=ON6}
C {devices/lab_pin.sym} 5420 -170 0 0 {name=l342 lab=SW6}
C {devices/lab_pin.sym} 5420 -200 0 0 {name=l343 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 -200 0 0 {name=MSP6 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5720 -230 0 0 {name=l344 lab=VREF}
C {devices/lab_pin.sym} 5680 -200 0 0 {name=l345 lab=ONB6}
C {devices/lab_pin.sym} 5720 -170 0 0 {name=l346 lab=SW6}
C {devices/lab_pin.sym} 5720 -200 0 0 {name=l347 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -50 0 0 {name=MSG6 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5420 -80 0 0 {name=l348 lab=SW6}
C {devices/lab_pin.sym} 5380 -50 0 0 {name=l349 lab=ONB6}
C {devices/lab_pin.sym} 5420 -20 0 0 {name=l350 lab=VSS}
C {devices/lab_pin.sym} 5420 -50 0 0 {name=l351 lab=VSS}
C {sg13g2_pr/rppd.sym} 6050 -200 0 0 {name=RL6A w=2u l=310u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 6050 -230 0 0 {name=l352 lab=SW6}
C {devices/lab_pin.sym} 6050 -170 0 0 {name=l353 lab=MID6}
C {sg13g2_pr/rppd.sym} 6050 -50 0 0 {name=RL6B w=2u l=310u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 6050 -80 0 0 {name=l354 lab=MID6}
C {devices/lab_pin.sym} 6050 -20 0 0 {name=l355 lab=N6}
C {sg13g2_pr/rppd.sym} 5280 120 0 0 {name=RS6 w=2u l=310.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5280 90 0 0 {name=l356 lab=N5}
C {devices/lab_pin.sym} 5280 150 0 0 {name=l357 lab=N6}
C {devices/capa.sym} 5600 260 0 0 {name=CM6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 5600 230 0 0 {name=l358 lab=MID6}
C {devices/lab_pin.sym} 5600 290 0 0 {name=l359 lab=VSS}
T {wire est} 5620 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 5850 260 0 0 {name=CN6 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 5850 230 0 0 {name=l360 lab=N6}
C {devices/lab_pin.sym} 5850 290 0 0 {name=l361 lab=VSS}
T {wire est} 5870 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 6100 260 0 0 {name=CB6 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 6100 230 0 0 {name=l362 lab=B6}
C {devices/lab_pin.sym} 6100 290 0 0 {name=l363 lab=VSS}
T {wire est} 6120 250 0 0 0.2 0.2 {}
T {BIT 7} 6300 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 -600 0 0 {name=MPA7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6320 -630 0 0 {name=l364 lab=VDD}
C {devices/lab_pin.sym} 6280 -600 0 0 {name=l365 lab=B7}
C {devices/lab_pin.sym} 6320 -570 0 0 {name=l366 lab=ONB7}
C {devices/lab_pin.sym} 6320 -600 0 0 {name=l367 lab=VDD}
T {minimum: static bit, low leakage} 6350 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 -600 0 0 {name=MPB7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6620 -630 0 0 {name=l368 lab=VDD}
C {devices/lab_pin.sym} 6580 -600 0 0 {name=l369 lab=EN}
C {devices/lab_pin.sym} 6620 -570 0 0 {name=l370 lab=ONB7}
C {devices/lab_pin.sym} 6620 -600 0 0 {name=l371 lab=VDD}
T {minimum: low leakage} 6650 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 -450 0 0 {name=MNA7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6320 -480 0 0 {name=l372 lab=ONB7}
C {devices/lab_pin.sym} 6280 -450 0 0 {name=l373 lab=B7}
C {devices/lab_pin.sym} 6320 -420 0 0 {name=l374 lab=ND7}
C {devices/lab_pin.sym} 6320 -450 0 0 {name=l375 lab=VSS}
T {minimum: static bit, low leakage} 6350 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 -350 0 0 {name=MNB7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6320 -380 0 0 {name=l376 lab=ND7}
C {devices/lab_pin.sym} 6280 -350 0 0 {name=l377 lab=EN}
C {devices/lab_pin.sym} 6320 -320 0 0 {name=l378 lab=VSS}
C {devices/lab_pin.sym} 6320 -350 0 0 {name=l379 lab=VSS}
T {minimum: low leakage} 6350 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6900 -600 0 0 {name=MPI7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6920 -630 0 0 {name=l380 lab=VDD}
C {devices/lab_pin.sym} 6880 -600 0 0 {name=l381 lab=ONB7}
C {devices/lab_pin.sym} 6920 -570 0 0 {name=l382 lab=ON7}
C {devices/lab_pin.sym} 6920 -600 0 0 {name=l383 lab=VDD}
T {minimum: gate load is static} 6950 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6900 -450 0 0 {name=MNI7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6920 -480 0 0 {name=l384 lab=ON7}
C {devices/lab_pin.sym} 6880 -450 0 0 {name=l385 lab=ONB7}
C {devices/lab_pin.sym} 6920 -420 0 0 {name=l386 lab=VSS}
C {devices/lab_pin.sym} 6920 -450 0 0 {name=l387 lab=VSS}
T {minimum: gate load is static} 6950 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 -200 0 0 {name=MSN7 l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6320 -230 0 0 {name=l388 lab=VREF}
C {devices/lab_pin.sym} 6280 -200 0 0 {name=l389 lab=ON7}
C {devices/lab_pin.sym} 6320 -170 0 0 {name=l390 lab=SW7}
C {devices/lab_pin.sym} 6320 -200 0 0 {name=l391 lab=VSS}
T {L 0.5u: low VT, conducts at 0.4 V, 8u fingers} 6350 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 -200 0 0 {name=MSP7 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6620 -230 0 0 {name=l392 lab=VREF}
C {devices/lab_pin.sym} 6580 -200 0 0 {name=l393 lab=ONB7}
C {devices/lab_pin.sym} 6620 -170 0 0 {name=l394 lab=SW7}
C {devices/lab_pin.sym} 6620 -200 0 0 {name=l395 lab=VDD}
T {L 0.13u: 3x lower Ron per W at 0.8 V, 6u fingers} 6650 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 -50 0 0 {name=MSG7 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6320 -80 0 0 {name=l396 lab=SW7}
C {devices/lab_pin.sym} 6280 -50 0 0 {name=l397 lab=ONB7}
C {devices/lab_pin.sym} 6320 -20 0 0 {name=l398 lab=VSS}
C {devices/lab_pin.sym} 6320 -50 0 0 {name=l399 lab=VSS}
T {W 3.2u: Ron 200, near the gate's in both ranges} 6350 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6950 -200 0 0 {name=RL7A w=2u l=310u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 6950 -230 0 0 {name=l400 lab=SW7}
C {devices/lab_pin.sym} 6950 -170 0 0 {name=l401 lab=MID7}
T {w 2u l 310u: 40k, 0.06% sigma} 6980 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6950 -50 0 0 {name=RL7B w=2u l=310u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 6950 -80 0 0 {name=l402 lab=MID7}
C {devices/lab_pin.sym} 6950 -20 0 0 {name=l403 lab=VOUT}
T {unit R} 6980 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6180 120 0 0 {name=RS7 w=2u l=310.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 6180 90 0 0 {name=l404 lab=N6}
C {devices/lab_pin.sym} 6180 150 0 0 {name=l405 lab=VOUT}
T {l 310.7u: unit plus half a switch Ron} 6210 100 0 0 0.2 0.2 {}
C {devices/capa.sym} 6500 260 0 0 {name=CM7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 6500 230 0 0 {name=l406 lab=MID7}
C {devices/lab_pin.sym} 6500 290 0 0 {name=l407 lab=VSS}
T {wire est} 6520 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 7000 260 0 0 {name=CB7 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 7000 230 0 0 {name=l408 lab=B7}
C {devices/lab_pin.sym} 7000 290 0 0 {name=l409 lab=VSS}
T {wire est} 7020 250 0 0 0.2 0.2 {}
C {devices/capa.sym} -700 260 0 0 {name=CMT m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -700 230 0 0 {name=l410 lab=MIDT}
C {devices/lab_pin.sym} -700 290 0 0 {name=l411 lab=VSS}
T {wire est} -680 250 0 0 0.2 0.2 {}
C {devices/capa.sym} -1000 260 0 0 {name=CENB m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -1000 230 0 0 {name=l412 lab=ENB}
C {devices/lab_pin.sym} -1000 290 0 0 {name=l413 lab=VSS}
T {wire est} -980 250 0 0 0.2 0.2 {}
C {devices/capa.sym} -400 260 0 0 {name=CREF m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -400 230 0 0 {name=l414 lab=VREF}
C {devices/lab_pin.sym} -400 290 0 0 {name=l415 lab=VSS}
T {wire est} -380 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 7300 260 0 0 {name=COUT m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 7300 230 0 0 {name=l416 lab=VOUT}
C {devices/lab_pin.sym} 7300 290 0 0 {name=l417 lab=VSS}
T {wire est} 7320 250 0 0 0.2 0.2 {}
