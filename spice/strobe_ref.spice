* strobe-ref threshold channel: bandgap, buffer and threshold DAC

.include spice/bandgap.spice
.include spice/dac_r2r.spice

.subckt strobe_ref VDD VSS EN PRE RANGE B0 B1 B2 B3 B4 B5 B6 B7 VTH VBG VREF

* ENABLE INVERTER
* minimum-size inverter, short channel for low leakage
XMenp ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMenn ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* BLOCKS
Xbandgap VDD VSS EN PRE VBG IBN bandgap
Xbuffer VDD VSS ENB RANGE VBG VREF IBN BFB BFB refbuf
Xdac VDD VSS_DAC ENB VREF_DAC B0 B1 B2 B3 B4 B5 B6 B7 VTH dac_r2r

* WIRE ESTIMATES
* routes between blocks, about 0.2 fF/um of Metal2 over 50 to 150 um
Cw_vbg VBG VSS 15f
Cw_ibn IBN VSS 30f
Cw_vth VTH VSS 20f
Cw_enb ENB VSS 20f

* The ladder (143 by 370 um) sits beside refbuf with its pins on the edge that faces it. VREF
* runs about 150 um on 2 um of Metal5 to the ladder's VREF strap, and the ladder's VSS returns
* on a 200 um Metal5 route of its own, 3 um wide, to the channel's VSS pin, so no divider current
* shares it. 88 mOhm per square, 0.2 fF/um.
Rw_vref VREF VREF_DAC 6.6
Cw_vref VREF_DAC VSS 30f
Rw_vss VSS_DAC VSS 5.9
Cw_vss VSS_DAC VSS 40f

* OPERATING POINT
* refbuf's nets in the awake state at the slow corner, for a plain op with EN high. BFB sits at
* 0.4 V in either range, and VREF, which does not, has no nodeset.
.nodeset v(BFB)=0.4016 v(xbuffer.OUT1)=0.4533 v(xbuffer.PBIAS)=0.5305 v(xbuffer.TAIL)=0.8861
+ v(xbuffer.MIR)=0.3597 v(xbuffer.NCAS)=0.4135
.ends strobe_ref
