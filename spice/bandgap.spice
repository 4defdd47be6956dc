.subckt bandgap VDD VSS EN PRE VBG IBN

* ENABLE
XMPE ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNE ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* BLOCKS
xcore VDD VSS ENB GATE VA VB VBG IBN bgr_core
xamp VDD VSS ENB VB VA GATE bgr_opamp
xstart VDD VSS EN PRE GATE VA bgr_startup

* OPERATING POINT
* The awake state at the slow corner, for a plain op with EN high. ngspice scopes nodesets in a
* subcircuit to each instance. The start-up's detector needs its released state as well (VR, NT
* and the comparator's nodes at their levels, X and DN high, SN low), or the op falls back to a
* transient (doc/failures/bench-plain-op.md). At fast the bandgap alone still falls back, and no
* other constant set tried converged at all three corners.
.nodeset v(GATE)=0.4358 v(VA)=0.7328 v(VB)=0.7325 v(VBG)=0.4009 v(IBN)=0.4706
+ v(xamp.N1)=0.6016 v(xstart.VR)=0.6630 v(xstart.NT)=0.3825 v(xstart.CS)=0.3784
+ v(xstart.X)=1.0 v(xstart.DN)=1.0 v(xstart.SN)=0 v(xstart.RS)=0.6719 v(xstart.DM)=0.6165

.ends
