.subckt dac_r2r VDD VSS ENB VREF B0 B1 B2 B3 B4 B5 B6 B7 VOUT

* ENABLE INVERTER
* minimum size, short L: low leakage in sleep
XMPE EN ENB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMNE EN ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* SWITCHES
Xs0 VDD VSS EN B0 VREF SW0 dac_switch
Xs1 VDD VSS EN B1 VREF SW1 dac_switch
Xs2 VDD VSS EN B2 VREF SW2 dac_switch
Xs3 VDD VSS EN B3 VREF SW3 dac_switch
Xs4 VDD VSS EN B4 VREF SW4 dac_switch
Xs5 VDD VSS EN B5 VREF SW5 dac_switch
Xs6 VDD VSS EN B6 VREF SW6 dac_switch
Xs7 VDD VSS EN B7 VREF SW7 dac_switch
* The termination is a ninth switch with its bit tied low, so that its pull-down, always on,
* matches the legs' own.
Xst VDD VSS EN VSS VREF SWT dac_switch

* LEGS
* every unit w 2u l 310u: 40k, 0.06% sigma
XRL0A SW0 MID0 VSS rppd w=2u l=310u m=1 b=0
XRL0B MID0 N0 VSS rppd w=2u l=310u m=1 b=0
XRL1A SW1 MID1 VSS rppd w=2u l=310u m=1 b=0
XRL1B MID1 N1 VSS rppd w=2u l=310u m=1 b=0
XRL2A SW2 MID2 VSS rppd w=2u l=310u m=1 b=0
XRL2B MID2 N2 VSS rppd w=2u l=310u m=1 b=0
XRL3A SW3 MID3 VSS rppd w=2u l=310u m=1 b=0
XRL3B MID3 N3 VSS rppd w=2u l=310u m=1 b=0
XRL4A SW4 MID4 VSS rppd w=2u l=310u m=1 b=0
XRL4B MID4 N4 VSS rppd w=2u l=310u m=1 b=0
XRL5A SW5 MID5 VSS rppd w=2u l=310u m=1 b=0
XRL5B MID5 N5 VSS rppd w=2u l=310u m=1 b=0
XRL6A SW6 MID6 VSS rppd w=2u l=310u m=1 b=0
XRL6B MID6 N6 VSS rppd w=2u l=310u m=1 b=0
XRL7A SW7 MID7 VSS rppd w=2u l=310u m=1 b=0
XRL7B MID7 VOUT VSS rppd w=2u l=310u m=1 b=0

* SERIES
* l 310.7u: a unit plus half a switch's on resistance
XRS1 N0 N1 VSS rppd w=2u l=310.7u m=1 b=0
XRS2 N1 N2 VSS rppd w=2u l=310.7u m=1 b=0
XRS3 N2 N3 VSS rppd w=2u l=310.7u m=1 b=0
XRS4 N3 N4 VSS rppd w=2u l=310.7u m=1 b=0
XRS5 N4 N5 VSS rppd w=2u l=310.7u m=1 b=0
XRS6 N5 N6 VSS rppd w=2u l=310.7u m=1 b=0
XRS7 N6 VOUT VSS rppd w=2u l=310.7u m=1 b=0

* TERMINATION
XRT0 N0 MIDT VSS rppd w=2u l=310u m=1 b=0
XRT1 MIDT SWT VSS rppd w=2u l=310u m=1 b=0

.ends
