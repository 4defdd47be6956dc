* strobe-ref threshold channel: bandgap, buffer and threshold DAC

.include spice/bandgap.spice

.subckt strobe_ref VDD VSS EN PRE RANGE B0 B1 B2 B3 B4 B5 B6 B7 VTH VBG VREF

* ENABLE INVERTER
* minimum-size inverter, short channel for low leakage
XMenp ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMenn ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* BLOCKS
Xbandgap VDD VSS EN PRE VBG IBN bandgap
Xbuffer VDD VSS ENB RANGE VBG VREF IBN BFB BFB refbuf
Xdac VDD VSS ENB VREF B0 B1 B2 B3 B4 B5 B6 B7 VTH dac_r2r

* WIRE ESTIMATES
* routes between blocks, about 0.2 fF/um of Metal2 over 50 to 150 um
Cw_vbg VBG VSS 15f
Cw_ibn IBN VSS 30f
Cw_vref VREF VSS 30f
Cw_vth VTH VSS 20f
Cw_enb ENB VSS 20f

* OPERATING POINT
* refbuf's nets in the awake state at the slow corner, for a plain op with EN high. BFB sits at
* 0.4 V in either range, and VREF, which does not, has no nodeset.
.nodeset v(BFB)=0.4016 v(xbuffer.OUT1)=0.4533 v(xbuffer.PBIAS)=0.5305 v(xbuffer.TAIL)=0.8861
+ v(xbuffer.MIR)=0.3597 v(xbuffer.NCAS)=0.4135
.ends strobe_ref
