v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=ENB}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=GATE}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=VA}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=VB}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=VBG}
C {devices/opin.sym} -400 -120 0 0 {name=p8 lab=IBN}
T {L 0.13u sleep switch, W 8u for 10 mV drop} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MSW l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ENB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VDDC}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {2.5/4 um units: W/L of 2.5 for twice the overdrive of 5/2 um at the same gate area, which halves the legs' mismatch and keeps GATE's pole; VDS,sat 0.2 V} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP1 l=4u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=VDDC}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=GATE}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=VA}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
T {matched to MP1} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP2 l=4u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDDC}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=GATE}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=VB}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {matched to MP1} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP3 l=4u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=VDDC}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=GATE}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=D3}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
T {matched to MP1} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP4 l=4u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VDDC}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=GATE}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=D4}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
T {well at source, VSG matched to MR: D3 at VA} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MC3 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=D3}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=VC}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=VBG}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=D3}
T {matched to MC3} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MC4 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l25 lab=D4}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=VC}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l27 lab=IBN}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l28 lab=D4}
T {one 5u unit of MC3, well at source: VC = VR - VSG} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MR l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l29 lab=VR}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=VC}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l31 lab=VC}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l32 lab=VR}
T {matched to MND: MR at the MC3 density} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNS l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l33 lab=VC}
C {devices/lab_pin.sym} -20 250 0 0 {name=l34 lab=ND}
C {devices/lab_pin.sym} 20 280 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 250 0 0 {name=l36 lab=VSS}
T {IBN diode, W 2u L 2u by convention} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=MNI l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l37 lab=IBN}
C {devices/lab_pin.sym} 280 250 0 0 {name=l38 lab=IBN}
C {devices/lab_pin.sym} 320 280 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 320 250 0 0 {name=l40 lab=VSS}
T {L 0.13u: sleep clamp} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MNIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l41 lab=IBN}
C {devices/lab_pin.sym} 580 250 0 0 {name=l42 lab=ENB}
C {devices/lab_pin.sym} 620 280 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 620 250 0 0 {name=l44 lab=VSS}
T {L 0.13u: sleep clamp} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=MNCP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 0 {name=l45 lab=VC}
C {devices/lab_pin.sym} 880 250 0 0 {name=l46 lab=ENB}
C {devices/lab_pin.sym} 920 280 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 920 250 0 0 {name=l48 lab=VSS}
T {L 0.13u: sleep clamp} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MNBP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l49 lab=VBG}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l50 lab=ENB}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l52 lab=VSS}
T {Q1: nine units, each its own instance, so their 10% area draws average} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 250 0 0 {name=Q1[8:0] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l53 lab=VA}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l54 lab=VA}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l56 lab=VSS}
T {Q2: N = 8, 72 units} 1840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 250 0 0 {name=Q2[71:0] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l57 lab=VE2}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l58 lab=VE2}
C {devices/lab_pin.sym} 1820 280 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l60 lab=VSS}
T {R1 l 40.7u: zero TC near 22 C} 1840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 500 0 0 {name=R1 w=0.5u l=40.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 470 0 0 {name=l89 lab=VB}
C {devices/lab_pin.sym} 1800 530 0 0 {name=l90 lab=VE2}
T {R2a, unit 0.5u x 40u} 2140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 500 0 0 {name=RA1 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 470 0 0 {name=l91 lab=VA}
C {devices/lab_pin.sym} 2100 530 0 0 {name=l92 lab=ra1}
T {same unit as RA1} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 750 0 0 {name=RA2 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 720 0 0 {name=l93 lab=ra1}
C {devices/lab_pin.sym} 0 780 0 0 {name=l94 lab=ra2}
T {same unit as RA1} 340 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 750 0 0 {name=RA3 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 720 0 0 {name=l95 lab=ra2}
C {devices/lab_pin.sym} 300 780 0 0 {name=l96 lab=ra3}
T {same unit as RA1} 640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 750 0 0 {name=RA4 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 720 0 0 {name=l97 lab=ra3}
C {devices/lab_pin.sym} 600 780 0 0 {name=l98 lab=ra4}
T {same unit as RA1} 940 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 750 0 0 {name=RA5 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 720 0 0 {name=l99 lab=ra4}
C {devices/lab_pin.sym} 900 780 0 0 {name=l100 lab=ra5}
T {same unit as RA1} 1240 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 750 0 0 {name=RA6 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 720 0 0 {name=l101 lab=ra5}
C {devices/lab_pin.sym} 1200 780 0 0 {name=l102 lab=ra6}
T {same unit as RA1} 1540 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 750 0 0 {name=RA7 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 720 0 0 {name=l103 lab=ra6}
C {devices/lab_pin.sym} 1500 780 0 0 {name=l104 lab=ra7}
T {same unit as RA1} 1840 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 750 0 0 {name=RA8 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 720 0 0 {name=l105 lab=ra7}
C {devices/lab_pin.sym} 1800 780 0 0 {name=l106 lab=VSS}
T {R2b, unit 0.5u x 40u} 2140 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 750 0 0 {name=RB1 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 720 0 0 {name=l107 lab=VB}
C {devices/lab_pin.sym} 2100 780 0 0 {name=l108 lab=rb1}
T {same unit as RB1} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RB2 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 970 0 0 {name=l109 lab=rb1}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l110 lab=rb2}
T {same unit as RB1} 340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1000 0 0 {name=RB3 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 970 0 0 {name=l111 lab=rb2}
C {devices/lab_pin.sym} 300 1030 0 0 {name=l112 lab=rb3}
T {same unit as RB1} 640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1000 0 0 {name=RB4 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 970 0 0 {name=l113 lab=rb3}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l114 lab=rb4}
T {same unit as RB1} 940 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1000 0 0 {name=RB5 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 970 0 0 {name=l115 lab=rb4}
C {devices/lab_pin.sym} 900 1030 0 0 {name=l116 lab=rb5}
T {same unit as RB1} 1240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1000 0 0 {name=RB6 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l117 lab=rb5}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l118 lab=rb6}
T {same unit as RB1} 1540 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1000 0 0 {name=RB7 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 970 0 0 {name=l119 lab=rb6}
C {devices/lab_pin.sym} 1500 1030 0 0 {name=l120 lab=rb7}
T {l 30u: R2b 3% below R2a} 1840 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1000 0 0 {name=RB8 w=0.5u l=30u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 970 0 0 {name=l121 lab=rb7}
C {devices/lab_pin.sym} 1800 1030 0 0 {name=l122 lab=VSS}
T {R4 sets VBG to 0.400 V, RC3 made short} 2140 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1000 0 0 {name=RC1 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 970 0 0 {name=l123 lab=VBG}
C {devices/lab_pin.sym} 2100 1030 0 0 {name=l124 lab=rc1}
T {same unit as RC1} 40 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1250 0 0 {name=RC2 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1220 0 0 {name=l125 lab=rc1}
C {devices/lab_pin.sym} 0 1280 0 0 {name=l126 lab=rc2}
T {same unit as RC1} 340 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1250 0 0 {name=RC3 w=0.5u l=37u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 1220 0 0 {name=l127 lab=rc2}
C {devices/lab_pin.sym} 300 1280 0 0 {name=l128 lab=VSS}
T {REPLICA OF VA} 2400 -160 0 0 0.3 0.3 {}
T {five units: a core leg plus the MR current} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MP5 l=4u w=12.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l200 lab=VDDC}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l201 lab=GATE}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l202 lab=VR}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l203 lab=VDD}
T {nine units as Q1, so VR sits at VA} 2440 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 250 0 0 {name=Q5[8:0] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2420 220 0 0 {name=l204 lab=VR}
C {devices/lab_pin.sym} 2380 250 0 0 {name=l205 lab=VR}
C {devices/lab_pin.sym} 2420 280 0 0 {name=l206 lab=VSS}
C {devices/lab_pin.sym} 2420 250 0 0 {name=l207 lab=VSS}
T {copy of R2a, unit 0.5u x 40u} 2440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 500 0 0 {name=RR1 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 470 0 0 {name=l210 lab=VR}
C {devices/lab_pin.sym} 2400 530 0 0 {name=l211 lab=rr1}
T {same unit as RR1} 2440 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 750 0 0 {name=RR2 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 720 0 0 {name=l212 lab=rr1}
C {devices/lab_pin.sym} 2400 780 0 0 {name=l213 lab=rr2}
T {same unit as RR1} 2440 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 1000 0 0 {name=RR3 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 970 0 0 {name=l214 lab=rr2}
C {devices/lab_pin.sym} 2400 1030 0 0 {name=l215 lab=rr3}
T {same unit as RR1} 2440 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 1250 0 0 {name=RR4 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 1220 0 0 {name=l216 lab=rr3}
C {devices/lab_pin.sym} 2400 1280 0 0 {name=l217 lab=rr4}
T {same unit as RR1} 2440 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 1500 0 0 {name=RR5 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 1470 0 0 {name=l218 lab=rr4}
C {devices/lab_pin.sym} 2400 1530 0 0 {name=l219 lab=rr5}
T {same unit as RR1} 2440 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 1750 0 0 {name=RR6 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 1720 0 0 {name=l220 lab=rr5}
C {devices/lab_pin.sym} 2400 1780 0 0 {name=l221 lab=rr6}
T {same unit as RR1} 2440 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 2000 0 0 {name=RR7 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 1970 0 0 {name=l222 lab=rr6}
C {devices/lab_pin.sym} 2400 2030 0 0 {name=l223 lab=rr7}
T {same unit as RR1} 2440 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 2250 0 0 {name=RR8 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 2220 0 0 {name=l224 lab=rr7}
C {devices/lab_pin.sym} 2400 2280 0 0 {name=l225 lab=VSS}
T {one unit: MR current, from GATE so that no state of VC can stop it} 2740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MP6 l=4u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l240 lab=VDDC}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l241 lab=GATE}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l242 lab=ND}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l243 lab=VDD}
T {W 0.5u L 2u: diode for MNS} 2740 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 250 0 0 {name=MND l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 220 0 0 {name=l244 lab=ND}
C {devices/lab_pin.sym} 2680 250 0 0 {name=l245 lab=ND}
C {devices/lab_pin.sym} 2720 280 0 0 {name=l246 lab=VSS}
C {devices/lab_pin.sym} 2720 250 0 0 {name=l247 lab=VSS}
T {CA 19u x 19u: with the drawn wiring, VA as slow as VE2 (72 units and about 0.45 pF of wire), so the op-amp sees no false error while the core rises or winds down} 2740 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 500 0 0 {name=CA model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 470 0 0 {name=l250 lab=VA}
C {devices/lab_pin.sym} 2700 530 0 0 {name=l251 lab=VSS}
T {L 0.13u: sleep clamp, VA starts every wake at VSS} 40 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2530 0 0 {name=MNAP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2500 0 0 {name=l252 lab=VA}
C {devices/lab_pin.sym} -20 2530 0 0 {name=l253 lab=ENB}
C {devices/lab_pin.sym} 20 2560 0 0 {name=l254 lab=VSS}
C {devices/lab_pin.sym} 20 2530 0 0 {name=l255 lab=VSS}
T {L 0.13u: sleep clamp, VB starts every wake at VSS} 340 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2530 0 0 {name=MNVP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2500 0 0 {name=l256 lab=VB}
C {devices/lab_pin.sym} 280 2530 0 0 {name=l257 lab=ENB}
C {devices/lab_pin.sym} 320 2560 0 0 {name=l258 lab=VSS}
C {devices/lab_pin.sym} 320 2530 0 0 {name=l259 lab=VSS}
T {L 0.13u: sleep clamp, VR starts every wake at VSS} 640 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2530 0 0 {name=MNRP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2500 0 0 {name=l260 lab=VR}
C {devices/lab_pin.sym} 580 2530 0 0 {name=l261 lab=ENB}
C {devices/lab_pin.sym} 620 2560 0 0 {name=l262 lab=VSS}
C {devices/lab_pin.sym} 620 2530 0 0 {name=l263 lab=VSS}
T {L 0.13u: sleep clamp, ND starts every wake at VSS} 940 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2530 0 0 {name=MNDP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2500 0 0 {name=l264 lab=ND}
C {devices/lab_pin.sym} 880 2530 0 0 {name=l265 lab=ENB}
C {devices/lab_pin.sym} 920 2560 0 0 {name=l266 lab=VSS}
C {devices/lab_pin.sym} 920 2530 0 0 {name=l267 lab=VSS}
