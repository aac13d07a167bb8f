# zv_ccii_bias: zv_ccii's reference, bias lines, x - y correction pairs and z mirrors (ip/ccii.spice)
set out [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out
set work zv_ccii_bias_work
load $work -force
drc off
snap internal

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
# via2 (0.28) and via3 (0.32) centred at a point, with their metals
proc via23 {lay x y} {
    set h [dict get {via2 0.14 via3 0.16} $lay]
    set m [dict get {via2 {metal2 0.06 metal3 0.07} via3 {metal3 0.07 metal4 0.07}} $lay]
    foreach {l e} $m { P $l [expr {$x - $h - $e}] [expr {$y - $h - $e}] [expr {$x + $h + $e}] [expr {$y + $h + $e}] }
    P $lay [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# A device from the kit generator: n (gate on top, ring tied at the bottom) or p (gate at
# the bottom, ring tied at the top). xl: ring's left edge; yref: ring's bottom (n) or top (p).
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
proc col {d k} { return [expr {[dict get $d x0] + $k * [dict get $d pitch]}] }
proc gmid {d k} { return [expr {([col $d $k] + [col $d [expr {$k + 1}]]) / 2.0}] }
# metal1 gate bar over the poly contacts from column k1 to k2 (ends 0.165 inside them, or e past)
proc gatebar2 {d k1 k2 {e -0.165}} {
    set x1 [expr {[col $d $k1] + 0.165}]
    set x2 [expr {[col $d $k2] + $e}]
    if {[dict get $d type] eq "n"} {
        set t [dict get $d dtop]
        P metal1 $x1 [expr {$t + 0.16}] $x2 [expr {$t + 0.59}]
    } else {
        set b [dict get $d dbot]
        P metal1 $x1 [expr {$b - 0.635}] $x2 [expr {$b - 0.205}]
    }
}
proc gatebar {d} { gatebar2 $d 0 [dict get $d nf] }
# one gate bar across devices d1..d2 (gate pads at the same height)
proc gjoin {d1 d2} {
    set x1 [expr {[col $d1 0] + 0.165}]
    set x2 [expr {[col $d2 [dict get $d2 nf]] - 0.165}]
    if {[dict get $d1 type] eq "n"} {
        set t [dict get $d1 dtop]
        P metal1 $x1 [expr {$t + 0.16}] $x2 [expr {$t + 0.59}]
    } else {
        set b [dict get $d1 dbot]
        P metal1 $x1 [expr {$b - 0.635}] $x2 [expr {$b - 0.205}]
    }
}
proc ygv {d} {
    if {[dict get $d type] eq "n"} { return [expr {[dict get $d dtop] + 0.375}] }
    return [expr {[dict get $d dbot] - 0.42}]
}
proc cols {d parity} {
    set r {}
    for {set k $parity} {$k <= [dict get $d nf]} {incr k 2} { lappend r $k }
    return $r
}
# columns ks to the body ring in metal1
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
proc s2ring {d} { colext $d [cols $d 0] }
# drain columns (odd) to the gate bar: a diode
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
# the dummies' gates join the outer columns
proc dcols {js} { set r {}; foreach j $js { lappend r [expr {2 * $j + 2}] }; return $r }
proc railcols {d} {
    set n [dict get $d nf]
    set r [list 0 $n]
    for {set k 1} {$k < $n} {incr k 2} { lappend r $k }
    return $r
}
proc dumgates {d} {
    set n [dict get $d nf]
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
# gate pads of the two fingers beside drain column 2j+2
proc lbar {d j} {
    set k [expr {2 * $j + 2}]
    gatebar2 $d [expr {$k - 1}] [expr {$k + 1}]
}
# metal2 bar (1 um) from x1 to x2 at y, vias onto the listed {device columns}
proc hbar {y x1 x2 taps} {
    P metal2 $x1 $y $x2 [expr {$y + 1.0}]
    foreach t $taps {
        lassign $t dd cs
        foreach c $cs { via12 [col $dd $c] [expr {$y + 0.5}] }
    }
    return [expr {$y + 0.5}]
}
# bar heights: k-th from the far edge (local nets), or at the channel edge (exits)
proc yfar {d k} {
    if {[dict get $d type] eq "n"} { return [expr {[dict get $d dbot] + 0.75 + 2.5 * $k}] }
    return [expr {[dict get $d dtop] - 1.75 - 2.5 * $k}]
}
proc ynear {d} {
    if {[dict get $d type] eq "n"} { return [expr {[dict get $d dtop] - 1.75}] }
    return [expr {[dict get $d dbot] + 0.75}]
}
proc pin {name x1 y1 x2 y2} {
    P metal2 $x1 $y1 $x2 $y2
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c metal2
    port make
}

# ---------------- channel: one metal1 track per net, metal2 stubs to it ----------------
# bottom to top; nets pinned on the left edge alternate with the others
set order {ib tcn ibf vdd nc vcn dp vbpu vcn1 z tp vcp tn tcp vcp1 vss pc ibt dn ibo vbp vcq}
set y0 18.6
set i 0
foreach n $order { set T($n) [expr {$y0 + 1.4 * $i}]; incr i }
set STUBS {}
# stub from (x, y) to the track of net, via on the track (and one at y if v)
proc ST {net x y {v 1}} {
    global T STUBS TX
    set t [expr {$T($net) + 0.3}]
    P metal2 [expr {$x - 0.25}] [expr {min($y, $t)}] [expr {$x + 0.25}] [expr {max($y, $t)}]
    via12 $x $t
    if {$v} { via12 $x $y }
    lappend TX($net) $x
    lappend STUBS [list $net $x [expr {min($y, $t) - 0.215}] [expr {max($y, $t) + 0.215}]]
}
# gate stub (via on the gate bar at x) and column stub (via on column k near the channel)
proc GS {net d x} { ST $net $x [ygv $d] }
proc CS {net d k} {
    if {[dict get $d type] eq "n"} { set y [expr {[dict get $d dtop] - 0.5}] } else { set y [expr {[dict get $d dbot] + 0.5}] }
    ST $net [col $d $k] $y
}

# ---------------- N row: bodies on vss, ring bottoms tied to the vss rail ----------------
set yN 3.4
# XRF1..4: one high-po block (4 strips, 53.8 um), turned to lie along the rail
set rx 3.5; set ry 3.2
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 XRF w 0.35 l 53.8 nx 4 guard 1
select cell XRF
rotate 90
move to [g $rx]um [g $ry]um
select clear
# strip i: pads at y ry+0.995+0.83i, x rx+0.86..2.965 (left) and rx+56.655..58.76 (right)
proc rpy {i} { return [expr {$::ry + 1.005 + 0.83 * $i}] }
P metal1 [expr {$rx + 57.45}] [rpy 0] [expr {$rx + 57.95}] [rpy 1]
P metal1 [expr {$rx + 1.55}] [rpy 1] [expr {$rx + 2.05}] [rpy 2]
P metal1 [expr {$rx + 57.45}] [rpy 2] [expr {$rx + 57.95}] [rpy 3]
# guard ring's lower side to the vss rail
P viali [expr {$rx + 1.0}] [expr {$ry + 0.18}] [expr {$rx + 58.6}] [expr {$ry + 0.35}]
P metal1 [expr {$rx + 0.9}] 2.9 [expr {$rx + 58.7}] [expr {$ry + 0.41}]
ST ib [expr {$rx + 1.2}] [rpy 0]
ST ibf [expr {$rx + 2.6}] [rpy 3]

# small NMOS above the resistor (bodies through the row's p-well)
set yS 8.2
set NRu [dev XMNRu n 5 2 2 [expr {$rx + 4.5}] $yS]
set NK2 [dev XMNK2 n 5 2 2 [expr {[dict get $NRu rr] + 0.5}] $yS]
set NR2 [dev XMNR2 n 5 2 2 [expr {[dict get $NK2 rr] + 0.5}] $yS]
set NQ  [dev XMNQ  n 5 2 2 [expr {[dict get $NR2 rr] + 0.5}] $yS]
set NK1 [dev XMNK1 n 1 1.5 1 [expr {[dict get $NQ rr] + 0.5}] $yS]
# vcn: XMNCB (diode) over XMNMr, sr between them in metal1 across the rings' sides
set NMr [dev XMNMr n 1.5 1 1 [expr {[dict get $NK1 rr] + 0.5}] $yS]
set NCB [dev XMNCB n 5 0.5 1 [expr {[dict get $NMr rr] + 0.5}] $yS]
foreach d [list $NRu $NK2 $NR2 $NQ $NK1 $NMr] { s2ring $d }
# their rings to the resistor's guard ring (its upper side), which is tied to the rail
P viali [expr {[dict get $NRu rl] + 0.3}] [expr {$ry + 4.15}] [expr {[dict get $NCB rr] - 0.3}] [expr {$ry + 4.32}]
P metal1 [expr {[dict get $NRu rl] + 0.17}] [expr {$ry + 4.09}] [expr {[dict get $NCB rr] - 0.17}] [expr {$yS + 0.26}]
gjoin $NRu $NQ
foreach d [list $NK1 $NCB] { gatebar2 $d 0 1 0.115; d2gate $d }
gatebar $NMr
set ysr [expr {[dict get $NMr dbot] + 0.45}]
P metal1 [expr {[col $NMr 1] - 0.115}] $ysr [expr {[col $NCB 0] + 0.115}] [expr {$ysr + 0.6}]
GS ibf $NRu [gmid $NRu 0]
CS vbpu $NRu 1
CS vcp1 $NK2 1
CS vcp $NR2 1
CS vcq $NQ 1
GS vcn1 $NK1 [gmid $NK1 0]
GS vcn $NMr [gmid $NMr 0]
GS vcn $NCB [gmid $NCB 0]

# reference diode, tail, correction pair, z mirror N side
set xN [expr {$rx + 59.62 + 0.5}]
set NB  [dev XMNB  n 10 4 2 $xN $yN]
set NBc [dev XMNBc n 10 2 2 [expr {[dict get $NB rr] + 0.5}] $yN]
set T5  [dev XMT5  n 8 4 2 [expr {[dict get $NBc rr] + 1.0}] $yN]
set T5c [dev XMT5c n 4 1 2 [expr {[dict get $T5 rr] + 0.5}] $yN]
set T12 [dev XMT1 n 2 2 10 [expr {[dict get $T5c rr] + 1.0}] $yN]
set NC1a [dev XMNC1a n 12.5 0.5 4 [expr {[dict get $T12 rr] + 1.0}] $yN]
set NC2a [dev XMNC2a n 12.5 0.5 4 [expr {[dict get $NC1a rr] + 0.5}] $yN]
set NM   [dev XMNM1 n 12.5 1 10 [expr {[dict get $NC2a rr] + 0.5}] $yN]
set NC2b [dev XMNC2b n 12.5 0.5 4 [expr {[dict get $NM rr] + 0.5}] $yN]
set NC1b [dev XMNC1b n 12.5 0.5 4 [expr {[dict get $NC2b rr] + 0.5}] $yN]
set Nrow [list $NB $NBc $T5 $T5c $T12 $NC1a $NC2a $NM $NC2b $NC1b]
foreach d $Nrow {
    P metal1 [expr {[dict get $d rl] + 0.17}] 2.9 [expr {[dict get $d rr] - 0.17}] [expr {[dict get $d rb] + 0.26}]
}
# XMNB / XMNBc: nbs local, ib diode through XMNBc
s2ring $NB; gatebar $NB; gatebar $NBc
hbar [yfar $NB 0] [expr {[col $NB 1] - 0.2}] [expr {[col $NBc 2] + 0.2}] [list [list $NB 1] [list $NBc {0 2}]]
GS ib $NB [gmid $NB 0]
GS vcn1 $NBc [gmid $NBc 0]
CS ib $NBc 1
# XMT5 / XMT5c: tcs local
s2ring $T5; gatebar $T5; gatebar $T5c
hbar [yfar $T5 0] [expr {[col $T5 1] - 0.2}] [expr {[col $T5c 2] + 0.2}] [list [list $T5 1] [list $T5c {0 2}]]
GS ibf $T5 [gmid $T5 0]
GS vcn1 $T5c [gmid $T5c 0]
CS tcn $T5c 1
# XMT1 (A) / XMT2 (B), drains ABBA; sources and the dummies on tcn
dumgates $T12
foreach j {0 1 2 3} { lbar $T12 $j }
foreach k {0 1 3 5 7 9 10} { CS tcn $T12 $k }
foreach k {2 8} { CS nc $T12 $k }
foreach k {4 6} { CS vdd $T12 $k }
GS tp $T12 [gmid $T12 1]; GS tp $T12 [gmid $T12 7]
GS tn $T12 [gmid $T12 3]; GS tn $T12 [gmid $T12 5]
# z mirror N: XMNM1 (A) / XMNM2 (B) ABBA in one array, cascodes XMNC1 / XMNC2 as units C1 C2 M C2 C1
dumgates $NM; colext $NM [railcols $NM]
gatebar2 $NM 1 9
GS dp $NM [gmid $NM 4]
hbar [yfar $NM 0] [expr {[col $NC1a 0] - 0.2}] [expr {[col $NC1b 4] + 0.2}] [list [list $NC1a {0 2 4}] [list $NM {2 8}] [list $NC1b {0 2 4}]]
hbar [yfar $NM 1] [expr {[col $NC2a 0] - 0.2}] [expr {[col $NC2b 4] + 0.2}] [list [list $NC2a {0 2 4}] [list $NM {4 6}] [list $NC2b {0 2 4}]]
gjoin $NC1a $NC2a; gjoin $NC2b $NC1b
GS vcn $NC1a [col $NC1a 2]
GS vcn $NC2b [col $NC2b 2]
foreach d [list $NC1a $NC1b] { foreach k {1 3} { CS dp $d $k } }
foreach d [list $NC2a $NC2b] { foreach k {1 3} { CS z $d $k } }
set xNend [dict get $NC1b rr]
P pwell [expr {$rx - 0.2}] [expr {$yN - 0.2}] [expr {$xNend + 0.18}] [expr {[dict get $NM rt] + 0.18}]

# ---------------- D row: gate-line decaps (PMOS, all but the gate on vdd), over the channel ----------------
# rings' tops on a vdd strap (yD), which a metal1 strap on the left edge takes up to the rail
set yD 75.56
set xD 3.5
set CDC [dev XCDC p 24 20 5 $xD $yD]
set CDB [dev XCDB p 15 20 2 [expr {[dict get $CDC rr] + 0.5}] $yD]
set CDQ [dev XCDQ p 15 20 1 [expr {[dict get $CDB rr] + 0.5}] $yD]
set Drow [list $CDC $CDB $CDQ]
set xDend [dict get $CDQ rr]
set yDs [expr {$yD + 0.8}]
P metal1 0.4 [expr {$yD - 0.2}] [expr {$xDend - 0.17}] $yDs
foreach d $Drow {
    set ks {}
    for {set k 0} {$k <= [dict get $d nf]} {incr k} { lappend ks $k }
    colext $d $ks
    gatebar $d
    P metal1 [expr {[dict get $d rl] + 0.17}] [expr {[dict get $d rt] - 0.26}] [expr {[dict get $d rr] - 0.17}] $yDs
}
GS vcp1 $CDC [gmid $CDC 1]
GS vbp $CDB [gmid $CDB 0]
GS vcq $CDQ 164.5

# ---------------- P row: bodies on vdd, ring tops tied to the vdd rail ----------------
set yA 104.4
set x 3.5
proc nextp {name wf l nf {gap 0.5}} {
    global x yA
    set d [dev $name p $wf $l $nf [expr {$x + $gap}] $yA]
    set x [dict get $d rr]
    return $d
}
set x 3.0
set PK2 [nextp XMPK2 2 1 1]
set PCB [nextp XMPCB 2 1 1]
set PRu [nextp XMPRu 12.5 2 2]
set PK1 [nextp XMPK1 12.5 2 2]
set PR2 [nextp XMPR2 12.5 2 2]
set T6  [nextp XMT6 20 4 2 1.0]
set T6c [nextp XMT6c 20 1 1]
set T34 [nextp XMT3 4 2 10 1.0]
set PC3a [nextp XMPC3a 25 0.5 5 1.0]
set PC1a [nextp XMPC1a 25 0.5 5]
set PC2a [nextp XMPC2a 25 0.5 5]
set PM   [nextp XMPM1 15.625 1 18]
set PC2b [nextp XMPC2b 25 0.5 5]
set PC1b [nextp XMPC1b 25 0.5 5]
set PC3b [nextp XMPC3b 25 0.5 5]
set PTs [nextp XMPTs 25 4 2 1.0]
set PTc [nextp XMPTc 25 1 1]
set POs [nextp XMPOs 25 4 2]
set POc [nextp XMPOc 25 1 1]
# vcq's replica stack: XMPQ1 (diode, q1) over XMPQ2 (diode, vcq), q1 in metal1 across the rings' sides
set PQ1 [nextp XMPQ1 6.25 1 1 1.0]
set PQ2 [nextp XMPQ2 12.5 0.5 1]
set Prow [list $PK2 $PCB $PRu $PK1 $PR2 $T6 $T6c $T34 $PC3a $PC1a $PC2a $PM $PC2b $PC1b $PC3b $PTs $PTc $POs $POc $PQ1 $PQ2]
set xPend $x
# diodes
foreach d [list $PK2 $PCB] { s2ring $d; gatebar2 $d 0 1 0.115; d2gate $d }
GS vcp1 $PK2 [gmid $PK2 0]
GS vcp $PCB [gmid $PCB 0]
s2ring $PRu; s2ring $PK1; d2gate $PRu; gjoin $PRu $PK1
GS vbpu $PRu [gmid $PRu 1]
CS vcn1 $PK1 1
s2ring $PR2; gatebar $PR2
GS vbp $PR2 [gmid $PR2 0]
CS vcn $PR2 1
# XMT6 / XMT6c: tps local
s2ring $T6; gatebar $T6; gatebar $T6c
hbar [yfar $T6 0] [expr {[col $T6 1] - 0.2}] [expr {[col $T6c 0] + 0.2}] [list [list $T6 1] [list $T6c 0]]
GS vbp $T6 [gmid $T6 0]
GS vcp1 $T6c [gmid $T6c 0]
CS tcp $T6c 1
# XMT3 (A) / XMT4 (B), drains ABBA; sources and the dummies on tcp
dumgates $T34
foreach j {0 1 2 3} { lbar $T34 $j }
foreach k {0 1 3 5 7 9 10} { CS tcp $T34 $k }
foreach k {2 8} { CS pc $T34 $k }
foreach k {4 6} { CS vss $T34 $k }
GS tp $T34 [gmid $T34 1]; GS tp $T34 [gmid $T34 7]
GS tn $T34 [gmid $T34 3]; GS tn $T34 [gmid $T34 5]
# z mirror P: XMPM1 (A) / XMPM2 (B) ABBAABBA in one array; cascodes as units C3 C1 C2 M C2 C1 C3
dumgates $PM; colext $PM [railcols $PM]
gatebar2 $PM 1 17
GS dn $PM [gmid $PM 8]
hbar [yfar $PM 0] [expr {[col $PC1a 0] - 0.2}] [expr {[col $PC1b 5] + 0.2}] [list [list $PC1a {0 2 4}] [list $PM {2 8 10 16}] [list $PC1b {0 2 4}]]
hbar [yfar $PM 1] [expr {[col $PC2a 0] - 0.2}] [expr {[col $PC2b 5] + 0.2}] [list [list $PC2a {0 2 4}] [list $PM {4 6 12 14}] [list $PC2b {0 2 4}]]
gjoin $PC1a $PC1b
GS vcp $PC1a [gmid $PC1a 2]
# zq: XMPC2's drains to XMPC3's sources; XMPC3's gates on vcq
hbar [yfar $PM 2] [expr {[col $PC3a 0] - 0.2}] [expr {[col $PC3b 5] + 0.2}] [list [list $PC3a {0 2 4}] [list $PC2a {1 3 5}] [list $PC2b {1 3 5}] [list $PC3b {0 2 4}]]
foreach d [list $PC3a $PC3b] { gatebar $d; GS vcq $d [gmid $d 2] }
# (XMPC3b's z stub off column 4, between XMNC2a's two z stubs below)
foreach {d net dx} [list $PC1a dn 0 $PC3a z 0 $PC3b z -0.18 $PC1b dn 0] {
    set y [hbar [ynear $d] [expr {[col $d 1] - 0.2}] [expr {[col $d 5] + 0.2}] [list [list $d {1 3 5}]]]
    ST $net [expr {[col $d 4] + $dx}] $y 0
}
# 25 uA outputs: source devices and cascodes, ts and os local
foreach {s c net} [list $PTs $PTc ibt $POs $POc ibo] {
    s2ring $s; gatebar $s; gatebar $c
    hbar [yfar $s 0] [expr {[col $s 1] - 0.2}] [expr {[col $c 0] + 0.2}] [list [list $s 1] [list $c 0]]
    GS vbp $s [gmid $s 0]
    GS vcp1 $c [gmid $c 0]
    CS $net $c 1
}
s2ring $PQ1; gatebar2 $PQ1 0 1 0.115; d2gate $PQ1
gatebar2 $PQ2 0 1 0.115; d2gate $PQ2
set yq [expr {[dict get $PQ1 dtop] - 3.0}]
P metal1 [expr {[col $PQ1 1] - 0.115}] $yq [expr {[col $PQ2 0] + 0.115}] [expr {$yq + 0.6}]
GS vcq $PQ2 [gmid $PQ2 0]
# one n-well under the D and P rows
set prb [dict get $CDC rb]
P nwell 2.9 [expr {$prb - 0.33}] [expr {max($xPend, $xDend) + 0.33}] [expr {$yA + 0.33}]

# ---------------- MIM: XCF1, XCF2 over the N row; bottom plates to the vss rail ----------------
proc mim {name xm ym tab} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 25 l 25
    select cell $name
    move to [g $xm]um [g $ym]um
    select clear
    # bottom plate: via2 beside the capm (right strip), via1 onto the rail
    P metal2 [expr {$xm + 25.35}] 0.5 [expr {$xm + 26.35}] 2.5
    P via1 [expr {$xm + 25.5}] 0.65 [expr {$xm + 26.2}] 1.1
    P via2 [expr {$xm + 25.5}] 1.7 [expr {$xm + 26.2}] 2.3
    # top plate: metal4 tab up, via3 onto a metal3 pad 1.34 clear of the capm, via2 down to metal2
    set xt [expr {$xm + $tab}]
    P metal4 [expr {$xt - 0.5}] [expr {$ym + 24.5}] [expr {$xt + 0.5}] [expr {$ym + 27.4}]
    P metal3 [expr {$xt - 0.6}] [expr {$ym + 26.6}] [expr {$xt + 0.6}] [expr {$ym + 28.6}]
    via23 via3 $xt [expr {$ym + 27.0}]
    via23 via2 $xt [expr {$ym + 28.2}]
    return [list $xt [expr {$ym + 28.2}]]
}
set xm1 [expr {$xN + 2.0}]
lassign [mim XCF1 $xm1 0.2 12.0] xt yt
ST ibf $xt $yt 0
lassign [mim XCF2 [expr {$xm1 + 28.5}] 0.2 14.6] xt yt
ST ibf $xt $yt 0

# ---------------- size, rails, margins, pins, tracks ----------------
set W [expr {ceil(max($xNend + 3.2, $xPend + 3.5, $xDend + 3.5))}]
set H [expr {$yA + 3.6}]
P metal1 0 0 $W 3.0
P metal1 0 [expr {$H - 3.0}] $W $H
box 0um 0um [g $W]um 3um
label vss c metal1
port make
box 0um [g [expr {$H - 3.0}]]um [g $W]um [g $H]um
label vdd c metal1
port make
foreach d $Prow {
    P metal1 [expr {[dict get $d rl] + 0.17}] [expr {[dict get $d rt] - 0.26}] [expr {[dict get $d rr] - 0.17}] [expr {$H - 2.9}]
}
P metal1 0.4 [expr {$yD - 0.2}] 2.4 [expr {$H - 2.9}]
# vss track down to the rail on the left margin, vdd track up to the rail on the right margin
ST vss 2.8 1.5
ST vdd [expr {$W - 2.8}] [expr {$H - 1.5}]
set left {ib ibf nc dp vcn1 tp tn vcp1 pc dn vbp}
set right {z ibt ibo}
foreach n $left {
    lappend TX($n) 0.3
    via12 1.0 [expr {$T($n) + 0.3}]
    pin $n 0 [expr {$T($n) - 0.7}] 2.0 [expr {$T($n) + 1.3}]
}
foreach n $right {
    lappend TX($n) [expr {$W - 0.3}]
    via12 [expr {$W - 1.0}] [expr {$T($n) + 0.3}]
    pin $n [expr {$W - 2.0}] [expr {$T($n) - 0.7}] $W [expr {$T($n) + 1.3}]
}
foreach n [array names TX] {
    set xs [lsort -real $TX($n)]
    P metal1 [expr {[lindex $xs 0] - 0.3}] $T($n) [expr {[lindex $xs end] + 0.3}] [expr {$T($n) + 0.6}]
}
# metal2 stubs of different nets closer than the spacing rule
set bad 0
foreach a $STUBS {
    foreach b $STUBS {
        lassign $a na xa ya1 ya2; lassign $b nb xb yb1 yb2
        if {$na eq $nb || $xa > $xb} continue
        if {$xb - $xa < 0.64 && $ya1 < $yb2 + 0.14 && $yb1 < $ya2 + 0.14} {
            puts "CLASH $na [format %.2f $xa] ([format %.1f $ya1]-[format %.1f $ya2]) / $nb [format %.2f $xb] ([format %.1f $yb1]-[format %.1f $yb2])"
            incr bad
        }
    }
}
puts "zv_ccii_bias: $W x $H um, [llength $STUBS] stubs, $bad clashes"
foreach n [concat $left $right] { puts "pin $n: [expr {$n in $left ? "left" : "right"}] y [format %.1f [expr {$T($n) - 0.7}]]-[format %.1f [expr {$T($n) + 1.3}]]" }

flatten zv_ccii_bias_tmp
load zv_ccii_bias_tmp
cellname rename zv_ccii_bias_tmp zv_ccii_bias
save $out/zv_ccii_bias
quit -noprompt
