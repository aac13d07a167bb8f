# zv_ccii_core: CCII core, its current sources and the P reference of ip/ccii.spice
set out [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out
set work zv_ccii_core_work
load $work -force
snap internal
set W 200.0 ;# cell width (um)
set H 145.2 ;# cell height (um)
set ::STUBS {}

proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc P {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
proc via12 {x y} {
    P metal1 [expr {$x - 0.185}] [expr {$y - 0.215}] [expr {$x + 0.185}] [expr {$y + 0.215}]
    P metal2 [expr {$x - 0.185}] [expr {$y - 0.215}] [expr {$x + 0.185}] [expr {$y + 0.215}]
    P via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
# metal1 track (horizontal, 0.6 um) and metal2 stub (vertical, 0.5 um)
proc trk {y x1 x2} { P metal1 $x1 $y $x2 [expr {$y + 0.6}] }
proc stub {x y1 y2} { P metal2 [expr {$x - 0.25}] [expr {min($y1, $y2)}] [expr {$x + 0.25}] [expr {max($y1, $y2)}] }

# A device from the kit generator: n (gate on top, body ring tied at the bottom) or
# p (gate at the bottom, ring tied at the top). xl: ring's left edge; yref: ring's
# bottom (n) or top (p). Returns its geometry.
proc dev {name type wf l nf xl yref} {
    set pitch [expr {$l + 0.29}]
    set hw [expr {$nf * $pitch / 2.0 + 0.815}]
    set cx [expr {$xl + $hw}]
    box 0 0 0 0
    if {$type eq "n"} {
        magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 $name w $wf l $l nf $nf \
            topc 1 botc 0 guard 1 viagb 100 viagt 0 viagl 0 viagr 0
        set hh [expr {$wf / 2.0 + 0.955}]
        set cy [expr {$yref + $hh}]
        set dbot [expr {$cy - $wf / 2.0 - 0.155}]
    } else {
        magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 $name w $wf l $l nf $nf \
            topc 0 botc 1 guard 1 viagt 100 viagb 0 viagl 0 viagr 0
        set hh [expr {$wf / 2.0 + 0.98}]
        set cy [expr {$yref - $hh}]
        set dbot [expr {$cy - $wf / 2.0 + 0.18}]
    }
    select cell $name
    set b [box values]
    set bw [expr {([lindex $b 2] - [lindex $b 0]) * 0.005}]
    set bh [expr {([lindex $b 3] - [lindex $b 1]) * 0.005}]
    move to [g [expr {$cx - $bw / 2.0}]]um [g [expr {$cy - $bh / 2.0}]]um
    select clear
    return [dict create type $type nf $nf l $l wf $wf x0 [expr {$cx - $nf * $pitch / 2.0}] \
        pitch $pitch dbot $dbot dtop [expr {$dbot + $wf}] rl $xl rr [expr {$xl + 2 * $hw}] \
        rb [expr {$cy - $hh}] rt [expr {$cy + $hh}]]
}
proc col {d k} {
    if {[dict exists $d xs]} { return [lindex [dict get $d xs] $k] }
    return [expr {[dict get $d x0] + $k * [dict get $d pitch]}]
}
proc gmid {d k} { return [expr {([col $d $k] + [col $d [expr {$k + 1}]]) / 2.0}] }
# y of bar slot k (bars 1 um tall, 2.5 um pitch over the diffusion)
proc slot {d k} { return [expr {[dict get $d dbot] + 0.75 + 2.5 * $k}] }
# gate bar in metal1 over the poly contacts; via height ygv
proc gatebar {d} { gatebar2 $d 0 [dict get $d nf] }
proc gatebar2 {d k1 k2} {
    set x1 [expr {[col $d $k1] + 0.165}]
    set x2 [expr {[col $d $k2] - 0.165}]
    if {[dict get $d type] eq "n"} {
        set t [dict get $d dtop]
        P metal1 $x1 [expr {$t + 0.16}] $x2 [expr {$t + 0.59}]
    } else {
        set b [dict get $d dbot]
        P metal1 $x1 [expr {$b - 0.635}] $x2 [expr {$b - 0.205}]
    }
}
proc ygv {d} {
    if {[dict get $d type] eq "n"} { return [expr {[dict get $d dtop] + 0.375}] }
    return [expr {[dict get $d dbot] - 0.42}]
}
# y of the middle of the ring's tied (metal1) side
proc yring {d} {
    if {[dict get $d type] eq "n"} { return [expr {[dict get $d rb] + 0.145}] }
    return [expr {[dict get $d rt] - 0.145}]
}
# columns even (sources) or odd (drains); "s2ring": sources to the body ring, "d2gate": drains to the gate bar
proc cols {d parity} {
    set r {}
    for {set k $parity} {$k <= [dict get $d nf]} {incr k 2} { lappend r $k }
    return $r
}
proc s2ring {d} { colext $d [cols $d 0] }
proc colext {d ks} {
    foreach k $ks {
        set x [col $d $k]
        if {[dict get $d type] eq "n"} {
            P metal1 [expr {$x - 0.115}] [expr {[dict get $d rb] + 0.03}] [expr {$x + 0.115}] [expr {[dict get $d dbot] + 0.1}]
        } else {
            P metal1 [expr {$x - 0.115}] [expr {[dict get $d dtop] - 0.1}] [expr {$x + 0.115}] [expr {[dict get $d rt] - 0.03}]
        }
    }
}
proc d2gate {d} {
    foreach k [cols $d 1] {
        set x [col $d $k]
        if {[dict get $d type] eq "n"} {
            P metal1 [expr {$x - 0.115}] [expr {[dict get $d dtop] - 0.1}] [expr {$x + 0.115}] [expr {[dict get $d dtop] + 0.3}]
        } else {
            P metal1 [expr {$x - 0.115}] [expr {[dict get $d dbot] - 0.3}] [expr {$x + 0.115}] [expr {[dict get $d dbot] + 0.1}]
        }
    }
}
# Arrays: a dummy finger at each end, drain column j at 2j+2, sources at the odd columns;
# sources, both outer columns and the dummies' gates on the body
proc dcols {js} { set r {}; foreach j $js { lappend r [expr {2 * $j + 2}] }; return $r }
proc railcols {d} {
    set n [dict get $d nf]
    set r [list 0 $n]
    for {set k 1} {$k < $n} {incr k 2} { lappend r $k }
    return $r
}
proc dumgates {d {k1 ""}} {
    set n [expr {$k1 eq "" ? [dict get $d nf] : $k1}]
    foreach c [list [col $d 0] [col $d $n]] s {1 -1} {
        set xa [expr {$c - 0.115 * $s}]
        if {[dict get $d type] eq "n"} {
            set t [dict get $d dtop]
            P metal1 [expr {$c - 0.115}] [expr {$t - 0.1}] [expr {$c + 0.115}] [expr {$t + 0.39}]
            P metal1 $xa [expr {$t + 0.16}] [expr {$c + 0.465 * $s}] [expr {$t + 0.39}]
        } else {
            set b [dict get $d dbot]
            P metal1 [expr {$c - 0.115}] [expr {$b - 0.435}] [expr {$c + 0.115}] [expr {$b + 0.1}]
            P metal1 $xa [expr {$b - 0.435}] [expr {$c + 0.465 * $s}] [expr {$b - 0.205}]
        }
    }
}
proc tiearray {d} { dumgates $d; colext $d [railcols $d] }
# gate pads of the two fingers beside drain column j joined in metal1; a diode's drain joins them too
proc lbar {d j diode} {
    set k [expr {2 * $j + 2}]
    set x1 [expr {[col $d [expr {$k - 1}]] + 0.165}]
    set x2 [expr {[col $d [expr {$k + 1}]] - 0.165}]
    set x [col $d $k]
    if {[dict get $d type] eq "n"} {
        set t [dict get $d dtop]
        P metal1 $x1 [expr {$t + 0.16}] $x2 [expr {$t + 0.59}]
        if {$diode} { P metal1 [expr {$x - 0.115}] [expr {$t - 0.1}] [expr {$x + 0.115}] [expr {$t + 0.3}] }
    } else {
        set b [dict get $d dbot]
        P metal1 $x1 [expr {$b - 0.635}] $x2 [expr {$b - 0.205}]
        if {$diode} { P metal1 [expr {$x - 0.115}] [expr {$b - 0.3}] [expr {$x + 0.115}] [expr {$b + 0.1}] }
    }
}
# follower and diode interleaved in one array (columns jf, jd); the follower's gates on a metal2 bar
proc fdarray {d jf jd} {
    tiearray $d
    foreach j $jd { lbar $d $j 1 }
    set y [ygv $d]
    foreach j $jf { lbar $d $j 0; via12 [col $d [expr {2 * $j + 2}]] $y }
    set xs [dcols $jf]
    P metal2 [expr {[col $d [lindex $xs 0]] - 0.185}] [expr {$y - 0.215}] [expr {[col $d [lindex $xs end]] + 0.185}] [expr {$y + 0.215}]
    return [col $d [lindex $xs 0]]
}
# metal2 bar at slot k of device d from x1 to x2, with vias onto columns of the listed devices
# (each a list: device parity)
proc bar {d k x1 x2 taps} {
    set y [slot $d $k]
    P metal2 $x1 $y $x2 [expr {$y + 1.0}]
    foreach t $taps {
        lassign $t dd par
        if {[llength $par] > 1 || $par > 1} { set cs $par } else { set cs [cols $dd $par] }
        foreach c $cs { via12 [col $dd $c] [expr {$y + 0.5}] }
    }
    return [expr {$y + 0.5}]
}
proc pin {name x1 y1 x2 y2} {
    P metal2 $x1 $y1 $x2 $y2
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c metal2
    port make
}
proc save_cell {} {
    global work
    flatten zv_ccii_core_tmp
    load zv_ccii_core_tmp
    cellname rename zv_ccii_core_tmp zv_ccii_core
    save $::out/zv_ccii_core
    load $work
    cellname delete zv_ccii_core
}

# A row of segments (separate diffusions, no ring each) from the kit generator, in one tap ring
# drawn here. segs: list of {wf nf nets ?l?}, nets: one per column, l the segment's own (default: the row's). n rows: gates on top, segment
# tops aligned, ring tied at the bottom; p rows: gates at the bottom, bottoms aligned, ring tied
# at the top. xl: ring's left edge; yref: ring's bottom (n) or top (p).
proc rowdev {name type l segs xl yref} {
    set pitch0 [expr {$l + 0.29}]
    set wmax 0
    foreach s $segs { set wmax [expr {max($wmax, [lindex $s 0])}] }
    if {$type eq "n"} {
        set rb $yref; set dbot [expr {$yref + 0.8}]; set dtop [expr {$dbot + $wmax}]; set rt [expr {$dtop + 1.11}]
    } else {
        set rt $yref; set dtop [expr {$yref - 0.8}]; set dbot [expr {$dtop - $wmax}]; set rb [expr {$dbot - 1.16}]
    }
    set x [expr {$xl + 0.815}]
    set xs {}; set nets {}; set cb {}; set ct {}
    set i 0
    foreach s $segs {
        lassign $s wf nf snets sl
        if {$sl eq ""} { set sl $l }
        set pitch [expr {$sl + 0.29}]
        if {$type eq "n"} { set sb [expr {$dtop - $wf}]; set st $dtop } else { set sb $dbot; set st [expr {$dbot + $wf}] }
        box [g [expr {$x - 0.145 - ($type eq "p" ? 0.18 : 0.0)}]]um [g [expr {$sb - ($type eq "p" ? 0.5 : 0.13)}]]um \
            [g [expr {$x - 0.145}]]um [g $sb]um
        if {$type eq "n"} {
            magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 ${name}_$i w $wf l $sl nf $nf topc 1 botc 0 guard 0
        } else {
            magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 ${name}_$i w $wf l $sl nf $nf topc 0 botc 1 guard 0
        }
        for {set k 0} {$k <= $nf} {incr k} {
            lappend xs [expr {$x + $k * $pitch}]; lappend nets [lindex $snets $k]; lappend cb $sb; lappend ct $st
        }
        set x [expr {$x + $nf * $pitch + 0.59}]
        incr i
    }
    set rr [expr {[lindex $xs end] + 0.815}]
    return [dict create type $type nf [expr {[llength $xs] - 1}] l $l wf $wmax xs $xs nets $nets cb $cb ct $ct \
        pitch $pitch0 dbot $dbot dtop $dtop rl $xl rr $rr rb $rb rt $rt]
}
# columns of a row on a net
proc netcols {d net} {
    set r {}
    set k 0
    foreach n [dict get $d nets] { if {$n eq $net} { lappend r $k }; incr k }
    return $r
}
# tap ring of a row (p-tap for n rows, n-tap for p rows), tied in metal1 on its bottom (n) or top (p) side
proc tapring {d} {
    lassign [list [dict get $d rl] [dict get $d rb] [dict get $d rr] [dict get $d rt]] x1 y1 x2 y2
    if {[dict get $d type] eq "n"} { set df mvpsubdiff; set ct mvpsubdiffcont } else { set df mvnsubdiff; set ct mvnsubdiffcont }
    foreach r [list [list $x1 $y1 $x2 [expr {$y1 + 0.29}]] [list $x1 [expr {$y2 - 0.29}] $x2 $y2] \
                   [list $x1 $y1 [expr {$x1 + 0.29}] $y2] [list [expr {$x2 - 0.29}] $y1 $x2 $y2]] {
        P $df {*}$r
        P locali {*}$r
    }
    P $ct [expr {$x1 + 0.54}] [expr {$y1 + 0.06}] [expr {$x2 - 0.54}] [expr {$y1 + 0.23}]
    P $ct [expr {$x1 + 0.54}] [expr {$y2 - 0.23}] [expr {$x2 - 0.54}] [expr {$y2 - 0.06}]
    P $ct [expr {$x1 + 0.06}] [expr {$y1 + 0.54}] [expr {$x1 + 0.23}] [expr {$y2 - 0.54}]
    P $ct [expr {$x2 - 0.23}] [expr {$y1 + 0.54}] [expr {$x2 - 0.06}] [expr {$y2 - 0.54}]
    if {[dict get $d type] eq "n"} { set yv $y1 } else { set yv [expr {$y2 - 0.29}] }
    P viali [expr {$x1 + 0.23}] [expr {$yv + 0.06}] [expr {$x2 - 0.23}] [expr {$yv + 0.23}]
    P metal1 [expr {$x1 + 0.17}] [expr {$yv + 0.03}] [expr {$x2 - 0.17}] [expr {$yv + 0.26}]
}
# row columns down (n) or up (p) to the ring's tied side
proc rowext {d ks} {
    foreach k $ks {
        set x [col $d $k]
        if {[dict get $d type] eq "n"} {
            P metal1 [expr {$x - 0.115}] [expr {[dict get $d rb] + 0.03}] [expr {$x + 0.115}] [expr {[lindex [dict get $d cb] $k] + 0.1}]
        } else {
            P metal1 [expr {$x - 0.115}] [expr {[lindex [dict get $d ct] $k] - 0.1}] [expr {$x + 0.115}] [expr {[dict get $d rt] - 0.03}]
        }
    }
}
# row columns (diode drains) to the gate bar
proc row2gate {d ks} {
    foreach k $ks {
        set x [col $d $k]
        if {[dict get $d type] eq "n"} {
            P metal1 [expr {$x - 0.115}] [expr {[dict get $d dtop] - 0.1}] [expr {$x + 0.115}] [expr {[dict get $d dtop] + 0.3}]
        } else {
            P metal1 [expr {$x - 0.115}] [expr {[dict get $d dbot] - 0.3}] [expr {$x + 0.115}] [expr {[dict get $d dbot] + 0.1}]
        }
    }
}

# Rows, bottom to top: vss rail | R1 NMOS at vss | channel CL | M: p-well islands na, xr in one
# deep n-well, n-wells xr, pa | channel CU | R4 PMOS at vdd (rows A, B, channel CM) | vdd rail.
# Channel wires: metal1 across, metal2 up and down; source/drain bars over the devices: metal2.
# ---------------- rails ----------------
P metal1 0 0 $W 3.0
P metal1 0 [expr {$H - 3.0}] $W $H
box 0um 0um [g $W]um 3um
label vss c metal1
port make
box 0um [g [expr {$H - 3.0}]]um [g $W]um [g $H]um
label vdd c metal1
port make

# a cascode with end dummies: gate bar over the inner fingers, dummy gates to the outer columns;
# sources (and the outer columns) at the odd columns, drains at the even ones
proc casc {d} { gatebar2 $d 1 [expr {[dict get $d nf] - 1}]; dumgates $d }
proc cscols {d} { set n [dict get $d nf]; set r [list 0]; for {set k 1} {$k < $n} {incr k 2} { lappend r $k }; lappend r $n; return $r }
proc cdcols {d} { set n [dict get $d nf]; set r {}; for {set k 2} {$k < $n} {incr k 2} { lappend r $k }; return $r }

# ---------------- R1: NMOS sinks at vss (gates up, sources down to the ring) ----------------
set yb1 3.4
# XMNSA (drain columns jSA) and XMNRa (jRa) in one array, common centroid; XMNSC in two
# halves (each 4 fingers of 21 between end dummies) on either side of it, their centroid on
# the array's
set jSA {0 1 3 4 5 6 8 9}; set jRa {2 7}
set SCL [dev XMNSCa n 21 4 6 4.0 $yb1]
set A1  [dev XMNSA  n 20 4 22 [expr {[dict get $SCL rr] + 0.5}] $yb1]
set SCR [dev XMNSCb n 21 4 6 [expr {[dict get $A1 rr] + 0.5}] $yb1]
# cascodes: a dummy finger at each end, tied to the cascode's source
set SAc [dev XMNSAc n 20 1 10 [expr {[dict get $SCR rr] + 0.5}] $yb1]
set Rc  [dev XMNRc  n 20 2 6 [expr {[dict get $SAc rr] + 0.5}] $yb1]
set SCc [dev XMNSCc n 21 1 6 [expr {[dict get $Rc rr] + 0.5}] $yb1]
P pwell [expr {[dict get $SCL rl] - 0.18}] [expr {$yb1 - 0.18}] [expr {[dict get $SCc rr] + 0.18}] [expr {[dict get $SCL rt] + 0.18}]
foreach d [list $SCL $A1 $SCR $SAc $Rc $SCc] {
    P metal1 [expr {[dict get $d rl] + 0.17}] 2.9 [expr {[dict get $d rr] - 0.17}] [expr {[dict get $d rb] + 0.26}]
}
foreach d [list $SAc $Rc $SCc] { casc $d }
foreach d [list $SCL $A1 $SCR] { gatebar2 $d 1 [expr {[dict get $d nf] - 1}]; tiearray $d }
# internal cascode nodes nas, nra (slots 3, 4 over XMNSCb), pcs (slot 5 over the whole row)
bar $A1 3 [expr {[col $A1 0] - 0.2}] [expr {[col $SAc 10] + 0.2}] [list [list $A1 [dcols $jSA]] [list $SAc [cscols $SAc]]]
bar $A1 4 [expr {[col $A1 0] - 0.2}] [expr {[col $Rc 6] + 0.2}] [list [list $A1 [dcols $jRa]] [list $Rc [cscols $Rc]]]
bar $A1 5 [expr {[col $SCL 0] - 0.2}] [expr {[col $SCc 6] + 0.2}] [list [list $SCL [dcols {0 1}]] [list $SCR [dcols {0 1}]] [list $SCc [cscols $SCc]]]

# ---------------- channel CL (metal1 tracks) ----------------
set L(ibf) 27.0; set L(na) 28.4; set L(vcn1) 29.8; set L(xr) 31.2; set L(pc) 32.6; set L(y) 34.0; set L(vbp) 35.4
# ---------------- channel CU ----------------
set U(xr) 68.0; set U(pa) 68.0; set U(dn) 69.4; set U(dp) 70.8; set U(x) 72.2; set U(y) 73.6; set U(nc) 75.0; set U(vcp1) 76.4; set U(vbp) 77.8; set U(xc) 79.2
# stub from (x, y0) to track t, with a via on the track (and one at y0 if v0)
proc tstub {x y0 ch net v0} {
    upvar #0 $ch T
    set t $T($net)
    lappend ::TX($ch:$net) $x
    lappend ::STUBS [list $net $x [expr {min($y0, $t + 0.3) - 0.215}] [expr {max($y0, $t + 0.3) + 0.215}]]
    stub $x $y0 [expr {$t + 0.3}]
    via12 $x [expr {$t + 0.3}]
    if {$v0} { via12 $x $y0 }
}
# R1 gates and drains up to CL
foreach d [list $SCL $A1 $SCR] { tstub [gmid $d 1] [ygv $d] L ibf 1 }
foreach d [list $SAc $Rc $SCc] { tstub [gmid $d 1] [ygv $d] L vcn1 1 }
foreach {c net} [list $SAc na $Rc vbp $SCc pc] {
    set nf [dict get $c nf]
    set y [bar $c 7 [expr {[col $c 0] - 0.2}] [expr {[col $c $nf] + 0.2}] [list [list $c [cdcols $c]]]]
    tstub [gmid $c [expr {$nf - 2}]] $y L $net 0
}


# ---------------- R4: PMOS sources at vdd, two rows (fingers <= 25.6 um keep p-diff within 15 um of an n-tap) ----------------
# row A (gates down to CU): XMPSC's halves about the cascodes XMPSCc, XMPRc, XMPSAc, then
# XMPLs, XMPLc; row B (gates down to CM): XMPSA, XMPR
proc pdev {name wf l nf xl yb} { return [dev $name p $wf $l $nf $xl [expr {$yb + $wf + 1.96}]] }
set yA 80.9
set yB 114.9
# XMPSC in two halves (8 fingers of 26.25 between end dummies each), centred under the
# XMPSA/XMPR array's centre (row B spans 3.0 to 184.81: 42 fingers at l = 4)
set xcB [expr {3.0 + (42 * 4.29 + 1.63) / 2.0}]
set wSC [expr {10 * 4.29 + 1.63}]
set span [expr {2 * $wSC + 0.5 + (4 * 0.79 + 1.63) + 2.0 + (10 * 2.29 + 1.63) + 2.0 + (6 * 0.79 + 1.63) + 0.5}]
set PSC  [pdev XMPSCa 26.25 4 10 [expr {$xcB - $span / 2.0}] $yA]
# cascodes: a dummy finger at each end, tied to the cascode's source
set PSCc [pdev XMPSCc 26.25 0.5 4 [expr {[dict get $PSC rr] + 0.5}] $yA]
set PRc  [pdev XMPRc  25 2 10 [expr {[dict get $PSCc rr] + 2.0}] $yA]
set PSAc [pdev XMPSAc 25 0.5 6 [expr {[dict get $PRc rr] + 2.0}] $yA]
set PSC2 [pdev XMPSCb 26.25 4 10 [expr {[dict get $PSAc rr] + 0.5}] $yA]
# xc's 10 uA source (XMPLs) and cascode (XMPLc); lss between them in metal1
set PLs  [pdev XMPLs  20 4 1 [expr {[dict get $PSC2 rr] + 2.0}] $yA]
set PLc  [pdev XMPLc  10 1 1 [expr {[dict get $PLs rr] + 0.5}] $yA]
# XMPSA (drain columns jPSA) and XMPR (jPR) in one array, common centroid
set jPR {2 7 12 17}; set jPSA {}
for {set j 0} {$j < 20} {incr j} { if {$j ni $jPR} { lappend jPSA $j } }
set PB [pdev XMPSA 25 4 42 3.0 $yB]
P nwell [expr {[dict get $PSC rl] - 0.33}] [expr {$yA - 0.33}] [expr {[dict get $PLc rr] + 0.33}] [expr {[dict get $PSC rt] + 0.33}]
P nwell [expr {[dict get $PB rl] - 0.33}] [expr {$yB - 0.33}] [expr {[dict get $PB rr] + 0.33}] [expr {[dict get $PB rt] + 0.33}]
set C(vdd) 108.9; set C(prs) 110.5; set C(pas) 111.9; set C(vbp) 113.3
# row A: ring tops to the vdd track in CM, which runs to the vdd strap on the left edge
P metal1 0 $C(vdd) [expr {[dict get $PLc rr] - 0.17}] [expr {$C(vdd) + 0.8}]
foreach d [list $PSC $PSCc $PRc $PSAc $PSC2 $PLs $PLc] {
    P metal1 [expr {[dict get $d rl] + 0.17}] [expr {[dict get $d rt] - 0.26}] [expr {[dict get $d rr] - 0.17}] [expr {$C(vdd) + 0.4}]
}
foreach d [list $PSCc $PRc $PSAc] { casc $d }
foreach d [list $PSC $PSC2] {
    gatebar2 $d 1 9
    tiearray $d
    tstub [gmid $d 1] [ygv $d] U vbp 1
}
bar $PSC 3 [expr {[col $PSC 0] - 0.2}] [expr {[col $PSC2 10] + 0.2}] [list [list $PSC [dcols {0 1 2 3}]] [list $PSCc [cscols $PSCc]] [list $PSC2 [dcols {0 1 2 3}]]]
# (XMPRc's at its fourth finger, clear of the gap's verticals)
foreach {d k} [list $PSCc 1 $PRc 3 $PSAc 1] { tstub [gmid $d $k] [ygv $d] U vcp1 1 }
foreach {c net} [list $PSCc nc $PRc vbp $PSAc pa] {
    set nf [dict get $c nf]
    set y [bar $c 0 [expr {[col $c 0] - 0.2}] [expr {[col $c $nf] + 0.2}] [list [list $c [cdcols $c]]]]
    tstub [gmid $c [expr {$nf - 2}]] $y U $net 0
}
# cascode sources up to CM (XMPSAc's clear of row B's pas stub)
foreach {c net k} [list $PRc prs 1 $PSAc pas 3] {
    set nf [dict get $c nf]
    set y [bar $c 9 [expr {[col $c 0] - 0.2}] [expr {[col $c $nf] + 0.2}] [list [list $c [cscols $c]]]]
    tstub [gmid $c $k] $y C $net 0
}
# XMPLs: source to the ring, gate vbp; lss across the rings' sides in metal1; XMPLc: gate vcp1,
# drain xc on a bar out past its ring, then down to CU
s2ring $PLs; gatebar $PLs; gatebar $PLc
tstub [gmid $PLs 0] [ygv $PLs] U vbp 1
tstub [gmid $PLc 0] [ygv $PLc] U vcp1 1
set yj [expr {[dict get $PLc dbot] + 5.0}]
P metal1 [expr {[col $PLs 1] - 0.115}] $yj [expr {[col $PLc 0] + 0.115}] [expr {$yj + 0.6}]
set xcx [expr {[col $PLc 1] + 1.3}]
set y [bar $PLc 0 [expr {[col $PLc 1] - 0.2}] [expr {$xcx + 0.25}] [list [list $PLc 1]]]
tstub $xcx $y U xc 0
# row B: ring top to the vdd rail, gates and drains down to CM
P metal1 [expr {[dict get $PB rl] + 0.17}] [expr {[dict get $PB rt] - 0.26}] [expr {[dict get $PB rr] - 0.17}] [expr {$H - 2.9}]
gatebar2 $PB 1 41
tiearray $PB
tstub [gmid $PB 1] [ygv $PB] C vbp 1
set y [bar $PB 0 [expr {[col $PB 0] - 0.2}] [expr {[col $PB 42] + 0.2}] [list [list $PB [dcols $jPSA]]]]
tstub [gmid $PB 24] $y C pas 0
# prs leaves under the pas bar: metal1 over a gate, then metal2 down
set k1 [lindex [dcols $jPR] 0]
set y [bar $PB 1 [expr {[col $PB $k1] - 0.2}] [expr {[col $PB [lindex [dcols $jPR] end]] + 0.2}] [list [list $PB [dcols $jPR]]]]
set x [gmid $PB $k1]
via12 $x $y
P metal1 [expr {$x - 0.2}] [expr {[dict get $PB dbot] + 0.1}] [expr {$x + 0.2}] $y
via12 $x [expr {[dict get $PB dbot] + 0.3}]
tstub $x [expr {[dict get $PB dbot] + 0.3}] C prs 0

# ---------------- M: NMOS p-well islands na, xr in one deep n-well; PMOS n-wells xr, pa ----------------
# n-tap frame: outer box, 0.6 um band centred 1 um inside; metal1 on the left side only
proc ntapframe {x1 y1 x2 y2} {
    set a [expr {$x1 + 0.7}]; set b [expr {$y1 + 0.7}]; set c [expr {$x2 - 0.7}]; set e [expr {$y2 - 0.7}]
    foreach r [list [list $a $b $c [expr {$b + 0.6}]] [list $a [expr {$e - 0.6}] $c $e] \
                   [list $a $b [expr {$a + 0.6}] $e] [list [expr {$c - 0.6}] $b $c $e]] {
        lassign $r p q u v
        P mvnsubdiff $p $q $u $v
        P locali $p $q $u $v
    }
    foreach r [list [list [expr {$a + 0.8}] [expr {$b + 0.215}] [expr {$c - 0.8}] [expr {$b + 0.385}]] \
                   [list [expr {$a + 0.8}] [expr {$e - 0.385}] [expr {$c - 0.8}] [expr {$e - 0.215}]] \
                   [list [expr {$a + 0.215}] [expr {$b + 0.8}] [expr {$a + 0.385}] [expr {$e - 0.8}]] \
                   [list [expr {$c - 0.385}] [expr {$b + 0.8}] [expr {$c - 0.215}] [expr {$e - 0.8}]]] {
        P mvnsubdiffcont {*}$r
    }
    P metal1 [expr {$a + 0.15}] [expr {$b + 0.8}] [expr {$a + 0.45}] [expr {$e - 0.8}]
    P viali [expr {$a + 0.215}] [expr {$b + 0.9}] [expr {$a + 0.385}] [expr {$e - 0.9}]
}
set yM 40.0
# XMNf (drain columns jF) and XMNd1 (jD) interleaved ABBAABBA in one array
set jF {0 3 4 7}; set jD {1 2 5 6}
set Nna [dev XMNf n 15 1 18 6.0 $yM]
set xdiv [expr {[dict get $Nna rr] + 1.0}]
# xr row: XMNd2 (D) and XMNx (X) interdigitated X5 D3 X5 D3 X5 between halves of XMNfc (F),
# with XMNxr and a dummy finger (gate, source, drain on xr) at each end; gates on nc; then
# XMNx's cascode XMNxc (L = 0.5, gates on xc) and the xc diode XMNls (L = 2) in the same well
set sA [list 15 2 {xr xr vdd}]
set sB [list 15 2 {vdd xr xr}]
set NX [rowdev XNX n 1 [list $sA {20 3 {vdd nfd vdd nfd}} {20 5 {x dx x dx x dx}} {20 3 {nb nc nb nc}} \
    {20 5 {x dx x dx x dx}} {20 3 {nc nb nc nb}} {20 5 {dx x dx x dx x}} {20 3 {nfd vdd nfd vdd}} $sB \
    {20 5 {dx dn dx dn dx dn} 0.5} {1 1 {xr xc} 2}] \
    [expr {$xdiv + 3.0}] $yM]
set nl [dict get $NX nf]
# kB: the last column of the nc fingers' segments (sB's outer xr column); kC: XMNxc's first
set kB [expr {$nl - 8}]; set kC [expr {$kB + 1}]
# deep n-well: ring nwell 0.5 outside, 1.5 inside; devices 1 um inside the ring
set dx1 3.5; set dy1 [expr {$yM - 2.5}]
set dx2 [expr {[dict get $NX rr] + 2.5}]; set dy2 [expr {[dict get $NX rt] + 2.5}]
P dnwell $dx1 $dy1 $dx2 $dy2
P nwell [expr {$dx1 - 0.5}] [expr {$dy1 - 0.5}] [expr {$dx2 + 0.5}] [expr {$dy1 + 1.5}]
P nwell [expr {$dx1 - 0.5}] [expr {$dy2 - 1.5}] [expr {$dx2 + 0.5}] [expr {$dy2 + 0.5}]
P nwell [expr {$dx1 - 0.5}] [expr {$dy1 - 0.5}] [expr {$dx1 + 1.5}] [expr {$dy2 + 0.5}]
P nwell [expr {$dx2 - 1.5}] [expr {$dy1 - 0.5}] [expr {$dx2 + 0.5}] [expr {$dy2 + 0.5}]
P nwell $xdiv [expr {$dy1 + 1.5}] [expr {$xdiv + 2.0}] [expr {$dy2 - 1.5}]
ntapframe [expr {$dx1 - 0.5}] [expr {$dy1 - 0.5}] [expr {$dx2 + 0.5}] [expr {$dy2 + 0.5}]
P pwell [expr {[dict get $NX rl] - 0.18}] [expr {[dict get $NX rb] - 0.18}] [expr {[dict get $NX rr] + 0.18}] [expr {[dict get $NX rt] + 0.18}]
tapring $NX
P metal1 [expr {[dict get $Nna rl] + 0.17}] [expr {$yM + 0.03}] [expr {[dict get $Nna rr] - 0.17}] [expr {$yM + 0.26}]
set xyn [fdarray $Nna $jF $jD]
# nc gate bar over every finger but the dummies; XMNd2's drains up to it; xr columns down to the ring
gatebar2 $NX 1 [expr {$kB - 1}]
dumgates $NX $kB
row2gate $NX [netcols $NX nc]
rowext $NX [netcols $NX xr]
# xc gate bar over XMNxc and XMNls; XMNls's drain up to it
gatebar2 $NX $kC $nl
P metal1 [expr {[col $NX $nl] - 0.3}] [expr {[dict get $NX dtop] + 0.16}] [expr {[col $NX $nl] + 0.115}] [expr {[dict get $NX dtop] + 0.59}]
row2gate $NX [netcols $NX xc]
# the short end segments' vdd columns joined to their neighbours in metal1
foreach {k1 k2} [list 2 3 [expr {$kB - 3}] [expr {$kB - 2}]] {
    P metal1 [expr {[col $NX $k1] - 0.115}] [expr {[dict get $NX dtop] - 3.0}] [expr {[col $NX $k2] + 0.115}] [expr {[dict get $NX dtop] - 2.0}]
}
# vdd: drains of XMNfc, XMNxr to the vdd strap on the left edge (and the n-tap frame)
set vc [lsearch -all -inline -not -exact [netcols $NX vdd] 2]
set vc [lsearch -all -inline -not -exact $vc [expr {$kB - 2}]]
set y [bar $NX 1 1.0 [expr {[col $NX [lindex $vc end]] + 0.2}] [list [list $NX $vc]]]
via12 1.25 $y
P metal1 0 [expr {$y - 0.5}] [expr {$dx1 + 0.5}] [expr {$y + 0.5}]
P metal1 0 [expr {$y - 0.5}] 2.5 $H
set c [netcols $NX nfd]
bar $NX 2 [expr {[col $Nna 0] - 0.2}] [expr {[col $NX [lindex $c end]] + 0.2}] [list [list $Nna [dcols $jF]] [list $NX $c]]
set c [netcols $NX nb]
bar $NX 3 [expr {[col $Nna 0] - 0.2}] [expr {[col $NX [lindex $c end]] + 0.2}] [list [list $Nna [dcols $jD]] [list $NX $c]]
set c [netcols $NX x]
set yxn [bar $NX 5 [expr {[col $NX [lindex $c 0]] - 0.2}] [expr {$dx2 - 0.8}] [list [list $NX $c]]]
via12 [expr {$dx2 - 1.0}] $yxn
# dx: XMNx's drains to XMNxc's sources (slot 6); dn: XMNxc's drains (slot 7), up to CU
set c [netcols $NX dx]
bar $NX 6 [expr {[col $NX [lindex $c 0]] - 0.2}] [expr {[col $NX [lindex $c end]] + 0.2}] [list [list $NX $c]]
set c [netcols $NX dn]
set y [bar $NX 7 [expr {[col $NX [lindex $c 0]] - 0.2}] [expr {[col $NX [lindex $c end]] + 0.2}] [list [list $NX $c]]]
tstub [gmid $NX [expr {$kC + 3}]] $y U dn 0
tstub [expr {[col $NX $nl] - 0.5}] [ygv $NX] U xc 1
tstub $xyn [ygv $Nna] U y 0
tstub [gmid $NX 4] [ygv $NX] U nc 1
tstub [gmid $Nna 4] [yring $Nna] L na 1
tstub [gmid $NX 14] [yring $NX] L xr 1

# PMOS n-wells (fingers of 25 um): xr (XMPxr XMPx XMPd2 XMPfc), pa (XMPf XMPd1)
set gx [expr {$dx2 + 1.3}] ;# the gap's verticals: y, xr, vbp, then x
set pyt [expr {$yM + 25 + 1.96}]
# xr row: XMPd2 (D) and XMPx (X) interdigitated X4 D2 X4 D2 X4 D2 X4 D2 X4 between halves of
# XMPfc (F), with XMPxr and a dummy finger (gate, source, drain on xr) at each end; gates on pc
set PX [rowdev XPX p 1 [list {25 6 {xr xr vss pfd vss pfd vss}} {25 4 {x dp x dp x}} {25 2 {pb pc pb}} \
    {25 4 {x dp x dp x}} {25 2 {pb pc pb}} {25 4 {x dp x dp x}} {25 2 {pb pc pb}} {25 4 {x dp x dp x}} \
    {25 2 {pb pc pb}} {25 4 {x dp x dp x}} {25 6 {vss pfd vss pfd vss xr xr}}] [expr {$dx2 + 6.33}] $pyt]
set pl [dict get $PX nf]
# XMPf (drain columns jF) and XMPd1 (jD) interleaved ABBAABBA in one array
set Ppa [dev XMPf p 25 1 18 [expr {[dict get $PX rr] + 3.66}] $pyt]
P nwell [expr {[dict get $PX rl] - 0.33}] [expr {$yM - 0.33}] [expr {[dict get $PX rr] + 0.33}] [expr {$pyt + 0.33}]
P nwell [expr {[dict get $Ppa rl] - 0.33}] [expr {$yM - 0.33}] [expr {[dict get $Ppa rr] + 0.33}] [expr {$pyt + 0.33}]
tapring $PX
P metal1 [expr {[dict get $Ppa rl] + 0.17}] [expr {$pyt - 0.26}] [expr {[dict get $Ppa rr] - 0.17}] [expr {$pyt - 0.03}]
set xyp [fdarray $Ppa $jF $jD]
# pc gate bar over every finger but the dummies; XMPd2's drains down to it; xr columns up to the ring
gatebar2 $PX 1 [expr {$pl - 1}]
dumgates $PX
row2gate $PX [netcols $PX pc]
rowext $PX [netcols $PX xr]
# vss: drains of XMPfc, XMPxr to the vss strap on the right edge
set y [bar $PX 1 [expr {[col $PX 0] - 0.2}] [expr {$W - 1.0}] [list [list $PX [netcols $PX vss]]]]
via12 [expr {$W - 1.25}] $y
P metal1 [expr {$W - 2.5}] 0 $W [expr {$y + 0.5}]
set c [netcols $PX pfd]
bar $PX 2 [expr {[col $PX [lindex $c 0]] - 0.2}] [expr {[col $Ppa 18] + 0.2}] [list [list $PX $c] [list $Ppa [dcols $jF]]]
set c [netcols $PX pb]
bar $PX 3 [expr {[col $PX [lindex $c 0]] - 0.2}] [expr {[col $Ppa 18] + 0.2}] [list [list $PX $c] [list $Ppa [dcols $jD]]]
set c [netcols $PX x]
set yxp [bar $PX 5 [expr {$gx + 4.8}] [expr {[col $PX [lindex $c end]] + 0.2}] [list [list $PX $c]]]
via12 [expr {$gx + 5.0}] $yxp
# x crosses the gap in metal1, and goes up to CU
P metal1 [expr {$dx2 - 1.185}] [expr {$yxn - 0.215}] [expr {$gx + 5.185}] [expr {$yxp + 0.215}]
tstub [expr {$gx + 3.6}] [expr {($yxn + $yxp) / 2.0}] U x 1
set c [netcols $PX dp]
set y [bar $PX 9 [expr {[col $PX [lindex $c 0]] - 0.2}] [expr {[col $PX [lindex $c end]] + 0.2}] [list [list $PX $c]]]
tstub [gmid $PX 25] $y U dp 0
tstub [gmid $PX 13] [ygv $PX] L pc 1
tstub $xyp [ygv $Ppa] L y 0
tstub [gmid $PX 1] [yring $PX] U xr 1
tstub [gmid $Ppa 4] [yring $Ppa] U pa 1
# the gap's verticals from CL to CU: y, xr, vbp
foreach {net k} {y 0 xr 1 vbp 2} {
    set x [expr {$gx + 1.2 * $k}]
    tstub $x [expr {$L($net) + 0.3}] U $net 0
    via12 $x [expr {$L($net) + 0.3}]
    lappend ::TX(L:$net) $x
}
# vbp: CU to CM on the left edge
tstub 3.3 [expr {$U(vbp) + 0.3}] C vbp 0
via12 3.3 [expr {$U(vbp) + 0.3}]
lappend ::TX(U:vbp) 3.3

# ---------------- pins and tracks ----------------
# CL pins on the left edge
foreach net {ibf vcn1 pc} {
    lappend ::TX(L:$net) 0.3
    via12 1.0 [expr {$L($net) + 0.3}]
    pin $net 0 [expr {$L($net) - 0.7}] 2.0 [expr {$L($net) + 1.3}]
}
# CU pins on the right edge, a staircase above CU
set i 0
foreach net {dn dp x y nc vcp1 vbp} {
    set xv [expr {$W - 2.3 - 3.0 * $i}]
    set yp [expr {$U(vbp) + 3.5 + 3.0 * $i}]
    tstub $xv $yp U $net 1
    pin $net [expr {$xv - 0.3}] $yp $W [expr {$yp + 2.0}]
    incr i
}
foreach key [array names ::TX] {
    lassign [split $key :] ch net
    upvar #0 $ch T
    set xs [lsort -real $::TX($key)]
    trk $T($net) [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]
}

# metal2 stubs of different nets closer than the spacing rule
set bad 0
foreach a $::STUBS {
    foreach b $::STUBS {
        lassign $a na xa ya1 ya2; lassign $b nb xb yb1 yb2
        if {$na eq $nb || $xa > $xb} continue
        if {$xb - $xa < 0.64 && $ya1 < $yb2 + 0.14 && $yb1 < $ya2 + 0.14} {
            puts "CLASH $na [format %.2f $xa] ([format %.1f $ya1]-[format %.1f $ya2]) / $nb [format %.2f $xb] ([format %.1f $yb1]-[format %.1f $yb2])"
            incr bad
        }
    }
}
puts "zv_ccii_core: [llength $::STUBS] stubs, $bad clashes"
# sizes of the cell and of its wells (um, um2)
proc area {x1 y1 x2 y2} { return [format %.0f [expr {($x2 - $x1) * ($y2 - $y1)}]] }
set iy1 [expr {$dy1 + 1.5}]; set iy2 [expr {$dy2 - 1.5}]
puts "zv_ccii_core: $W x $H um"
puts "p-well na (in deep n-well): [area [expr {$dx1 + 1.5}] $iy1 $xdiv $iy2] um2"
puts "p-well xr (in deep n-well): [area [expr {$xdiv + 2.0}] $iy1 [expr {$dx2 - 1.5}] $iy2] um2"
puts "deep n-well (vdd): [area $dx1 $dy1 $dx2 $dy2] um2"
puts "n-well xr: [area [expr {[dict get $PX rl] - 0.33}] [expr {$yM - 0.33}] [expr {[dict get $PX rr] + 0.33}] [expr {$pyt + 0.33}]] um2"
puts "n-well pa: [area [expr {[dict get $Ppa rl] - 0.33}] [expr {$yM - 0.33}] [expr {[dict get $Ppa rr] + 0.33}] [expr {$pyt + 0.33}]] um2"
save_cell
quit -noprompt
