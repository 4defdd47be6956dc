.subckt bandgap VDD VSS EN PRE VBG IBN

* ENABLE
XMPE ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNE ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* BLOCKS
xcore VDD VSS ENB GATE VA VB VBG IBN bgr_core
xamp VDD VSS ENB VB VA GATE bgr_opamp
xstart VDD VSS EN PRE GATE VA bgr_startup

* OPERATING POINT
* The awake state at the typical corner, for a plain op with EN high. ngspice scopes nodesets in a
* subcircuit to each instance. The start-up's detector needs its released state as well, or the op
* falls back to a transient (doc/failures/bench-plain-op.md).
.nodeset v(GATE)=0.5998 v(VA)=0.6374 v(VB)=0.6370 v(VBG)=0.3999 v(IBN)=0.4257
+ v(xamp.N1)=0.7931
+ v(xstart.VR)=0.5464 v(xstart.FB)=0.9822 v(xstart.FC)=0.8337 v(xstart.NT)=0.2817
+ v(xstart.TU)=0.8809 v(xstart.CS)=0.3799 v(xstart.DM)=0.8027 v(xstart.RS)=0.7750

.ends
