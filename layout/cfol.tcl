# zv_cfol (ip/cfol.spice): vss N row, island row (deep n-well with na and w p-wells; pa and w n-wells), vdd P row.
drc off
snap internal
cd build/layout
# built under a scratch name, saved as zv_cfol; device cells renamed zv_cfol_<instance>
load zv_cfol_build -silent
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
    cellname rename [instance list celldef $name] zv_cfol_$name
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
set W 87.0; set H 72.0
R m1 0 0 $W 3.0
R m1 0 [expr {$H-3.0}] $W $H
# vss N row, dummy fingers at the ends of each array: mirror array (10/2 units, 2 fingers of 5):
# SA SC SA B R SA SC SA; z mirror (12/1 units): Z2 Z2 Z1 Z2 Z2 Z2; beyond the island row's
# reach (their risers cross its channel), z-enable switch MNZs and inverter MNI
D XN n 5 2 16 3.5 3.5 1
D XZ n 6 1 12 $G(XN,x2) 3.5 1
D XMNZs n 5 0.5 1 78.0 3.5
D XMNI n 1 0.5 1 $G(XMNZs,x2) 3.5
# island row: deep n-well (p-well na: MNf MNd1 MNd1 MNf | n-well divider | p-well w: MNo x4 + MNo4, MNd2)
D XNA n 3.75 0.5 8 4.23 27.53 1
set xd [expr {$G(XNA,x2)+0.5}]
D XNW n 5 0.5 10 [expr {$xd+2.0}] 27.53 1
D XMNd2 n 7.5 0.5 2 $G(XNW,x2) 27.53
set B [list 2.7 26.0 [expr {$G(XMNd2,x2)+1.53}] [expr {$G(XMNd2,y2)+1.53}]]
# n-well pa (MPd1 MPf MPf MPd1), n-well w (MPd2, MPo, MPo4)
D XPA p 6.25 0.5 8 [expr {[lindex $B 2]+7.52}] 27.53 1
D XMPd2 p 6.25 0.5 4 [expr {$G(XPA,x2)+2.0}] 27.53
D XMPo p 6.5 0.5 10 $G(XMPd2,x2) 27.53 1
D XMPo4 p 3.25 0.5 5 $G(XMPo,x2) 27.53
# vdd P row: vbp array (25/2 units, 2 fingers of 12.5): SA SC SA R SA SC SA; z mirror (30/1 units):
# Z2 Z2 Z1 Z2 Z2 Z2; MNo's drain diode MPDo; z-enable switch MPZs, inverter MPI
D XP p 12.5 2 14 3.5 50.8 1
D XPZ p 15 1 12 $G(XP,x2) 50.8 1
D XMPDo p 13 0.5 10 $G(XPZ,x2) 50.8
D XMPZs p 5 0.5 2 $G(XMPDo,x2) 50.8
D XMPI p 1 0.5 1 $G(XMPZs,x2) 50.8
box [expr {round([lindex $B 0]*200)}] [expr {round([lindex $B 1]*200)}] [expr {round([lindex $B 2]*200)}] [expr {round([lindex $B 3]*200)}]
sky130::mvdeep_nwell_draw
R nwell $xd [expr {[lindex $B 1]-0.55}] [expr {$xd+1.5}] [expr {[lindex $B 3]+0.55}]
# buses: channel 1 (under the island row) and channel 2 (over it), bottom to top
set i 0
foreach n {g ib na z zp pc vss vbp w pb zq zeb ze} {set Y($n,1) [expr {12.5+$i}]; incr i}
set i 0
foreach n {vdd zn nb nc pa vbp z nd zd ze zeb} {set Y($n,2) [expr {40.0+$i}]; incr i}
set body {XN vss XZ vss XMNZs vss XMNI vss XNA na XNW w XMNd2 w XPA pa XMPd2 w XMPo w XMPo4 w XP vdd XPZ vdd XMPDo vdd XMPZs vdd XMPI vdd}
# connections {device terminal net channel}: terminal = stripe k, gN (gate riser at finger N), rb/rbN (ring tie)
set C {XN da vss 0 XN db vss 0 XZ da vss 0 XZ db vss 0 XP da vdd 0 XP db vdd 0 XPZ da vdd 0 XPZ db vdd 0
        XNA da na 1 XNA db na 1 XNW da w 1 XNW db w 1 XPA da pa 2 XPA db pa 2 XMPo da w 1 XMPo db w 1}
foreach k {0 2 4 6 8 10 12 14 16} {lappend C XN $k vss 0}
foreach k {1 3 5 7 9 11 13 15} n {na pc na ib vbp na pc na} {lappend C XN $k $n 1}
foreach k {0 2 4 6 8 10 12} {lappend C XZ $k vss 0}
foreach k {1 3 5 7 9 11} n {z z zp z z z} {lappend C XZ $k $n 1}
lappend C XMNZs 0 zp 1 XMNZs 1 zq 1 XMNZs g0 ze 1 XMNZs rb vss 0
lappend C XMNI 0 vss 0 XMNI 1 zeb 1 XMNI g0 ze 1
foreach k {0 2 4 6 8} {lappend C XNA $k na 1}
foreach k {1 3 5 7} n {vdd nb nb vdd} {lappend C XNA $k $n 2}
lappend C XNA g0 g 1 XNA g6 g 1
foreach k {0 2 4 6 8 10} {lappend C XNW $k w 1}
foreach k {1 3 5 7 9} n {nd nd zd nd nd} {lappend C XNW $k $n 2}
lappend C XNW g0 nc 2 XMNd2 rb w 1 XMNd2 0 nb 2 XMNd2 1 nc 2 XMNd2 2 nb 2
foreach k {0 2 4 6 8} {lappend C XPA $k pa 2}
lappend C XPA 1 pb 1 XPA 3 vss 1 XPA 5 vss 1 XPA 7 pb 1 XPA g2 g 1
lappend C XMPd2 0 pb 1 XMPd2 2 pb 1 XMPd2 4 pb 1 XMPd2 1 pc 1 XMPd2 3 pc 1 XMPd2 rb0 w 1
foreach k {0 1 2 3 4 5 6 7 8 9 10} {lappend C XMPo $k [expr {$k % 2 ? "vss" : "w"}] 1}
lappend C XMPo g0 pc 1
foreach k {0 1 2 3 4 5} {lappend C XMPo4 $k [expr {$k % 2 ? "zq" : "w"}] 1}
lappend C XMPo4 g0 pc 1
foreach k {0 2 4 6 8 10 12 14} {lappend C XP $k vdd 0}
foreach k {1 3 5 7 9 11 13} n {pa nc pa vbp pa nc pa} {lappend C XP $k $n 2}
foreach k {0 2 4 6 8 10 12} {lappend C XPZ $k vdd 0}
foreach k {1 3 5 7 9 11} n {z z zn z z z} {lappend C XPZ $k $n 2}
foreach k {0 1 2 3 4 5 6 7 8 9 10} {lappend C XMPDo $k [expr {$k % 2 ? "nd" : "vdd"}] [expr {$k % 2 ? 2 : 0}]}
lappend C XMPZs 0 zn 2 XMPZs 1 zd 2 XMPZs 2 zn 2 XMPZs g0 zeb 2 XMPZs rt vdd 0
lappend C XMPI 0 vdd 0 XMPI 1 zeb 2 XMPI g0 ze 2
# gate bars (li): {device first-finger last-finger}, and diodes (drain stripe to its gate bar)
foreach {d f0 f1} {XN 0 15 XZ 0 11 XMNZs 0 0 XMNI 0 0 XMPDo 0 9 XMPZs 0 1 XMPI 0 0 XNA 0 1 XNA 2 5 XNA 6 7 XNW 0 9 XMNd2 0 1 XPA 0 1 XPA 2 5 XPA 6 7 XMPd2 0 3 XMPo 0 9 XMPo4 0 4 XP 0 13 XPZ 0 11} {
    set xs $G($d,xs); set gy $G($d,gy)
    R li [expr {[lindex $xs $f0]+0.145}] [expr {$gy-0.085}] [expr {[lindex $xs [expr {$f1+1}]]-0.145}] [expr {$gy+0.085}]
}
foreach {d k} {XN 7 XZ 5 XNA 3 XNA 5 XMNd2 1 XPA 1 XPA 7 XMPd2 1 XP 7 XPZ 5 XMPDo 1} {R mcon [lindex $G($d,xs) $k] $G($d,gy)}
# dummies: gate onto the outer stripe, which goes to the body with the sources
foreach d {XN XZ XNA XNW XPA XMPo XP XPZ} {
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
set FT [list vbp [expr {[lindex $B 2]+1.0}] z [expr {[lindex $B 2]+2.4}] ze [expr {[lindex $B 2]+4.4}] zeb [expr {[lindex $B 2]+5.8}]]
set used {}
foreach {n x} $FT {lappend used $x $Y($n,1) $Y($n,2) $n -1}
# risers (m1) to the buses or rails; a source on its body ties the ring it crosses
foreach {d k n ch} $C {
    set xs $G($d,xs)
    set y1 [expr {$ch == 0 ? ($n eq "vss" ? 2.9 : $H-2.9) : $Y($n,$ch)}]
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
# the deep n-well's tap ring on vdd where the vdd drains of the island row cross it
foreach {d k} {XNA 1 XNA 7} {R mcon [lindex $G($d,xs) $k] [expr {[lindex $B 3]+0.03}]}
# feed-throughs between the channels (vbp, z, ze, zeb) beside the deep n-well; vss and vdd buses strapped to the rails
foreach {n x} $FT {
    R m1 [expr {$x-0.115}] [expr {$Y($n,1)-0.2}] [expr {$x+0.115}] [expr {$Y($n,2)+0.2}]
    R via1 $x $Y($n,1); R via1 $x $Y($n,2)
    lappend X($n,1) $x; lappend X($n,2) $x
}
R m1 0.8 2.9 1.3 [expr {$Y(vss,1)+0.2}]
R via1 1.05 $Y(vss,1); lappend X(vss,1) 1.05
R m1 0.8 [expr {$Y(vdd,2)-0.2}] 1.3 [expr {$H-2.9}]
R via1 1.05 $Y(vdd,2); lappend X(vdd,2) 1.05
# buses and pins: g, ib on the left, w, z, ze on the right
lappend X(g,1) 0.3; lappend X(ib,1) 0.3; lappend X(w,1) [expr {$W-0.3}]; lappend X(z,1) [expr {$W-0.3}]; lappend X(ze,1) [expr {$W-0.3}]
foreach key [array names Y] {
    R m2 [expr {[tcl::mathfunc::min {*}$X($key)]-0.3}] [expr {$Y($key)-0.25}] [expr {[tcl::mathfunc::max {*}$X($key)]+0.3}] [expr {$Y($key)+0.25}]
}
foreach {n x1 y1} [list g 0 [expr {$Y(g,1)+0.25-2}] ib 0 [expr {$Y(ib,1)-0.25}] z [expr {$W-2}] [expr {$Y(z,1)+0.25-2}] w [expr {$W-2}] [expr {$Y(w,1)-0.25}] ze [expr {$W-2}] [expr {$Y(ze,1)-0.25}]] {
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
puts "zv_cfol bbox [box values]"
save zv_cfol
writeall force
quit -noprompt
