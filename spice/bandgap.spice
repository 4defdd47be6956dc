.subckt bandgap VDD VSS EN PRE VBG IBN

* ENABLE
XMPE ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNE ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* BLOCKS
xcore VDD VSS ENB GATE VA VB VBG IBN bgr_core
xamp VDD VSS ENB VB VA GATE bgr_opamp
xstart VDD VSS EN PRE GATE VA bgr_startup

* WIRE LOADS
CGATE GATE VSS 10f
CVA VA VSS 8f
CVB VB VSS 8f
CENB ENB VSS 5f
CEN EN VSS 3f
CPRE PRE VSS 3f
CVBG VBG VSS 5f
CIBN IBN VSS 8f

.ends
