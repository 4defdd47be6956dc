v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -1300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -700 -1260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -700 -1220 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -700 -1180 0 0 {name=p4 lab=B}
C {devices/iopin.sym} -700 -1140 0 0 {name=p5 lab=VREF}
C {devices/iopin.sym} -700 -1100 0 0 {name=p6 lab=SW}
T {DRIVER} -700 -1400 0 0 0.3 0.3 {}
T {Break-before-make by cross-coupled gates, not by a delay. PD, the pull-down's gate, is} -700 -1000 0 0 0.2 0.2 {}
T {NOT(ON or (B and EN)), so it rises only once ON has fallen, and ON falls only after ONB} -700 -970 0 0 0.2 0.2 {}
T {has risen. ONB is NAND(B, EN, PDB), so the gate turns on only once PD has fallen. The} -700 -940 0 0 0.2 0.2 {}
T {order is set by logic, so it holds at every corner and when EN falls with a bit set.} -700 -910 0 0 0.2 0.2 {}
T {With B low PD stays high, awake or asleep, which makes this cell the ladder's termination.} -700 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1250 0 0 {name=MPGO l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1280 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} -20 -1250 0 0 {name=l102 lab=ON}
C {devices/lab_pin.sym} 20 -1220 0 0 {name=l103 lab=PY}
C {devices/lab_pin.sym} 20 -1250 0 0 {name=l104 lab=VDD}
T {minimum: PD rises only once ON is low} 50 -1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1150 0 0 {name=MPGB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1180 0 0 {name=l105 lab=PY}
C {devices/lab_pin.sym} -20 -1150 0 0 {name=l106 lab=B}
C {devices/lab_pin.sym} 20 -1120 0 0 {name=l107 lab=PD}
C {devices/lab_pin.sym} 20 -1150 0 0 {name=l108 lab=VDD}
T {minimum: static bit, low leakage} 50 -1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1150 0 0 {name=MPGE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -1180 0 0 {name=l109 lab=PY}
C {devices/lab_pin.sym} 280 -1150 0 0 {name=l110 lab=EN}
C {devices/lab_pin.sym} 320 -1120 0 0 {name=l111 lab=PD}
C {devices/lab_pin.sym} 320 -1150 0 0 {name=l112 lab=VDD}
T {minimum: low leakage} 350 -1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -1250 0 0 {name=MPGI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -1280 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 580 -1250 0 0 {name=l114 lab=PD}
C {devices/lab_pin.sym} 620 -1220 0 0 {name=l115 lab=PDB}
C {devices/lab_pin.sym} 620 -1250 0 0 {name=l116 lab=VDD}
T {minimum: drives one gate} 650 -1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1030 0 0 {name=MNGO l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1060 0 0 {name=l117 lab=PD}
C {devices/lab_pin.sym} -20 -1030 0 0 {name=l118 lab=ON}
C {devices/lab_pin.sym} 20 -1000 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 20 -1030 0 0 {name=l120 lab=VSS}
T {minimum: holds PD low while ON is high} 50 -1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1030 0 0 {name=MNGB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -1060 0 0 {name=l121 lab=PD}
C {devices/lab_pin.sym} 280 -1030 0 0 {name=l122 lab=B}
C {devices/lab_pin.sym} 320 -1000 0 0 {name=l123 lab=PX}
C {devices/lab_pin.sym} 320 -1030 0 0 {name=l124 lab=VSS}
T {minimum: static bit, low leakage} 350 -1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -930 0 0 {name=MNGE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -960 0 0 {name=l125 lab=PX}
C {devices/lab_pin.sym} 280 -930 0 0 {name=l126 lab=EN}
C {devices/lab_pin.sym} 320 -900 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 320 -930 0 0 {name=l128 lab=VSS}
T {minimum: low leakage} 350 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1030 0 0 {name=MNGI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -1060 0 0 {name=l129 lab=PDB}
C {devices/lab_pin.sym} 580 -1030 0 0 {name=l130 lab=PD}
C {devices/lab_pin.sym} 620 -1000 0 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 620 -1030 0 0 {name=l132 lab=VSS}
T {minimum: drives one gate} 650 -1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -780 0 0 {name=MPA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -810 0 0 {name=l133 lab=VDD}
C {devices/lab_pin.sym} -20 -780 0 0 {name=l134 lab=B}
C {devices/lab_pin.sym} 20 -750 0 0 {name=l135 lab=ONB}
C {devices/lab_pin.sym} 20 -780 0 0 {name=l136 lab=VDD}
T {minimum: static bit, low leakage} 50 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -780 0 0 {name=MPB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -810 0 0 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 280 -780 0 0 {name=l138 lab=EN}
C {devices/lab_pin.sym} 320 -750 0 0 {name=l139 lab=ONB}
C {devices/lab_pin.sym} 320 -780 0 0 {name=l140 lab=VDD}
T {minimum: low leakage} 350 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -780 0 0 {name=MPD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -810 0 0 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 580 -780 0 0 {name=l142 lab=PDB}
C {devices/lab_pin.sym} 620 -750 0 0 {name=l143 lab=ONB}
C {devices/lab_pin.sym} 620 -780 0 0 {name=l144 lab=VDD}
T {minimum: low leakage} 650 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -660 0 0 {name=MNA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -690 0 0 {name=l145 lab=ONB}
C {devices/lab_pin.sym} -20 -660 0 0 {name=l146 lab=B}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l147 lab=ND}
C {devices/lab_pin.sym} 20 -660 0 0 {name=l148 lab=VSS}
T {minimum: static bit, low leakage} 50 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -560 0 0 {name=MNB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -590 0 0 {name=l149 lab=ND}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l150 lab=EN}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l151 lab=NE}
C {devices/lab_pin.sym} 20 -560 0 0 {name=l152 lab=VSS}
T {minimum: low leakage} 50 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -460 0 0 {name=MND l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -490 0 0 {name=l153 lab=NE}
C {devices/lab_pin.sym} -20 -460 0 0 {name=l154 lab=PDB}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 20 -460 0 0 {name=l156 lab=VSS}
T {minimum: ONB falls only once PD is low} 50 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -660 0 0 {name=MPI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -690 0 0 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 580 -660 0 0 {name=l158 lab=ONB}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l159 lab=ON}
C {devices/lab_pin.sym} 620 -660 0 0 {name=l160 lab=VDD}
T {minimum: gate load is static} 650 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -540 0 0 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l161 lab=ON}
C {devices/lab_pin.sym} 580 -540 0 0 {name=l162 lab=ONB}
C {devices/lab_pin.sym} 620 -510 0 0 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 620 -540 0 0 {name=l164 lab=VSS}
T {minimum: gate load is static} 650 -560 0 0 0.2 0.2 {}
T {SWITCH} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MSN l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l165 lab=VREF}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l166 lab=ON}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l167 lab=SW}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l168 lab=VSS}
T {L 0.5u: low VT, conducts at 0.4 V, 8u fingers} 50 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MSP l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l169 lab=VREF}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l170 lab=ONB}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l171 lab=SW}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l172 lab=VDD}
T {L 0.13u: 3x lower Ron per W at 0.8 V, 6u fingers} 350 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MSG l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l173 lab=SW}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l174 lab=PD}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l176 lab=VSS}
T {W 3.2u: Ron 200, near the gate's in both ranges} 50 -70 0 0 0.2 0.2 {}
