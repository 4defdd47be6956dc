v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=PRE}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=GATE}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=VA}
T {L 0.13u: local enable inverter} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ENB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {L 0.13u: local enable inverter} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {L 30u: PREB rises over about 100 ns when PRE falls, so what it couples into GATE the loop absorbs} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPI l=30u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=PRE}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=PREB}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {L 0.13u: PRE inverter} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=PREB}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=PRE}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {W/L 1/17 of a core leg while armed: the detector releases once Q1 carries more than this, near 0.7 of its final current} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPR l=4u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=RS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=GATE}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=VR}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
T {VBE replica, nine units as Q1: VR keeps its margin to VA} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=QR[8:0] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=VR}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=VR}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
T {L 30u: replica floor with the core off} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPF1 l=30u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=ENB}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l27 lab=FA}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l28 lab=VDD}
T {as MPF1, in series} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPF2 l=30u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l29 lab=FA}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=ENB}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l31 lab=FB}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l32 lab=VDD}
T {as MPF1, in series} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MPF3 l=30u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l33 lab=FB}
C {devices/lab_pin.sym} -20 250 0 0 {name=l34 lab=ENB}
C {devices/lab_pin.sym} 20 280 0 0 {name=l35 lab=FC}
C {devices/lab_pin.sym} 20 250 0 0 {name=l36 lab=VDD}
T {as MPF1, in series} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=MPF4 l=30u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l37 lab=FC}
C {devices/lab_pin.sym} 280 250 0 0 {name=l38 lab=ENB}
C {devices/lab_pin.sym} 320 280 0 0 {name=l39 lab=VR}
C {devices/lab_pin.sym} 320 250 0 0 {name=l40 lab=VDD}
T {W/L 1/270 of a core leg: fast tail while GATE is low} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MPT l=8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 580 250 0 0 {name=l42 lab=GATE}
C {devices/lab_pin.sym} 620 280 0 0 {name=l43 lab=NT}
C {devices/lab_pin.sym} 620 250 0 0 {name=l44 lab=VDD}
T {L 30u: tail floor with the core off, about 80 nA} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 250 0 0 {name=MPT1 l=30u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 880 250 0 0 {name=l46 lab=ENB}
C {devices/lab_pin.sym} 920 280 0 0 {name=l47 lab=TT}
C {devices/lab_pin.sym} 920 250 0 0 {name=l48 lab=VDD}
T {as MPT1, in series} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=MPT2 l=30u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l49 lab=TT}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l50 lab=ENB}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l51 lab=TU}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l52 lab=VDD}
T {as MPT1, in series} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 250 0 0 {name=MPT3 l=30u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l53 lab=TU}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l54 lab=ENB}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l55 lab=NT}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l56 lab=VDD}
T {small gates on NT: it charges from 40 nA at EN} 1840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 250 0 0 {name=MNTD l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l57 lab=NT}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l58 lab=NT}
C {devices/lab_pin.sym} 1820 280 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l60 lab=VSS}
T {comparator tail, as MNTD} 2140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 250 0 0 {name=MNT l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 220 0 0 {name=l61 lab=CS}
C {devices/lab_pin.sym} 2080 250 0 0 {name=l62 lab=NT}
C {devices/lab_pin.sym} 2120 280 0 0 {name=l63 lab=TS}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l64 lab=VSS}
T {L 0.13u: sleep switch, tail leaks at 85 C} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MNTS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l65 lab=TS}
C {devices/lab_pin.sym} -20 500 0 0 {name=l66 lab=EN}
C {devices/lab_pin.sym} 20 530 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 20 500 0 0 {name=l68 lab=VSS}
T {three times MNT while armed, so X switches within 0.1 us} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MNTB l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l69 lab=CS}
C {devices/lab_pin.sym} 280 500 0 0 {name=l70 lab=NT}
C {devices/lab_pin.sym} 320 530 0 0 {name=l71 lab=BS}
C {devices/lab_pin.sym} 320 500 0 0 {name=l72 lab=VSS}
T {L 0.13u: boost off once detected} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MNTBS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l73 lab=BS}
C {devices/lab_pin.sym} 580 500 0 0 {name=l74 lab=Y}
C {devices/lab_pin.sym} 620 530 0 0 {name=l75 lab=TS}
C {devices/lab_pin.sym} 620 500 0 0 {name=l76 lab=VSS}
T {W 2u L 1u: offset far below the VA - VR margin} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MNA l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 0 {name=l77 lab=DM}
C {devices/lab_pin.sym} 880 500 0 0 {name=l78 lab=VA}
C {devices/lab_pin.sym} 920 530 0 0 {name=l79 lab=CS}
C {devices/lab_pin.sym} 920 500 0 0 {name=l80 lab=VSS}
T {comparator input, replica, as MNA} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MNB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l81 lab=X}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l82 lab=VR}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l83 lab=CS}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l84 lab=VSS}
T {L 0.13u: sleep switch of the load} 1540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=MPLS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l86 lab=ENB}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l87 lab=VL}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l88 lab=VDD}
T {L 1u: mirror load} 1840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MPLD l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l89 lab=VL}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l90 lab=DM}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l91 lab=DM}
C {devices/lab_pin.sym} 1820 500 0 0 {name=l92 lab=VDD}
T {mirror load, as MPLD} 2140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 500 0 0 {name=MPLX l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 470 0 0 {name=l93 lab=VL}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l94 lab=DM}
C {devices/lab_pin.sym} 2120 530 0 0 {name=l95 lab=X}
C {devices/lab_pin.sym} 2120 500 0 0 {name=l96 lab=VDD}
T {L 0.13u: sleep clamp, not detected} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MNXC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l97 lab=X}
C {devices/lab_pin.sym} -20 750 0 0 {name=l98 lab=ENB}
C {devices/lab_pin.sym} 20 780 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 20 750 0 0 {name=l100 lab=VSS}
T {W/L 1/13: off once X is 0.4 V below VDD, X low is only the tail node} 340 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 750 0 0 {name=MPY l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 720 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 280 750 0 0 {name=l102 lab=X}
C {devices/lab_pin.sym} 320 780 0 0 {name=l103 lab=Y}
C {devices/lab_pin.sym} 320 750 0 0 {name=l104 lab=VDD}
T {twice MNTD: Y falls within 50 ns, draws only while armed} 640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=MNY l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 720 0 0 {name=l105 lab=Y}
C {devices/lab_pin.sym} 580 750 0 0 {name=l106 lab=NT}
C {devices/lab_pin.sym} 620 780 0 0 {name=l107 lab=TS}
C {devices/lab_pin.sym} 620 750 0 0 {name=l108 lab=VSS}
T {L 0.13u: detector output inverter} 940 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 750 0 0 {name=MPYI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 720 0 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 880 750 0 0 {name=l110 lab=Y}
C {devices/lab_pin.sym} 920 780 0 0 {name=l111 lab=DN}
C {devices/lab_pin.sym} 920 750 0 0 {name=l112 lab=VDD}
T {L 0.13u: detector output inverter} 1240 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=MNYI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l113 lab=DN}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l114 lab=Y}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l116 lab=VSS}
T {L 0.13u: detector cuts the arm at SN} 1540 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 750 0 0 {name=MPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 720 0 0 {name=l117 lab=SP}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l118 lab=DN}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l119 lab=SN}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l120 lab=VDD}
T {L 0.13u: no arm in sleep} 1840 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 750 0 0 {name=MPEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 720 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 1780 750 0 0 {name=l122 lab=ENB}
C {devices/lab_pin.sym} 1820 780 0 0 {name=l123 lab=SA}
C {devices/lab_pin.sym} 1820 750 0 0 {name=l124 lab=VDD}
T {L 0.13u: PRE arms within a nanosecond} 2140 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 750 0 0 {name=MPP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 720 0 0 {name=l125 lab=SA}
C {devices/lab_pin.sym} 2080 750 0 0 {name=l126 lab=PREB}
C {devices/lab_pin.sym} 2120 780 0 0 {name=l127 lab=SP}
C {devices/lab_pin.sym} 2120 750 0 0 {name=l128 lab=VDD}
T {L 1u: arms the kick within 20 ns without PRE too, because the kick itself is weak} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPW l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l129 lab=SA}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l131 lab=SP}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l132 lab=VDD}
T {L 0.13u: detector ends the sink} 340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MND l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=l133 lab=SD}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l134 lab=DN}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l136 lab=VSS}
T {L 0.13u: with MND, ends the sink within 10 ns of detection, before GATE passes its final level} 640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MNDL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l137 lab=SN}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l138 lab=DN}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l139 lab=SD}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l140 lab=VSS}
T {L 0.13u: sleep clamp} 940 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MNC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 0 {name=l141 lab=SN}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l142 lab=ENB}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l144 lab=VSS}
T {W/L 0.3/7: sink 2 to 6 uA, so GATE slews at about 1 V/us, no faster than the op-amp can follow once VA wakes its tail} 1240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MNK l=7u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l145 lab=GATE}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l146 lab=SN}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l147 lab=KS}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l148 lab=VSS}
T {L 0.13u: sleep switch, low leakage} 1540 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MNKS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l149 lab=KS}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l150 lab=EN}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l152 lab=VSS}
T {L 0.13u: replica current off once detected, so VR falls to the floor and only a collapse re-arms} 1840 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1250 0 0 {name=MPRS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1220 0 0 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 1780 1250 0 0 {name=l154 lab=DN}
C {devices/lab_pin.sym} 1820 1280 0 0 {name=l155 lab=RS}
C {devices/lab_pin.sym} 1820 1250 0 0 {name=l156 lab=VDD}
T {L 0.13u: sleep clamp, every wake starts with VR at VSS} 2140 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1250 0 0 {name=MNRC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1220 0 0 {name=l157 lab=VR}
C {devices/lab_pin.sym} 2080 1250 0 0 {name=l158 lab=ENB}
C {devices/lab_pin.sym} 2120 1280 0 0 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 2120 1250 0 0 {name=l160 lab=VSS}
T {L 0.13u: sleep clamp, every wake starts with NT at VSS} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MNTC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l161 lab=NT}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l162 lab=ENB}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l164 lab=VSS}
T {L 0.13u: sleep clamp of the replica floor string, so every wake starts alike} 40 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1780 0 0 {name=MNCFA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l165 lab=FA}
C {devices/lab_pin.sym} -20 1780 0 0 {name=l166 lab=ENB}
C {devices/lab_pin.sym} 20 1810 0 0 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 20 1780 0 0 {name=l168 lab=VSS}
T {L 0.13u: sleep clamp of the replica floor string, so every wake starts alike} 340 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1780 0 0 {name=MNCFB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1750 0 0 {name=l169 lab=FB}
C {devices/lab_pin.sym} 280 1780 0 0 {name=l170 lab=ENB}
C {devices/lab_pin.sym} 320 1810 0 0 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 320 1780 0 0 {name=l172 lab=VSS}
T {L 0.13u: sleep clamp of the replica floor string, so every wake starts alike} 640 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1780 0 0 {name=MNCFC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1750 0 0 {name=l173 lab=FC}
C {devices/lab_pin.sym} 580 1780 0 0 {name=l174 lab=ENB}
C {devices/lab_pin.sym} 620 1810 0 0 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 620 1780 0 0 {name=l176 lab=VSS}
T {L 0.13u: sleep clamp of the tail floor string} 940 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1780 0 0 {name=MNCTT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1750 0 0 {name=l177 lab=TT}
C {devices/lab_pin.sym} 880 1780 0 0 {name=l178 lab=ENB}
C {devices/lab_pin.sym} 920 1810 0 0 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 920 1780 0 0 {name=l180 lab=VSS}
T {L 0.13u: sleep clamp of the tail floor string} 1240 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1780 0 0 {name=MNCTU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1750 0 0 {name=l181 lab=TU}
C {devices/lab_pin.sym} 1180 1780 0 0 {name=l182 lab=ENB}
C {devices/lab_pin.sym} 1220 1810 0 0 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 1220 1780 0 0 {name=l184 lab=VSS}
