bandgap core loop gain, broken at GATE with the IBN path live

* SUPPLIES AND PINS
* The PWL ramp drives the wake-up transient, and the DC value every other analysis.
Vsup vdd 0 DC {vdd} PWL(0 0 100u {vdd})
Ren vdd en 1k
Venb enb0 0 0
Renb enb0 enb 1k
Vpre pre0 0 0
Rpre pre0 pre 1k

xcore vdd 0 enb gate va vb vbg ibn bgr_core
xamp vdd 0 enb vb va out bgr_opamp
xstart vdd 0 en pre gate va bgr_startup

* LOOP BREAK
* Zero-valued probe sources keep the operating point. The start-up stays on the core side.
Vinj out gate dc 0 ac 0
Iinj 0 gate dc 0 ac 0

* WIRE AND NEXT-STAGE LOADS
* The parts are simulated from their schematics, so the wiring capacitance of the drawn bandgap's
* extraction (to VSS plus coupling) is added here, with the buffer's input and bias on VBG and IBN.
Cgate gate 0 119f
Cout out 0 119f
Cva va 0 152f
Cvb vb 0 71f
Cve2 xcore.ve2 0 446f
Cvbg vbg 0 102f
Cibn ibn 0 94f

* AWAKE STATE
* Newton iteration and stepping alone land in the zero-current state at the slow corner. These
* nodesets hold the awake state, which the control section copies from the end of the supply
* ramp. Every net of the three parts but the resistor taps is held, because with the main nets
* only the matrix went singular (at the op-amp's LS) and the operating point failed at ff.
.param ns_gate=0 ns_out=0 ns_va=0 ns_vb=0 ns_vbg=0 ns_ibn=0 ns_vddc=0
.param ns_ve2=0 ns_vc=0 ns_vr=0 ns_d3=0 ns_d4=0 ns_core_nd=0 ns_amp_en=0
.param ns_amp_enl=0 ns_n1=0 ns_amp_nd=0 ns_nz=0 ns_tail=0 ns_amp_ts=0 ns_amp_cs=0
.param ns_amp_ls=0 ns_start_bs=0 ns_start_cs=0 ns_start_dm=0 ns_start_dn=0 ns_start_enb=0 ns_start_fa=0
.param ns_start_fb=0 ns_start_fc=0 ns_start_ks=0 ns_start_nt=0 ns_start_preb=0 ns_start_sa=0 ns_start_sd=0
.param ns_start_sn=0 ns_start_sp=0 ns_start_ts=0 ns_start_tt=0 ns_start_tu=0 ns_start_vl=0 ns_start_vr=0
.param ns_start_x=0 ns_start_y=0
.nodeset v(gate)={ns_gate} v(out)={ns_out} v(va)={ns_va} v(vb)={ns_vb}
.nodeset v(vbg)={ns_vbg} v(ibn)={ns_ibn} v(xcore.vddc)={ns_vddc} v(xcore.ve2)={ns_ve2}
.nodeset v(xcore.vc)={ns_vc} v(xcore.vr)={ns_vr} v(xcore.d3)={ns_d3} v(xcore.d4)={ns_d4}
.nodeset v(xcore.nd)={ns_core_nd} v(xamp.en)={ns_amp_en} v(xamp.enl)={ns_amp_enl} v(xamp.n1)={ns_n1}
.nodeset v(xamp.nd)={ns_amp_nd} v(xamp.nz)={ns_nz} v(xamp.tail)={ns_tail} v(xamp.ts)={ns_amp_ts}
.nodeset v(xamp.cs)={ns_amp_cs} v(xamp.ls)={ns_amp_ls} v(xstart.bs)={ns_start_bs} v(xstart.cs)={ns_start_cs}
.nodeset v(xstart.dm)={ns_start_dm} v(xstart.dn)={ns_start_dn} v(xstart.enb)={ns_start_enb} v(xstart.fa)={ns_start_fa}
.nodeset v(xstart.fb)={ns_start_fb} v(xstart.fc)={ns_start_fc} v(xstart.ks)={ns_start_ks} v(xstart.nt)={ns_start_nt}
.nodeset v(xstart.preb)={ns_start_preb} v(xstart.sa)={ns_start_sa} v(xstart.sd)={ns_start_sd} v(xstart.sn)={ns_start_sn}
.nodeset v(xstart.sp)={ns_start_sp} v(xstart.ts)={ns_start_ts} v(xstart.tt)={ns_start_tt} v(xstart.tu)={ns_start_tu}
.nodeset v(xstart.vl)={ns_start_vl} v(xstart.vr)={ns_start_vr} v(xstart.x)={ns_start_x} v(xstart.y)={ns_start_y}

* SELF-HEATING NODES
* The npn models' thermal nodes start free in the first iteration. At sf, 1.32 V, 85 C their
* rise overflowed and every stepping failed, so each one is held near ambient to begin with.
.nodeset v(xcore.xq1[0].t)=0 v(xcore.xq1[1].t)=0 v(xcore.xq1[2].t)=0 v(xcore.xq1[3].t)=0
+ v(xcore.xq1[4].t)=0 v(xcore.xq1[5].t)=0 v(xcore.xq1[6].t)=0 v(xcore.xq1[7].t)=0
+ v(xcore.xq1[8].t)=0 v(xcore.xq2[0].t)=0 v(xcore.xq2[1].t)=0 v(xcore.xq2[2].t)=0
+ v(xcore.xq2[3].t)=0 v(xcore.xq2[4].t)=0 v(xcore.xq2[5].t)=0 v(xcore.xq2[6].t)=0
+ v(xcore.xq2[7].t)=0 v(xcore.xq2[8].t)=0 v(xcore.xq2[9].t)=0 v(xcore.xq2[10].t)=0
+ v(xcore.xq2[11].t)=0 v(xcore.xq2[12].t)=0 v(xcore.xq2[13].t)=0 v(xcore.xq2[14].t)=0
+ v(xcore.xq2[15].t)=0 v(xcore.xq2[16].t)=0 v(xcore.xq2[17].t)=0 v(xcore.xq2[18].t)=0
+ v(xcore.xq2[19].t)=0 v(xcore.xq2[20].t)=0 v(xcore.xq2[21].t)=0 v(xcore.xq2[22].t)=0
+ v(xcore.xq2[23].t)=0 v(xcore.xq2[24].t)=0 v(xcore.xq2[25].t)=0 v(xcore.xq2[26].t)=0
+ v(xcore.xq2[27].t)=0 v(xcore.xq2[28].t)=0 v(xcore.xq2[29].t)=0 v(xcore.xq2[30].t)=0
+ v(xcore.xq2[31].t)=0 v(xcore.xq2[32].t)=0 v(xcore.xq2[33].t)=0 v(xcore.xq2[34].t)=0
+ v(xcore.xq2[35].t)=0 v(xcore.xq2[36].t)=0 v(xcore.xq2[37].t)=0 v(xcore.xq2[38].t)=0
+ v(xcore.xq2[39].t)=0 v(xcore.xq2[40].t)=0 v(xcore.xq2[41].t)=0 v(xcore.xq2[42].t)=0
+ v(xcore.xq2[43].t)=0 v(xcore.xq2[44].t)=0 v(xcore.xq2[45].t)=0 v(xcore.xq2[46].t)=0
+ v(xcore.xq2[47].t)=0 v(xcore.xq2[48].t)=0 v(xcore.xq2[49].t)=0 v(xcore.xq2[50].t)=0
+ v(xcore.xq2[51].t)=0 v(xcore.xq2[52].t)=0 v(xcore.xq2[53].t)=0 v(xcore.xq2[54].t)=0
+ v(xcore.xq2[55].t)=0 v(xcore.xq2[56].t)=0 v(xcore.xq2[57].t)=0 v(xcore.xq2[58].t)=0
+ v(xcore.xq2[59].t)=0 v(xcore.xq2[60].t)=0 v(xcore.xq2[61].t)=0 v(xcore.xq2[62].t)=0
+ v(xcore.xq2[63].t)=0 v(xcore.xq2[64].t)=0 v(xcore.xq2[65].t)=0 v(xcore.xq2[66].t)=0
+ v(xcore.xq2[67].t)=0 v(xcore.xq2[68].t)=0 v(xcore.xq2[69].t)=0 v(xcore.xq2[70].t)=0
+ v(xcore.xq2[71].t)=0 v(xcore.xq5[0].t)=0 v(xcore.xq5[1].t)=0 v(xcore.xq5[2].t)=0
+ v(xcore.xq5[3].t)=0 v(xcore.xq5[4].t)=0 v(xcore.xq5[5].t)=0 v(xcore.xq5[6].t)=0
+ v(xcore.xq5[7].t)=0 v(xcore.xq5[8].t)=0 v(xstart.xqr[0].t)=0 v(xstart.xqr[1].t)=0
+ v(xstart.xqr[2].t)=0 v(xstart.xqr[3].t)=0 v(xstart.xqr[4].t)=0 v(xstart.xqr[5].t)=0
+ v(xstart.xqr[6].t)=0 v(xstart.xqr[7].t)=0 v(xstart.xqr[8].t)=0

.control
set ramp_step = 10n

* RAMP
* uic, so that the transient needs no operating point
tran $ramp_step 120u 0 $ramp_step uic
let last = length(time) - 1
let ramp_end = v(vbg)[last]
set ramp_vbg = $&ramp_end
echo "ramp_vbg_v = $ramp_vbg"

* NODESETS FROM THE RAMP
let final = v(gate)[last]
alterparam ns_gate=$&final
let final = v(out)[last]
alterparam ns_out=$&final
let final = v(va)[last]
alterparam ns_va=$&final
let final = v(vb)[last]
alterparam ns_vb=$&final
let final = v(vbg)[last]
alterparam ns_vbg=$&final
let final = v(ibn)[last]
alterparam ns_ibn=$&final
let final = v(xcore.vddc)[last]
alterparam ns_vddc=$&final
let final = v(xcore.ve2)[last]
alterparam ns_ve2=$&final
let final = v(xcore.vc)[last]
alterparam ns_vc=$&final
let final = v(xcore.vr)[last]
alterparam ns_vr=$&final
let final = v(xcore.d3)[last]
alterparam ns_d3=$&final
let final = v(xcore.d4)[last]
alterparam ns_d4=$&final
let final = v(xcore.nd)[last]
alterparam ns_core_nd=$&final
let final = v(xamp.en)[last]
alterparam ns_amp_en=$&final
let final = v(xamp.enl)[last]
alterparam ns_amp_enl=$&final
let final = v(xamp.n1)[last]
alterparam ns_n1=$&final
let final = v(xamp.nd)[last]
alterparam ns_amp_nd=$&final
let final = v(xamp.nz)[last]
alterparam ns_nz=$&final
let final = v(xamp.tail)[last]
alterparam ns_tail=$&final
let final = v(xamp.ts)[last]
alterparam ns_amp_ts=$&final
let final = v(xamp.cs)[last]
alterparam ns_amp_cs=$&final
let final = v(xamp.ls)[last]
alterparam ns_amp_ls=$&final
let final = v(xstart.bs)[last]
alterparam ns_start_bs=$&final
let final = v(xstart.cs)[last]
alterparam ns_start_cs=$&final
let final = v(xstart.dm)[last]
alterparam ns_start_dm=$&final
let final = v(xstart.dn)[last]
alterparam ns_start_dn=$&final
let final = v(xstart.enb)[last]
alterparam ns_start_enb=$&final
let final = v(xstart.fa)[last]
alterparam ns_start_fa=$&final
let final = v(xstart.fb)[last]
alterparam ns_start_fb=$&final
let final = v(xstart.fc)[last]
alterparam ns_start_fc=$&final
let final = v(xstart.ks)[last]
alterparam ns_start_ks=$&final
let final = v(xstart.nt)[last]
alterparam ns_start_nt=$&final
let final = v(xstart.preb)[last]
alterparam ns_start_preb=$&final
let final = v(xstart.sa)[last]
alterparam ns_start_sa=$&final
let final = v(xstart.sd)[last]
alterparam ns_start_sd=$&final
let final = v(xstart.sn)[last]
alterparam ns_start_sn=$&final
let final = v(xstart.sp)[last]
alterparam ns_start_sp=$&final
let final = v(xstart.ts)[last]
alterparam ns_start_ts=$&final
let final = v(xstart.tt)[last]
alterparam ns_start_tt=$&final
let final = v(xstart.tu)[last]
alterparam ns_start_tu=$&final
let final = v(xstart.vl)[last]
alterparam ns_start_vl=$&final
let final = v(xstart.vr)[last]
alterparam ns_start_vr=$&final
let final = v(xstart.x)[last]
alterparam ns_start_x=$&final
let final = v(xstart.y)[last]
alterparam ns_start_y=$&final
reset

* OPERATING POINT
* The AC runs below repeat this solution from the same nodesets.
op
let vbg_op = v(vbg)
let op_shift = abs(vbg_op - $ramp_vbg)
let op_shift_uv = op_shift*1e6
echo "vbg_op_v = $&vbg_op"
echo "op_shift_uv = $&op_shift_uv"
set awake = 0
if abs(vbg_op - 0.4) < 0.04
  if op_shift < 1m
    set awake = 1
  end
end

alter @vinj[acmag]=1
alter @iinj[acmag]=0
ac dec 40 100 1g
set voltage_plot = $curplot
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 100 1g
set current_plot = $curplot

* TIAN
let vgate = {$voltage_plot}.v(gate)
let icur = {$current_plot}.i(vinj)
let tvolt = -(vgate+1)/vgate
let tcur = -icur/(1+icur)
let loop = (tvolt*tcur-1)/(tvolt+tcur+2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_ph at=ugf

let pm = 180 + phase_ugf
let ugf_mhz = ugf/1e6
let dc_db = loop_db[0]
echo "dc_gain_db = $&dc_db"
echo "ugf_mhz = $&ugf_mhz"
if $awake = 1
  echo "pm_deg = $&pm"
else
  echo "operating point is not the awake state, no figure"
end
.endc

.end
