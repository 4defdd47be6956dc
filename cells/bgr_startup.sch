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
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {L 30u: weak pull-up, below 0.5 uA after release} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPW l=30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=ENB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=SN}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {L 2u: PRE pull-up, weaker than MND} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNP l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=PRE}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=SN}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {W 0.3u L 1u: trips near VA 0.3 V} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MND l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=SN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=VA}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
T {L 0.13u: sleep clamp} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=SN}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=ENB}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
T {L 1u: start-up sink, about 55 uA} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNK l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l25 lab=GATE}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=SN}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l27 lab=KS}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l28 lab=VSS}
T {L 0.13u: sleep switch, low leakage} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNKS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l29 lab=KS}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=EN}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l32 lab=VSS}
T {wire est} 40 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 250 0 0 {name=C1 value=3f}
C {devices/lab_pin.sym} 0 220 0 0 {name=l33 lab=SN}
C {devices/lab_pin.sym} 0 280 0 0 {name=l34 lab=VSS}
T {wire est} 340 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 250 0 0 {name=C2 value=3f}
C {devices/lab_pin.sym} 300 220 0 0 {name=l35 lab=KS}
C {devices/lab_pin.sym} 300 280 0 0 {name=l36 lab=VSS}
T {wire est} 640 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 250 0 0 {name=C3 value=3f}
C {devices/lab_pin.sym} 600 220 0 0 {name=l37 lab=ENB}
C {devices/lab_pin.sym} 600 280 0 0 {name=l38 lab=VSS}
