.subckt bandgap VDD VSS EN PRE VBG IBN

* ENABLE
XMPE ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNE ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* BLOCKS
xcore VDD VSS ENB GATE VA VB VBG IBN bgr_core
xamp VDD VSS ENB VB VA GATE bgr_opamp
xstart VDD VSS EN PRE GATE VA bgr_startup

.ends
