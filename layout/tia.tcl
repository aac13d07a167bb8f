# zv_tia (ip/tia.spice): N row on vss, m2 buses, P row and decap row on vdd, MIM Cp on the right.
drc off
snap internal
cd build/layout
# built under a scratch name, saved as zv_tia; device cells renamed zv_tia_<instance>
load zv_tia_build -silent
proc R {lay x1 y1 {x2 ""} {y2 ""}} {
    # paint a rectangle (um); with three arguments a contact centred at the point
    if {$x2 eq ""} {
        set h [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $lay]
        set x2 [expr {$x1+$h}]; set y2 [expr {$y1+$h}]; set x1 [expr {$x1-$h}]; set y1 [expr {$y1-$h}]
        # enclosing metals: layer, x and y extension
        foreach {m ex ey} [dict get {mcon {li 0.08 0 m1 0.03 0.06} via1 {m1 0 0.06 m2 0.06 0} via2 {m2 0.06 0.06 m3 0.07 0.07} via3 {m3 0.07 0.07 m4 0.07 0.07}} $lay] {
            box [expr {round(($x1-$ex)*200)}] [expr {round(($y1-$ey)*200)}] [expr {round(($x2+$ex)*200)}] [expr {round(($y2+$ey)*200)}]
            paint $m
        }
    }
    box [expr {round($x1*200)}] [expr {round($y1*200)}] [expr {round($x2*200)}] [expr {round($y2*200)}]
    paint $lay
}
proc D {name type w l nf x y {dum 0}} {
    # place a kit device (with a dummy finger at each end if dum) with its lower-left corner at
    # x y (um); record its stripes (dummies' outer stripes apart), gate row, ring
    global G
    set n2 [expr {$nf+2*$dum}]
    if {$type eq "n"} {
        magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 $name w $w l $l nf $n2 topc 1 botc 0 viagate 0
        lassign {-0.155 0.81 0.325} yo rg halo
    } else {
        magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 $name w $w l $l nf $n2 topc 0 botc 1 viagate 0
        lassign {0.18 0.835 0.475} yo rg halo
    }
    cellname rename [instance list celldef $name] zv_tia_$name
    select cell $name
    move to [expr {round($x*200)}] [expr {round($y*200)}]
    select clear
    set p [expr {$l+0.29}]
    set hx [expr {$n2*$p/2.0+0.67+$halo}]; set hy [expr {$w/2.0+$rg+$halo}]
    set cx [expr {$x+$hx}]; set cy [expr {$y+$hy}]; set yc [expr {$cy+$yo}]
    set xa {}
    for {set k 0} {$k <= $n2} {incr k} {lappend xa [expr {$cx+($k-$n2/2.0)*$p}]}
    set G($name,xs) [lrange $xa $dum end-$dum]
    set G($name,dx) [expr {$dum ? [list [lindex $xa 0] [lindex $xa end]] : {}}]
    set G($name,n) $type
    set G($name,top) [expr {$yc+$w/2.0}]; set G($name,bot) [expr {$yc-$w/2.0}]
    set G($name,gy) [expr {$type eq "n" ? $yc+$w/2.0+0.275 : $yc-$w/2.0-0.32}]
    set G($name,rt) [expr {$cy+$w/2.0+$rg}]; set G($name,rb) [expr {$cy-$w/2.0-$rg}]
    set G($name,x2) [expr {$x+2*$hx}]; set G($name,y2) [expr {$y+2*$hy}]; set G($name,cx) $cx
}
# rows: N row on the vss rail, m2 channel, P row under the vdd rail at yA, decap row under the
# top vdd rail; the two vdd rails joined at both edges
set yA 39.0
box 0 0 0 0
# N row: mirror array (10/2 units, 2 fingers of 5, dummy fingers at the ends): V1 S S B R K S S;
# G and its replica V2 at L = 1; the stacked diode Bs and R's cascode Rc (gate ib), 2.5/0.5
D XA n 5 2 16 3.5 3.5 1
D XMNG n 5 1 4 $G(XA,x2) 3.5
D XMNV2 n 5 1 1 $G(XMNG,x2) 3.5
D XMNBs n 2.5 0.5 1 $G(XMNV2,x2) 3.5
D XMNRc n 2.5 0.5 1 $G(XMNBs,x2) 3.5
# P row: vbp array (25/2 units, 2 fingers of 12.5, dummies at the ends): S S R V S S; cascodes
# at L = 1 on vcp: Sc, and Rc, Vc beside it at Sc's finger; vcp diode K; the hold H on the left,
# in its own well (on `in`), 2.3 um clear of the vdd wells
set yP 23.4
D XB p 12.5 2 12 6.9 $yP 1
D XMPSc p 12.5 1 8 $G(XB,x2) $yP
D XMPRc p 12.5 1 2 $G(XMPSc,x2) $yP
D XMPVc p 12.5 1 2 $G(XMPRc,x2) $yP
D XMPK p 2 1 1 $G(XMPVc,x2) [expr {$G(XB,y2)-4.62}]
D XMPH p 4 1 1 1.02 [expr {$G(XB,y2)-6.62}]
# decap row: vbp to vdd, two 20/20 fingers, vcp to vdd, one
D XCDB p 20 20 2 4.6 [expr {$yA+3.4}]
D XCDC p 20 20 1 $G(XCDB,x2) [expr {$yA+3.4}]
set H [expr {ceil(($G(XCDB,y2)+3.5)*2)/2.0}]
set W [expr {ceil(max($G(XMNRc,x2), $G(XMPK,x2), $G(XCDC,x2))+3.0)}]
R m1 0 0 $W 3.0
R m1 0 $yA $W [expr {$yA+3.0}]
R m1 0 [expr {$H-3.0}] $W $H
R m1 0 $yA 1.0 $H
R m1 [expr {$W-1.0}] $yA $W $H
# buses (m2) bottom to top, all in the channel between the rows
set i 0
# (the lines that follow vdd on top, vbp the highest, over an n-well on vdd: their wires load
# vdd-following neighbours, not the substrate or the quiet lines)
foreach n {in ib nb nr v1 g vb vcp gs prs pvs vbp} {set Y($n,1) [expr {11.5+$i}]; incr i}
set body {XA vss XMNG vss XMNV2 vss XMNBs vss XMNRc vss XB vdd XMPSc vdd XMPRc vdd XMPVc vdd XMPK vdd XCDB vdd XCDC vdd XMPH in}
# connections {device terminal net channel}: terminal = stripe k, da/db (dummy's outer stripe),
# gN (gate riser at finger N), rb/rt (ring tie); channel 0 = the rail (vdd: the decaps' the top
# one, the P row's the one at yA)
set C {XA da vss 0 XA db vss 0 XB da vdd 0 XB db vdd 0}
foreach k {0 2 4 6 8 10 12 14 16} {lappend C XA $k vss 0}
foreach k {1 3 5 7 9 11 13 15} n {v1 in in nb nr vcp in in} {lappend C XA $k $n 1}
foreach k {0 1 2 3 4} n {in g in g in} {lappend C XMNG $k $n 1}
lappend C XMNG g0 vb 1 XMNG rb vss 0 XMNV2 0 vb 1 XMNV2 1 v1 1 XMNV2 rb vss 0
lappend C XMNBs 0 ib 1 XMNBs 1 nb 1 XMNBs rb vss 0
lappend C XMNRc 0 nr 1 XMNRc 1 vbp 1 XMNRc g0 ib 1 XMNRc rb vss 0
foreach k {0 2 4 6 8 10 12} {lappend C XB $k vdd 0}
foreach k {1 3 5 7 9 11} n {gs gs prs pvs gs gs} {lappend C XB $k $n 1}
lappend C XB g4 vbp 1
foreach k {0 1 2 3 4 5 6 7 8} n {gs g gs g gs g gs g gs} {lappend C XMPSc $k $n 1}
lappend C XMPSc g0 vcp 1 XMPSc rt vdd 0
lappend C XMPRc 0 prs 1 XMPRc 1 vbp 1 XMPRc 2 prs 1 XMPRc g0 vcp 1 XMPRc rt vdd 0
lappend C XMPVc 0 pvs 1 XMPVc 1 vb 1 XMPVc 2 pvs 1 XMPVc g0 vcp 1 XMPVc rt vdd 0
lappend C XMPK 0 vcp 1 XMPK 1 vdd 0
lappend C XMPH 0 vss 0 XMPH 1 in 1 XMPH g0 vb 1
lappend C XCDB 0 vdd 0 XCDB 1 vdd 0 XCDB 2 vdd 0 XCDC 0 vdd 0 XCDC 1 vdd 0
# gate bars (li): {device first-finger last-finger left-extension}; diodes: drain stripe to its gate bar
foreach {d f0 f1 e} {XA 0 1 0 XA 2 15 0 XMNG 0 3 0 XMNV2 0 0 0.31 XMNBs 0 0 0.31 XMNRc 0 0 0 XB 0 11 0 XMPSc 0 7 0 XMPRc 0 1 0 XMPVc 0 1 0 XMPK 0 0 0.31 XMPH 0 0 0 XCDB 0 1 0 XCDC 0 0 0} {
    set xs $G($d,xs); set gy $G($d,gy)
    R li [expr {[lindex $xs $f0]+0.145-$e}] [expr {$gy-0.085}] [expr {[lindex $xs [expr {$f1+1}]]-0.145}] [expr {$gy+0.085}]
}
foreach {d k} {XA 1 XA 7 XMNV2 0 XMNBs 0 XMPK 0} {R mcon [lindex $G($d,xs) $k] $G($d,gy)}
# dummies: gate onto the outer stripe, which goes to the body with the sources
foreach d {XA XB} {
    lassign $G($d,dx) xa xb
    set xs $G($d,xs); set gy $G($d,gy)
    R li [expr {$xa-0.165}] [expr {$gy-0.085}] [expr {[lindex $xs 0]-0.145}] [expr {$gy+0.085}]
    R li [expr {[lindex $xs end]+0.145}] [expr {$gy-0.085}] [expr {$xb+0.165}] [expr {$gy+0.085}]
    foreach x [list $xa $xb] {
        R mcon $x $gy
        if {$G($d,n) eq "n"} {R m1 [expr {$x-0.115}] $G($d,top) [expr {$x+0.115}] [expr {$gy+0.145}]
        } else {R m1 [expr {$x-0.115}] [expr {$gy-0.145}] [expr {$x+0.115}] $G($d,bot)}
    }
}
set used {}
# risers (m1) to the buses or rails; a source on its body ties the ring it crosses
foreach {d k n ch} $C {
    set xs $G($d,xs)
    set y1 [expr {$ch == 0 ? ($n eq "vss" ? 2.9 : ($d in {XCDB XCDC} ? $H-2.9 : $yA+0.1)) : $Y($n,$ch)}]
    set dir [expr {$y1 > $G($d,top) ? 1 : -1}]
    if {[string index $k 0] eq "g"} {
        set f [string range $k 1 end]
        set x [expr {([lindex $xs $f]+[lindex $xs [expr {$f+1}]])/2.0}]
        set y0 [expr {$G($d,gy)-$dir*0.145}]
        R mcon $x $G($d,gy)
    } elseif {[string index $k 0] eq "r"} {
        set f [string range $k 2 end]
        set x [expr {$f eq "" ? $G($d,cx) : ([lindex $xs $f]+[lindex $xs [expr {$f+1}]])/2.0}]
        set ry $G($d,[string range $k 0 1])
        set y0 [expr {$ry-$dir*0.145}]
        R mcon $x $ry
    } else {
        set x [expr {$k eq "da" ? [lindex $G($d,dx) 0] : ($k eq "db" ? [lindex $G($d,dx) 1] : [lindex $xs $k])}]
        set y0 [expr {$dir > 0 ? $G($d,top) : $G($d,bot)}]
        if {$n eq [dict get $body $d]} {R mcon $x [expr {$dir > 0 ? $G($d,rt) : $G($d,rb)}]}
    }
    if {$ch > 0} {
        set y1 [expr {$y1+$dir*0.2}]
        R via1 $x $Y($n,$ch)
        lappend X($n,$ch) $x
    }
    R m1 [expr {$x-0.115}] [expr {min($y0,$y1)}] [expr {$x+0.115}] [expr {max($y0,$y1)}]
    foreach {x2 ya yb n2 c2} $used {
        if {$n2 ne $n && abs($x2-$x) < 0.385 && !($yb < min($y0,$y1)-0.15 || $ya > max($y0,$y1)+0.15)} {puts "CLASH $d $k $n at $x [expr {min($y0,$y1)}]-[expr {max($y0,$y1)}] with $n2 $x2 $ya-$yb"}
        # the same bus reached from both sides close by: one pad for both
        if {$n2 eq $n && $c2 == $ch && $ch > 0 && abs($x2-$x) < 0.6} {R m1 [expr {min($x,$x2)-0.13}] [expr {$Y($n,$ch)-0.25}] [expr {max($x,$x2)+0.13}] [expr {$Y($n,$ch)+0.25}]}
    }
    lappend used $x [expr {min($y0,$y1)}] [expr {max($y0,$y1)}] $n $ch
}
# n-well under the upper buses, joined to the P row's wells (vdd), 2.8 um clear of the hold's
R nwell 7.4 [expr {$Y(vcp,1)-0.5}] [expr {$G(XMPK,x2)-0.5}] [expr {$yP+1.0}]
# decap gates: a via stack on the gate bar, m3 down to the line's bus (clear of Cp's plate)
foreach {d n xv} {XCDB vbp 24.0 XCDC vcp 62.0} {
    set gy $G($d,gy)
    R mcon $xv $gy
    R via1 $xv $gy
    R via2 $xv $gy
    R m3 [expr {$xv-0.2}] $Y($n,1) [expr {$xv+0.2}] $gy
    R via2 $xv $Y($n,1)
    lappend X($n,1) $xv
}
# Cp: 17.5 x 17.5 MIM over the right of the N row; bottom plate to vss at the rail, top plate (m4) left to g
set xm 40.5
box [expr {round($xm*200)}] 40 [expr {round($xm*200)}] 40
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCP w 17.5 l 17.5
cellname rename [instance list celldef XCP] zv_tia_XCP
select cell XCP
move to [expr {round($xm*200)}] 40
select clear
R via2 [expr {$xm+19.0}] 1.0
R m2 [expr {$xm+18.2}] 0.8 [expr {$xm+19.0}] 1.2
R via1 [expr {$xm+18.3}] 1.0
R m4 [expr {$xm-2.6}] [expr {$Y(g,1)-0.3}] [expr {$xm+1.0}] [expr {$Y(g,1)+0.3}]
R via3 [expr {$xm-2.25}] $Y(g,1)
R m3 [expr {$xm-2.6}] [expr {$Y(g,1)-0.23}] [expr {$xm-1.4}] [expr {$Y(g,1)+0.23}]
R via2 [expr {$xm-1.7}] $Y(g,1)
lappend X(g,1) [expr {$xm-1.7}]
# buses, and pins at the edges: in, ib on the left, g on the right
lappend X(in,1) 0.3; lappend X(ib,1) 0.3; lappend X(g,1) [expr {$W-0.3}]
foreach key [array names Y] {
    R m2 [expr {[tcl::mathfunc::min {*}$X($key)]-0.3}] [expr {$Y($key)-0.25}] [expr {[tcl::mathfunc::max {*}$X($key)]+0.3}] [expr {$Y($key)+0.25}]
}
foreach {n x1 y1} [list in 0 [expr {$Y(in,1)+0.25-2}] ib 0 [expr {$Y(ib,1)-0.25}] g [expr {$W-2}] [expr {$Y(g,1)-1}]] {
    R m2 $x1 $y1 [expr {$x1+2}] [expr {$y1+2}]
    label $n c m2
    port make
}
R m1 0 0 $W 3.0
label vss c m1
port make
R m1 0 [expr {$H-3.0}] $W $H
label vdd c m1
port make
select top cell
puts "zv_tia bbox [box values]"
save zv_tia
writeall force
quit -noprompt
