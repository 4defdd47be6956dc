set top bandgap
set pdk $::env(PDK_ROOT)/ihp-sg13g2

source [file join [file dirname [info script]] common.tcl]

# The npn13G2 cell of the kit: collector bar above the emitter, base bar below, emitter on Metal2.
proc npn {nets} {
    lassign $nets collector base emitter
    set pins [list [list $collector 0.6 1.16 up m1] [list $emitter -0.6 0.0 up m2] \
        [list $base 0.0 -1.18 down m1]]
    return [list npn13G2 $pins]
}
set shapes(npn13G2) {boundary {{-3.35 -3.33 3.35 3.78}}}

# KIT CELLS
gds readonly true
gds read $pdk/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load $top -quiet

# DEVICES
# Core mirror: one array of 2.5/4 um fingers on a shared source. MP1 to MP4 (A to D) sit in common
# centroid, MP5 (replica leg) at both ends and MP6 (cascode sink bias) at the left end.
set mirror {core_nd core_vddc core_vr core_vddc VA core_vddc VB core_vddc core_d3 core_vddc core_d4
    core_vddc core_d4 core_vddc core_d3 core_vddc VB core_vddc VA core_vddc core_vr core_vddc core_vr}

# R2a (A), R2b (B), R4 (C) and R1 (X) interleaved about the middle of one array
set ladder {
    {ra1 40 VA core_ra1} {rb1 40 VB core_rb1} {ra2 40 core_ra1 core_ra2} {rb2 40 core_rb1 core_rb2}
    {rc1 40 VBG core_rc1} {ra3 40 core_ra2 core_ra3} {rb3 40 core_rb2 core_rb3}
    {ra4 40 core_ra3 core_ra4} {rb4 40 core_rb3 core_rb4} {r1 40.7 VB core_ve2}
    {rc2 40 core_rc1 core_rc2} {rb5 40 core_rb4 core_rb5} {ra5 40 core_ra4 core_ra5}
    {rb6 40 core_rb5 core_rb6} {ra6 40 core_ra5 core_ra6} {rc3 37 core_rc2 VSS}
    {rb7 40 core_rb6 core_rb7} {ra7 40 core_ra6 core_ra7} {rb8 30 core_rb7 VSS} {ra8 40 core_ra7 VSS}
}
set auxiliary {
    {rr1 40 core_vr core_rr1} {rr2 40 core_rr1 core_rr2} {rr3 40 core_rr2 core_rr3} {rr4 40 core_rr3 core_rr4}
    {rr5 40 core_rr4 core_rr5} {rr6 40 core_rr5 core_rr6} {rr7 40 core_rr6 core_rr7} {rr8 40 core_rr7 VSS}
    {amp_rz 65 amp_n1 amp_nz}
    {amp_rl1 40 amp_cs amp_rl1} {amp_rl2 40 amp_rl1 amp_rl2} {amp_rl3 40 amp_rl2 amp_rl3} {amp_rl4 40 amp_rl3 amp_ls}
    {amp_rt1 40 amp_tail amp_rt1} {amp_rt2 40 amp_rt1 amp_rt2} {amp_rt3 40 amp_rt2 amp_rt3}
    {amp_rt4 40 amp_rt3 amp_rt4} {amp_rt5 40 amp_rt4 amp_rt5} {amp_rt6 40 amp_rt5 amp_ts}
}

proc resistors {name units} {
    set row [list [list ${name}_dummy_left {rppd 40 {VSS VSS}}]]
    foreach unit $units {
        lassign $unit instance length plus minus
        lappend row [list $instance [list rppd $length [list $plus $minus]]]
    }
    lappend row [list ${name}_dummy_right {rppd 40 {VSS VSS}}]
    return $row
}

# NPN ARRAY
# One letter a unit, top row first: Q1 (1), Q2 (2), the cascode replica Q5 (5), the start-up
# replica QR (r) and dummies (d). Q5 and QR are mirror images about the middle row, and each
# group has its centroid on the centre unit.
set npn_map {
    ddddddddddddd
    d22222222222d
    d2525222r2r2d
    d22222522222d
    d252r111r2r2d
    d22221112222d
    d2r251115252d
    d22222r22222d
    d2r2r2225252d
    d22222222222d
    ddddddddddddd
}
set npn_nets {1 VA 2 core_ve2 5 core_vr r start_vr d VSS}

proc npn_rows {map} {
    set rows {}
    set r 0
    foreach line $map {
        set row {}
        set c 0
        foreach letter [split $line ""] {
            set net [dict get $::npn_nets $letter]
            lappend row [list npn_${r}_$c [list npn [list $net $net VSS]]]
            incr c
        }
        lappend rows [list npn_$r $row]
        incr r
    }
    return $rows
}

set P sg13_lv_pmos
set N sg13_lv_nmos
set rows [list \
    [list pmos_core [list \
        {core_msw {mos $P 8 0.13 1 {core_vddc ENB VDD VDD}}} \
        [list core_mirror [list mos $P 2.5 4 22 {VA GATE core_vddc VDD} $mirror]] \
        {core_mc3 {mos $P 5 0.5 4 {VBG core_vc core_d3 core_d3}}} \
        {core_mc4 {mos $P 5 0.5 4 {IBN core_vc core_d4 core_d4}}} \
        {core_mr {mos $P 5 0.5 1 {core_vc core_vc core_vr core_vr}}} \
    ]] \
    [list pmos_amp [list \
        {enable_p {mos $P 0.3 0.13 1 {ENB EN VDD VDD}}} \
        {amp_mpe {mos $P 0.3 0.13 1 {amp_en ENB VDD VDD}}} \
        {amp_load {mos $P 4 2 4 {amp_nd amp_nd VDD VDD} {amp_nd VDD amp_n1 VDD amp_nd}}} \
        {amp_mp3 {mos $P 6 2 4 {GATE amp_n1 VDD VDD}}} \
        {amp_mpu1 {mos $P 0.3 0.13 1 {amp_n1 amp_enl VDD VDD}}} \
        {amp_mpl {mos $P 0.3 15 1 {amp_enl ENB VDD VDD}}} \
        {amp_mpu2 {mos $P 1 0.13 1 {GATE amp_en VDD VDD}}} \
        {amp_mpuz {mos $P 0.3 0.13 1 {amp_nz amp_en VDD VDD}}} \
        {amp_mpud {mos $P 0.3 0.13 1 {amp_nd amp_en VDD VDD}}} \
        {start_mpe {mos $P 0.3 0.13 1 {start_enb EN VDD VDD}}} \
        {start_mpi {mos $P 0.3 30 1 {start_preb PRE VDD VDD}}} \
        {start_mpr {mos $P 0.6 4 1 {start_vr GATE start_rs VDD}}} \
        {start_mprs {mos $P 0.3 0.13 1 {start_rs start_dn VDD VDD}}} \
        {start_mpt {mos $P 0.3 8 1 {start_nt GATE VDD VDD}}} \
        {start_mpls {mos $P 0.5 0.13 1 {start_vl start_enb VDD VDD}}} \
        {start_load {mos $P 1 1 2 {start_dm start_dm start_vl VDD} {start_dm start_vl start_x}}} \
        {start_mpy {mos $P 0.3 2 1 {start_y start_x VDD VDD}}} \
        {start_mpyi {mos $P 0.3 0.13 1 {start_dn start_y VDD VDD}}} \
        {start_mpd {mos $P 0.5 0.13 1 {start_sn start_dn start_sp VDD}}} \
        {start_mpen {mos $P 0.5 0.13 1 {start_sa start_enb VDD VDD}}} \
        {start_mpp {mos $P 0.5 0.13 1 {start_sp start_preb start_sa VDD}}} \
        {start_mpw {mos $P 0.3 1 1 {start_sp VSS start_sa VDD}}} \
    ]] \
    [list pmos_floor [list \
        {start_mpf1 {mos $P 0.3 30 1 {start_fa start_enb VDD VDD}}} \
        {start_mpf2 {mos $P 0.3 30 1 {start_fb start_enb start_fa VDD}}} \
        {start_mpf3 {mos $P 0.3 30 1 {start_fc start_enb start_fb VDD}}} \
        {start_mpf4 {mos $P 0.3 30 1 {start_vr start_enb start_fc VDD}}} \
    ]] \
    [list pmos_tail [list \
        {start_mpt1 {mos $P 0.3 30 1 {start_tt start_enb VDD VDD}}} \
        {start_mpt2 {mos $P 0.3 30 1 {start_tu start_enb start_tt VDD}}} \
        {start_mpt3 {mos $P 0.3 30 1 {start_nt start_enb start_tu VDD}}} \
    ]] \
    [list nmos_core [list \
        {enable_n {mos $N 0.3 0.13 1 {ENB EN VSS VSS}}} \
        {core_mns {mos $N 0.5 2 1 {core_vc core_nd VSS VSS}}} \
        {core_mnd {mos $N 0.5 2 1 {core_nd core_nd VSS VSS}}} \
        {core_mni {mos $N 2 2 1 {IBN IBN VSS VSS}}} \
        {core_mnip {mos $N 0.3 0.13 1 {IBN ENB VSS VSS}}} \
        {core_mncp {mos $N 0.3 0.13 1 {core_vc ENB VSS VSS}}} \
        {core_mnbp {mos $N 0.3 0.13 1 {VBG ENB VSS VSS}}} \
        {core_mnap {mos $N 0.3 0.13 1 {VA ENB VSS VSS}}} \
        {core_mnvp {mos $N 0.3 0.13 1 {VB ENB VSS VSS}}} \
        {core_mnrp {mos $N 0.3 0.13 1 {core_vr ENB VSS VSS}}} \
        {core_mndp {mos $N 0.3 0.13 1 {core_nd ENB VSS VSS}}} \
        {amp_mne {mos $N 0.3 0.13 1 {amp_en ENB VSS VSS}}} \
        {amp_mnl {mos $N 0.3 0.13 1 {amp_enl ENB VSS VSS}}} \
        {amp_mcl {mos $N 2 2 1 {VSS amp_enl VSS VSS}}} \
        {amp_pair {mos $N 3 3 8 {amp_nd VA amp_tail VSS} {amp_tail amp_nd amp_tail amp_n1 amp_tail amp_n1 amp_tail amp_nd amp_tail} {VA VA VB VB VB VB VA VA}}} \
        {amp_mnts {mos $N 0.3 0.13 1 {amp_ts amp_en VSS VSS}}} \
        {amp_mnls {mos $N 0.3 0.13 1 {amp_ls amp_en VSS VSS}}} \
        {amp_mnc {mos $N 4 1 1 {GATE VA amp_cs VSS}}} \
    ]] \
    [list nmos_start [list \
        {start_mne {mos $N 0.3 0.13 1 {start_enb EN VSS VSS}}} \
        {start_mni {mos $N 0.3 0.13 1 {start_preb PRE VSS VSS}}} \
        {start_mntd {mos $N 0.5 0.5 1 {start_nt start_nt VSS VSS}}} \
        {start_mntc {mos $N 0.3 0.13 1 {start_nt start_enb VSS VSS}}} \
        {start_mnrc {mos $N 0.3 0.13 1 {start_vr start_enb VSS VSS}}} \
        {start_mnt {mos $N 0.5 0.5 1 {start_cs start_nt start_ts VSS}}} \
        {start_mnts {mos $N 0.3 0.13 1 {start_ts EN VSS VSS}}} \
        {start_mntb {mos $N 1.5 0.5 1 {start_cs start_nt start_bs VSS}}} \
        {start_mntbs {mos $N 0.5 0.13 1 {start_bs start_y start_ts VSS}}} \
        {start_pair {mos $N 2 1 2 {start_dm VA start_cs VSS} {start_dm start_cs start_x} {VA start_vr}}} \
        {start_mnxc {mos $N 0.3 0.13 1 {start_x start_enb VSS VSS}}} \
        {start_mny {mos $N 1 0.5 1 {start_y start_nt start_ts VSS}}} \
        {start_mnyi {mos $N 0.3 0.13 1 {start_dn start_y VSS VSS}}} \
        {start_mnd {mos $N 0.5 0.13 1 {start_sd start_dn VSS VSS}}} \
        {start_mndl {mos $N 0.5 0.13 1 {start_sn start_dn start_sd VSS}}} \
        {start_mnc {mos $N 0.3 0.13 1 {start_sn start_enb VSS VSS}}} \
        {start_mnk {mos $N 0.3 7 1 {GATE start_sn start_ks VSS}}} \
        {start_mnks {mos $N 1 0.13 1 {start_ks EN VSS VSS}}} \
        {start_mncfa {mos $N 0.3 0.13 1 {start_fa start_enb VSS VSS}}} \
        {start_mncfb {mos $N 0.3 0.13 1 {start_fb start_enb VSS VSS}}} \
        {start_mncfc {mos $N 0.3 0.13 1 {start_fc start_enb VSS VSS}}} \
        {start_mnctt {mos $N 0.3 0.13 1 {start_tt start_enb VSS VSS}}} \
        {start_mnctu {mos $N 0.3 0.13 1 {start_tu start_enb VSS VSS}}} \
    ]] \
    [list tap_top [list {tap_npn_top {tap 101 VSS}}]] \
    {*}[npn_rows $npn_map] \
    [list tap_bot [list {tap_npn_bot {tap 101 VSS}}]] \
    [list res [resistors res $ladder]] \
    [list res_aux [resistors res_aux $auxiliary]] \
    [list tap_res [list {tap_res {tap 50 VSS}}]] \
    [list cap [list {amp_cc1 {mim 25.5 25.5 {amp_nz GATE}}} {amp_cc2 {mim 25.5 25.5 {amp_nz GATE}}} {core_ca {mim 19 19 {VA VSS}}}]] \
]
set rows [subst $rows]
draw $rows {VDD VSS EN PRE VBG IBN} {PRE start_preb}

# OUTPUT
cover_resistors
gds write $top.gds
quit -noprompt
