v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=ENB}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=INP}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=INN}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=OUT}
T {L 0.13u: local enable inverter} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ENB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=EN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {L 0.13u: local enable inverter} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=EN}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ENB}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {W 12u L 3u: area for offset, W/L of 4 keeps gm and ugf} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN1 l=3u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=ND}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {matched to MN1} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN2 l=3u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=N1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=INP}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {W 8u L 2u: load, four times the area of 4/1 um at the same W/L, halves its share of the offset} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP1 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=ND}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=ND}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
T {matched to MP1} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP2 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=ND}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=N1}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
T {L 0.13u: sleep switch, low leakage} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNTS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l29 lab=TS}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=EN}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l32 lab=VSS}
T {W 24u L 2u: current density of MP2, so no systematic offset} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MP3 l=2u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -20 250 0 0 {name=l34 lab=N1}
C {devices/lab_pin.sym} 20 280 0 0 {name=l35 lab=OUT}
C {devices/lab_pin.sym} 20 250 0 0 {name=l36 lab=VDD}
T {L 0.13u: sleep pull-up, held about 50 ns past enable} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=MPU1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 280 250 0 0 {name=l38 lab=ENL}
C {devices/lab_pin.sym} 320 280 0 0 {name=l39 lab=N1}
C {devices/lab_pin.sym} 320 250 0 0 {name=l40 lab=VDD}
T {W 1u: sleep pull-up, GATE back at VDD within 20 ns} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MPU2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 580 250 0 0 {name=l42 lab=EN}
C {devices/lab_pin.sym} 620 280 0 0 {name=l43 lab=OUT}
C {devices/lab_pin.sym} 620 250 0 0 {name=l44 lab=VDD}
T {RZ l 65u, above 1/gm of MP3: zero near the ugf, balanced between slow and fast} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 250 0 0 {name=RZ w=0.5u l=65u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 220 0 0 {name=l45 lab=N1}
C {devices/lab_pin.sym} 900 280 0 0 {name=l46 lab=NZ}
T {CC1 and CC2, 25.5u x 25.5u each (the MIM cell stops at 30u): 2 pF, ugf 2 to 4 MHz with GATE's pole and the RZ pole beyond it} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 250 0 0 {name=CC1 model=cap_cmim w=25.5u l=25.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 220 0 0 {name=l47 lab=NZ}
C {devices/lab_pin.sym} 1200 280 0 0 {name=l48 lab=OUT}
T {RL1-RL4: 82k, sink (VA - VGS)/R tracks the tail} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 250 0 0 {name=RL1 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 220 0 0 {name=l49 lab=CS}
C {devices/lab_pin.sym} 1500 280 0 0 {name=l50 lab=rl1}
T {same unit as RL1} 1840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 250 0 0 {name=RL2 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 220 0 0 {name=l51 lab=rl1}
C {devices/lab_pin.sym} 1800 280 0 0 {name=l52 lab=rl2}
T {same unit as RL1} 2140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 250 0 0 {name=RL3 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 220 0 0 {name=l53 lab=rl2}
C {devices/lab_pin.sym} 2100 280 0 0 {name=l54 lab=rl3}
T {L 0.13u: sleep switch, low leakage} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MNLS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l63 lab=LS}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l64 lab=EN}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l66 lab=VSS}
T {W 4u L 1u: cascode on VA, VGS high enough for 50 mV over VDS,sat at fs -40 C} 2340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 250 0 0 {name=MNC l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 220 0 0 {name=l90 lab=OUT}
C {devices/lab_pin.sym} 2380 250 0 0 {name=l91 lab=INN}
C {devices/lab_pin.sym} 2420 280 0 0 {name=l92 lab=CS}
C {devices/lab_pin.sym} 2420 250 0 0 {name=l93 lab=VSS}
T {RL4 as RL1} 2640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 500 0 0 {name=RL4 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2700 470 0 0 {name=l96 lab=rl3}
C {devices/lab_pin.sym} 2700 530 0 0 {name=l97 lab=LS}
T {TAIL RESISTOR: 124k, tail (VA - VGS)/R, no bias from IBN} 0 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1050 0 0 {name=RT1 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1020 0 0 {name=l100 lab=TAIL}
C {devices/lab_pin.sym} 0 1080 0 0 {name=l101 lab=rt1}
C {sg13g2_pr/rppd.sym} 300 1050 0 0 {name=RT2 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 1020 0 0 {name=l102 lab=rt1}
C {devices/lab_pin.sym} 300 1080 0 0 {name=l103 lab=rt2}
T {as RT1} 340 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1050 0 0 {name=RT3 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 1020 0 0 {name=l104 lab=rt2}
C {devices/lab_pin.sym} 600 1080 0 0 {name=l105 lab=rt3}
T {as RT1} 640 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1050 0 0 {name=RT4 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 1020 0 0 {name=l106 lab=rt3}
C {devices/lab_pin.sym} 900 1080 0 0 {name=l107 lab=rt4}
T {as RT1} 940 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1050 0 0 {name=RT5 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 1020 0 0 {name=l108 lab=rt4}
C {devices/lab_pin.sym} 1200 1080 0 0 {name=l109 lab=rt5}
T {as RT1} 1240 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1050 0 0 {name=RT6 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 1020 0 0 {name=l110 lab=rt5}
C {devices/lab_pin.sym} 1500 1080 0 0 {name=l111 lab=TS}
T {as RT1} 1540 1090 0 0 0.2 0.2 {}
T {L 15u: ENL rises over about 50 ns, long enough to pull N1 up when it woke low and short enough to let the op-amp meet the kick} 0 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MPL l=15u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l200 lab=VDD}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l201 lab=ENB}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l202 lab=ENL}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l203 lab=VDD}
T {L 0.13u: ENL falls at once in sleep} 300 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1300 0 0 {name=MNL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l204 lab=ENL}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l205 lab=ENB}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l206 lab=VSS}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l207 lab=VSS}
T {2u x 2u gate: about 30 fF on ENL} 600 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=MCL l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l208 lab=VSS}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l209 lab=ENL}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l211 lab=VSS}
T {as CC1} 2440 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1050 0 0 {name=CC2 model=cap_cmim w=25.5u l=25.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1020 0 0 {name=l300 lab=NZ}
C {devices/lab_pin.sym} 2400 1080 0 0 {name=l301 lab=OUT}
T {L 0.13u: sleep pull-up, CC starts every wake with no charge} 40 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1580 0 0 {name=MPUZ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1550 0 0 {name=l302 lab=VDD}
C {devices/lab_pin.sym} -20 1580 0 0 {name=l303 lab=EN}
C {devices/lab_pin.sym} 20 1610 0 0 {name=l304 lab=NZ}
C {devices/lab_pin.sym} 20 1580 0 0 {name=l305 lab=VDD}
T {L 0.13u: sleep pull-up of the load's gates} 340 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1580 0 0 {name=MPUD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1550 0 0 {name=l306 lab=VDD}
C {devices/lab_pin.sym} 280 1580 0 0 {name=l307 lab=EN}
C {devices/lab_pin.sym} 320 1610 0 0 {name=l308 lab=ND}
C {devices/lab_pin.sym} 320 1580 0 0 {name=l309 lab=VDD}
