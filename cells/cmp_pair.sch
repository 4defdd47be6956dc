v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -900 0 0 {name=p1 lab=VDDC}
C {devices/iopin.sym} -900 -860 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -900 -820 0 0 {name=p3 lab=VINP}
C {devices/ipin.sym} -900 -780 0 0 {name=p4 lab=VINN}
C {devices/opin.sym} -900 -740 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -900 -700 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} -900 -660 0 0 {name=p7 lab=IBIAS}
T {BIAS MIRRORS} -600 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -100 0 0 {name=MB0 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 -130 0 0 {name=l8 lab=IBIAS}
C {devices/lab_pin.sym} -620 -100 0 0 {name=l9 lab=IBIAS}
C {devices/lab_pin.sym} -580 -70 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -580 -100 0 0 {name=l11 lab=VSS}
T {L 1u: VGS 0.35 V, tails track} -550 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -400 0 0 {name=MB1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 -430 0 0 {name=l12 lab=PB}
C {devices/lab_pin.sym} -620 -400 0 0 {name=l13 lab=IBIAS}
C {devices/lab_pin.sym} -580 -370 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} -580 -400 0 0 {name=l15 lab=VSS}
T {copy of MB0} -550 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -650 0 0 {name=MB2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 -680 0 0 {name=l16 lab=VDDC}
C {devices/lab_pin.sym} -620 -650 0 0 {name=l17 lab=PB}
C {devices/lab_pin.sym} -580 -620 0 0 {name=l18 lab=PB}
C {devices/lab_pin.sym} -580 -650 0 0 {name=l19 lab=VDDC}
T {W 8u L 1u: VSG 0.53 V at 10 uA} -550 -670 0 0 0.2 0.2 {}
C {devices/capa.sym} -300 -500 0 0 {name=CPB m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -300 -530 0 0 {name=l20 lab=PB}
C {devices/lab_pin.sym} -300 -470 0 0 {name=l21 lab=VSS}
T {wire est} -280 -510 0 0 0.2 0.2 {}
T {PMOS PAIR} 0 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -650 0 0 {name=MTP l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -680 0 0 {name=l22 lab=VDDC}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l23 lab=PB}
C {devices/lab_pin.sym} 20 -620 0 0 {name=l24 lab=TP}
C {devices/lab_pin.sym} 20 -650 0 0 {name=l25 lab=VDDC}
T {tail copy of MB2} 50 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -600 0 0 {name=RSP w=1u l=7.47u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -630 0 0 {name=l26 lab=TP}
C {devices/lab_pin.sym} 300 -570 0 0 {name=l27 lab=SP}
T {2k sense: I = v(TP,SP)/2k} 330 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=MP1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l28 lab=SP}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l29 lab=VINP}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l30 lab=OUTN}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l31 lab=VDDC}
T {W 8u L 0.5u: preamp input, 25 fF} 50 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -450 0 0 {name=MP2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -480 0 0 {name=l32 lab=SP}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l33 lab=VINN}
C {devices/lab_pin.sym} 320 -420 0 0 {name=l34 lab=OUTP}
C {devices/lab_pin.sym} 320 -450 0 0 {name=l35 lab=VDDC}
T {twin of MP1} 350 -470 0 0 0.2 0.2 {}
T {NMOS PAIR} 0 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MN1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l36 lab=OUTN}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l37 lab=VINP}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l38 lab=SN}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l39 lab=VSS}
T {W 4u L 0.5u: preamp input, 12 fF} 50 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MN2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l40 lab=OUTP}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l41 lab=VINN}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l42 lab=SN}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l43 lab=VSS}
T {twin of MN1} 350 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -50 0 0 {name=RSN w=1u l=7.47u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -80 0 0 {name=l44 lab=SN}
C {devices/lab_pin.sym} 300 -20 0 0 {name=l45 lab=TN}
T {2k sense: I = v(SN,TN)/2k} 330 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MTN l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 0 {name=l46 lab=TN}
C {devices/lab_pin.sym} -20 50 0 0 {name=l47 lab=IBIAS}
C {devices/lab_pin.sym} 20 80 0 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 20 50 0 0 {name=l49 lab=VSS}
T {tail copy of MB0} 50 30 0 0 0.2 0.2 {}
T {LOADS} 700 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -600 0 0 {name=RUP w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -630 0 0 {name=l50 lab=VDDC}
C {devices/lab_pin.sym} 700 -570 0 0 {name=l51 lab=OUTP}
T {20k: outputs near VDDC/2} 730 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -600 0 0 {name=RUN w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -630 0 0 {name=l52 lab=VDDC}
C {devices/lab_pin.sym} 1000 -570 0 0 {name=l53 lab=OUTN}
C {sg13g2_pr/rppd.sym} 700 -300 0 0 {name=RDP w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -330 0 0 {name=l54 lab=OUTP}
C {devices/lab_pin.sym} 700 -270 0 0 {name=l55 lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 -300 0 0 {name=RDN w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -330 0 0 {name=l56 lab=OUTN}
C {devices/lab_pin.sym} 1000 -270 0 0 {name=l57 lab=VSS}
C {devices/capa.sym} 1300 200 0 0 {name=CW0 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l58 lab=SP}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l59 lab=VSS}
T {wire est} 1320 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 1450 200 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1450 170 0 0 {name=l60 lab=TP}
C {devices/lab_pin.sym} 1450 230 0 0 {name=l61 lab=VSS}
T {wire est} 1470 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 200 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l62 lab=SN}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l63 lab=VSS}
T {wire est} 1620 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 1750 200 0 0 {name=CW3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1750 170 0 0 {name=l64 lab=TN}
C {devices/lab_pin.sym} 1750 230 0 0 {name=l65 lab=VSS}
T {wire est} 1770 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 200 0 0 {name=CW4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1900 170 0 0 {name=l66 lab=OUTP}
C {devices/lab_pin.sym} 1900 230 0 0 {name=l67 lab=VSS}
T {wire est} 1920 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 2050 200 0 0 {name=CW5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2050 170 0 0 {name=l68 lab=OUTN}
C {devices/lab_pin.sym} 2050 230 0 0 {name=l69 lab=VSS}
T {wire est} 2070 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 200 0 0 {name=CW6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2200 170 0 0 {name=l70 lab=VINP}
C {devices/lab_pin.sym} 2200 230 0 0 {name=l71 lab=VSS}
T {wire est} 2220 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 2350 200 0 0 {name=CW7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2350 170 0 0 {name=l72 lab=VINN}
C {devices/lab_pin.sym} 2350 230 0 0 {name=l73 lab=VSS}
T {wire est} 2370 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 200 0 0 {name=CW8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 170 0 0 {name=l74 lab=IBIAS}
C {devices/lab_pin.sym} 2500 230 0 0 {name=l75 lab=VSS}
T {wire est} 2520 190 0 0 0.2 0.2 {}
