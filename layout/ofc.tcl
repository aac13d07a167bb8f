# zv_ofc (ip/ofc.spice): zv_ccii_core and zv_tia below, zv_ccii_bias and zv_cfol above, m3/m4 wires between.
drc off
snap internal
cd build/layout
# cells as they are now: their size, and their ports (met2) read from the saved .mag
proc pins {cell} {
    # port labels of CELL.mag as name -> {x1 y1 x2 y2} (um, the cell's own coordinates)
    set f [open $cell.mag]; set lines [split [read $f] \n]; close $f
    set out {}
    # file units: lambda (0.01 um) times the magscale ratio
    set u 100.0
    foreach l $lines {if {[lindex $l 0] eq "magscale"} {set u [expr {100.0*[lindex $l 2]/[lindex $l 1]}]}}
    for {set i 0} {$i < [llength $lines]-1} {incr i} {
        set l [lindex $lines $i]
        if {[lindex [lindex $lines [expr {$i+1}]] 0] ne "port"} continue
        if {[lindex $l 0] eq "rlabel"} {
            lassign $l - lay x1 y1 x2 y2 - name
        } elseif {[lindex $l 0] eq "flabel"} {
            lassign $l - lay - x1 y1 x2 y2; set name [lindex $l end]
        } else continue
        if {$lay in {metal2 m2}} {dict set out $name [lmap v [list $x1 $y1 $x2 $y2] {expr {$v/$u}}]}
    }
    return $out
}
set cells {XCC zv_ccii_core XCB zv_ccii_bias XTIA zv_tia XFOL zv_cfol}
foreach {i c} $cells {
    if {![file exists $c.mag]} {puts "MISSING $c"; set BB($i) {0 0 120 100}; set P($i) {}; continue}
    load $c
    select top cell
    set BB($i) [lmap v [box values] {expr {$v/200.0}}]
    set P($i) [pins $c]
}
# built under a scratch name, saved as zv_ofc
load zv_ofc_build -silent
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
# nets between the cells {net {instance pin ...}}, and the top ports found on the cells
set NETS {ibf {XCC ibf XCB ibf} vcn1 {XCC vcn1 XCB vcn1} vcp1 {XCC vcp1 XCB vcp1} vbp {XCC vbp XCB vbp}
          nc {XCC nc XCB nc} pc {XCC pc XCB pc} dn {XCC dn XCB dn} dp {XCC dp XCB dp}
          zc {XCB z XTIA in} ibt {XCB ibt XTIA ib} ibo {XCB ibo XFOL ib} g {XTIA g XFOL g}}
set PORTS {y {XCC y} x {XCC x} w {XFOL w} z {XFOL z} ze {XFOL ze} ib {XCB ib} tp {XCB tp} tn {XCB tn}}
# which edge each routed pin is on; gaps sized for one m4 column (1.2 um) per pin
foreach {n l} $NETS {
    foreach {i p} $l {
        if {![dict exists $P($i) $p]} {puts "NOPIN $i $p"; continue}
        lassign [dict get $P($i) $p] x1 y1 x2 y2
        lassign $BB($i) b1 c1 b2 c2
        set s [expr {abs($x1-$b1) < 0.01 ? "l" : (abs($x2-$b2) < 0.01 ? "r" : (abs($y1-$c1) < 6 ? "b" : "t"))}]
        lappend E($i,$s) $n $p
    }
}
proc cnt {key} {upvar E E; expr {[info exists E($key)] ? [llength $E($key)]/2 : 0}}
set gA [expr {([cnt XCC,r]+[cnt XTIA,l])*1.2+5}]
set gB [expr {([cnt XCB,r]+[cnt XFOL,l])*1.2+5}]
set nl [llength [lsort -unique [concat [expr {[info exists E(XCC,l)] ? [dict keys $E(XCC,l)] : {}}] [expr {[info exists E(XCB,l)] ? [dict keys $E(XCB,l)] : {}}]]]]
set ych [expr {max([lindex $BB(XCC) 3]-[lindex $BB(XCC) 1], [lindex $BB(XTIA) 3]-[lindex $BB(XTIA) 1])+2.5}]
set y0 [expr {$ych+[llength [dict keys $NETS]]*1.2+4.0}]
set org(XCC) [list 0 0]
set org(XTIA) [list [expr {[lindex $BB(XCC) 2]-[lindex $BB(XCC) 0]+$gA}] 0]
set org(XCB) [list 0 $y0]
set org(XFOL) [list [expr {[lindex $BB(XCB) 2]-[lindex $BB(XCB) 0]+$gB}] $y0]
foreach {i c} $cells {
    # place: the lower-left corner of the bounding box at org; pins and box moved with it
    lassign $org($i) ox oy
    lassign $BB($i) b1 c1 b2 c2
    set dx [expr {$ox-$b1}]; set dy [expr {$oy-$c1}]
    set BB($i) [list $ox $oy [expr {$b2+$dx}] [expr {$c2+$dy}]]
    set q {}
    dict for {p r} $P($i) {dict set q $p [list [expr {[lindex $r 0]+$dx}] [expr {[lindex $r 1]+$dy}] [expr {[lindex $r 2]+$dx}] [expr {[lindex $r 3]+$dy}]]}
    set P($i) $q
    if {![file exists $c.mag]} continue
    box [expr {round($ox*200)}] [expr {round($oy*200)}] [expr {round($ox*200)}] [expr {round($oy*200)}]
    getcell $c
    identify $i
    select clear
    puts "placed $i $c at $BB($i)"
}
# channel tracks (m3) between the rows, one per net
set k 0
foreach n [dict keys $NETS] {set T($n) [expr {$ych+1.5+$k*1.2}]; incr k}
# each pin: via2 on the pin, m3 out to its own column, m4 to the net's track
set used {}
set COL {}
foreach key [array names E] {
    lassign [split $key ,] i s
    # the left edges of both ccii cells share one column per net
    set grp [expr {$s eq "l" && $i in {XCC XCB} ? "L" : $key}]
    foreach {n p} $E($key) {
        if {![dict exists $COL $grp $n]} {dict set COL $grp $n [expr {[dict exists $COL $grp] ? [dict size [dict get $COL $grp]] : 0}]}
        set j [dict get $COL $grp $n]
        lassign [dict get $P($i) $p] x1 y1 x2 y2
        lassign $BB($i) b1 c1 b2 c2
        set px [expr {($x1+$x2)/2.0}]; set py [expr {($y1+$y2)/2.0}]
        if {$s eq "l"} {set px [expr {$x1+0.5}]; set cx [expr {$b1-1.5-$j*1.2}]}
        if {$s eq "r"} {set px [expr {$x2-0.5}]; set cx [expr {$b2+1.5+$j*1.2}]}
        if {$s in {b t}} {set cx $px}
        R via2 $px $py
        if {$s in {l r}} {
            R m3 [expr {min($px,$cx)-0.25}] [expr {$py-0.25}] [expr {max($px,$cx)+0.25}] [expr {$py+0.25}]
        }
        R via3 $cx $py
        R m4 [expr {$cx-0.25}] [expr {min($py,$T($n))-0.25}] [expr {$cx+0.25}] [expr {max($py,$T($n))+0.25}]
        R via3 $cx $T($n)
        lappend X($n) $cx
        foreach {x2 ya yb n2} $used {
            if {$n2 ne $n && abs($x2-$cx) < 0.9 && !($yb < min($py,$T($n))-0.5 || $ya > max($py,$T($n))+0.5)} {puts "CLASH $i $p $n at $cx with $n2"}
        }
        lappend used $cx [expr {min($py,$T($n))}] [expr {max($py,$T($n))}] $n
    }
}
foreach n [array names X] {
    R m3 [expr {[tcl::mathfunc::min {*}$X($n)]-0.25}] [expr {$T($n)-0.25}] [expr {[tcl::mathfunc::max {*}$X($n)]+0.25}] [expr {$T($n)+0.25}]
}
# supplies (m1): vss of both rows joined on the left, vdd of each row joined in the gaps, both rows on the right
set xl [expr {-1.5-$nl*1.2-2.0}]
set xr [expr {max([lindex $BB(XTIA) 2],[lindex $BB(XFOL) 2])+[cnt XTIA,r]*1.2+4.0}]
R m1 [expr {$xl-2}] 0 $xl [expr {$y0+3}]
R m1 $xl 0 [lindex $BB(XTIA) 0] 3
R m1 $xl $y0 [lindex $BB(XFOL) 0] [expr {$y0+3}]
foreach {a b} {XCC XTIA XCB XFOL} {
    set xa [expr {[lindex $BB($a) 2]+0.8}]
    set ta [lindex $BB($a) 3]; set tb [lindex $BB($b) 3]
    R m1 $xa [expr {min($ta,$tb)-3}] [expr {$xa+2}] [expr {max($ta,$tb)}]
    R m1 [lindex $BB($a) 2] [expr {$ta-3}] $xa $ta
    R m1 $xa [expr {$tb-3}] [lindex $BB($b) 0] $tb
}
R m1 $xr [expr {[lindex $BB(XTIA) 3]-3}] [expr {$xr+2}] [lindex $BB(XFOL) 3]
R m1 [lindex $BB(XTIA) 2] [expr {[lindex $BB(XTIA) 3]-3}] $xr [lindex $BB(XTIA) 3]
R m1 [lindex $BB(XFOL) 2] [expr {[lindex $BB(XFOL) 3]-3}] $xr [lindex $BB(XFOL) 3]
# top ports: on met2 over the cells' pins; vdd and vss on the straps
foreach {n l} $PORTS {
    lassign $l i p
    if {![dict exists $P($i) $p]} {puts "NOPORT $n ($i $p)"; continue}
    lassign [dict get $P($i) $p] x1 y1 x2 y2
    R m2 $x1 $y1 $x2 $y2
    label $n c m2
    port make
}
R m1 [expr {$xl-2}] 0 $xl [expr {$y0+3}]
label vss c m1
port make
R m1 $xr [expr {[lindex $BB(XTIA) 3]-3}] [expr {$xr+2}] [lindex $BB(XFOL) 3]
label vdd c m1
port make
select top cell
puts "zv_ofc bbox [lmap v [box values] {expr {$v/200.0}}]"
save zv_ofc
gds write zv_ofc.gds
quit -noprompt
