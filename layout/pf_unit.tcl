# Layout of the filter slice

namespace eval lay {

variable top ""
variable dev
variable anchor {}
variable track {}
variable reach {}
variable risers {}
variable block
variable inst

# ---------------------------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------------------------

# A length in um on the 5 nm grid, as Magic takes it
proc um {v} {
    return [format %.3fum [expr {round($v * 200.0) / 200.0}]]
}

# Start drawing a cell, with no device, anchor, track or riser of the last one
proc begin {cell} {
    variable top
    variable dev
    variable anchor
    variable track
    variable reach
    variable risers
    variable block
    variable inst
    set top $cell
    array unset dev
    array unset inst
    set anchor {}
    set track {}
    set reach {}
    set risers {}
    set block($cell) [dict create pins {} tracks {} xl 0 xr 0]
    load $cell -quiet
    snap internal
}

# Close the cell: report clashing risers and leave the whole cell selected
proc finish {} {
    check_risers
    select top cell
}

# Paint a box, corners in either order; with op erase, clear it
proc rect {layer x1 y1 x2 y2 {op paint}} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    $op $layer
}

# Wire between two centres; ext carries its ends past them, and the default covers a via1 pad
proc hwire {layer y x1 x2 {w 0.26} {ext 0.16}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $ext}] [expr {$y - $h}] [expr {max($x1, $x2) + $ext}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.3} {ext 0.16}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $ext}] [expr {$x + $h}] [expr {max($y1, $y2) + $ext}]
}

# Via1 with 0.26 um pads of metal1 and metal2, each stretched along its wire (h or v) to reach
proc via1 {x y {m1 v} {m2 h} {reach 0.16}} {
    foreach layer {m1 m2} along [list $m1 $m2] {
        if {$along eq "h"} {
            rect $layer [expr {$x - $reach}] [expr {$y - 0.13}] [expr {$x + $reach}] [expr {$y + 0.13}]
        } else {
            rect $layer [expr {$x - 0.13}] [expr {$y - $reach}] [expr {$x + 0.13}] [expr {$y + $reach}]
        }
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Via2 w wide, its metal2 pad stretched along its wire (h or v), its metal3 pad just over the cut
proc via2 {x y {m2 h} {w 0.28}} {
    set h [expr {max($w / 2.0, 0.14)}]
    if {$m2 eq "h"} {
        rect m2 [expr {$x - $h - 0.045}] [expr {$y - 0.14}] [expr {$x + $h + 0.045}] [expr {$y + 0.14}]
    } else {
        rect m2 [expr {$x - $h}] [expr {$y - 0.19}] [expr {$x + $h}] [expr {$y + 0.19}]
    }
    rect m3 [expr {$x - $h - 0.025}] [expr {$y - 0.165}] [expr {$x + $h + 0.025}] [expr {$y + 0.165}]
    rect via2 [expr {$x - $h}] [expr {$y - 0.14}] [expr {$x + $h}] [expr {$y + 0.14}]
}

# Via3 on 0.6 um square pads of metal3 and metal4, as wide as a metal4 strap
proc via3 {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Vias from metal<from> up to metal<to> on one spot; a via3 over a via2 sits 0.6 um above it
proc stack {x y from to} {
    if {$from <= 1 && $to >= 2} {
        via1 $x $y
    }
    if {$from <= 2 && $to >= 3} {
        via2 $x $y
    }
    if {$to >= 4} {
        if {$from <= 2} {
            via3 $x [expr {$y + 0.6}]
            rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.9}]
        } else {
            via3 $x $y
        }
    }
}

# Label a port of the cell on metal, over a box or a 0.14 um square at a point
# Its centre is kept, for the top to find it.
proc pin {name layer x1 y1 {x2 ""} {y2 ""}} {
    variable top
    variable block
    if {$x2 eq ""} {
        lassign [list [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]] x1 y1 x2 y2
    }
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    dict set block($top) pins $name [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Devices

# Draw a kit device (type without the sky130_fd_pr__ prefix) into a cell of its own, as the
# generator centres it, and return its outline
proc device {name type params} {
    variable top
    set cell ${top}_[string tolower $name]
    set type sky130_fd_pr__$type
    load $cell -quiet
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    # The outline the generator sets, else the cell's own box
    set outline {}
    foreach prop [property] {
        if {[lindex $prop 0] eq "FIXED_BBOX"} {
            set outline [lrange $prop 1 4]
        }
    }
    if {$outline eq ""} {
        select top cell
        set outline [box values]
    }
    set outline [lmap v $outline {expr {$v / 200.0}}]
    load $top -quiet
    return $outline
}

# Place a cell as instance name with its origin at (x, y), turned by orient (0, 90, v or h),
# and return the placed instance's box
proc place {cell name x y {orient 0}} {
    variable inst
    set inst($name) [list $cell $x $y $orient]
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $name
    return [lmap v [box values] {expr {$v / 200.0}}]
}

# Outline of a cell turned by orient about its origin
proc turn {outline orient} {
    lassign $outline xl yb xr yt
    switch -- $orient {
        0 {return $outline}
        90 {return [list $yb [expr {-$xr}] $yt [expr {-$xl}]]}
        v {return [list $xl [expr {-$yt}] $xr [expr {-$yb}]]}
        h {return [list [expr {-$xr}] $yb [expr {-$xl}] $yt]}
    }
    error "turn: orientation $orient"
}

# Origin that puts a corner of the outline at (x, y): l, c or r, then b, c or t; "" is the origin
proc align {outline corner x y} {
    if {$corner eq ""} {
        return [list $x $y]
    }
    lassign $outline xl yb xr yt
    switch [string index $corner 0] {
        l {set ox [expr {$x - $xl}]}
        r {set ox [expr {$x - $xr}]}
        c {set ox [expr {$x - ($xl + $xr) / 2.0}]}
    }
    switch [string index $corner 1] {
        b {set oy [expr {$y - $yb}]}
        t {set oy [expr {$y - $yt}]}
        c {set oy [expr {$y - ($yb + $yt) / 2.0}]}
    }
    return [list $ox $oy]
}

# Draw and place a kit device, its origin (or the named corner of its outline) at (x, y)
# The device is kept with its parameters, origin x y, placed box bbox and outline for the
# helpers below; its outline in the cell is returned.
proc put {name type x y params {corner ""} {orient 0}} {
    variable top
    variable dev
    set outline [turn [device $name $type $params] $orient]
    lassign [align $outline $corner $x $y] ox oy
    set bbox [place ${top}_[string tolower $name] $name $ox $oy $orient]
    lassign $outline xl yb xr yt
    set outline [list [expr {$ox + $xl}] [expr {$oy + $yb}] [expr {$ox + $xr}] [expr {$oy + $yt}]]
    set dev($name) [dict merge $params [dict create type $type x $ox y $oy bbox $bbox outline $outline]]
    return $outline
}

# A kept value of a placed device: w, l, nf, x, y, bbox, outline, ...
proc par {name key} {
    variable dev
    return [dict get $dev($name) $key]
}

# Box around the named devices (bbox as placed, or the generator's outline), grown by margin
proc span {names {key bbox} {margin 0}} {
    set boxes [lmap name $names {par $name $key}]
    return [list [expr {[tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 0}]] - $margin}] \
        [expr {[tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 1}]] - $margin}] \
        [expr {[tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 2}]] + $margin}] \
        [expr {[tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 3}]] + $margin}]]
}

# Finger pitch of a transistor
proc pitch {name} {
    return [expr {[par $name l] + 0.29}]
}

# Source/drain stripe k and finger j of a transistor
proc sx {name k} {
    return [expr {[par $name x] + ($k - [par $name nf] / 2.0) * [pitch $name]}]
}

proc fx {name j} {
    return [expr {[par $name x] + ($j + 0.5 - [par $name nf] / 2.0) * [pitch $name]}]
}

# Guard ring side, -1 left or 1 right
proc ringx {name side} {
    return [expr {[par $name x] + $side * ([par $name nf] / 2.0 * [pitch $name] + 0.57)}]
}

# Gate contact row, 1 top or -1 bottom, and a via spot just off the stripes
proc pady {name side} {
    return [expr {[par $name y] + $side * ([par $name w] / 2.0 + 0.275)}]
}

proc gvia {name side} {
    return [expr {[pady $name $side] + $side * 0.08}]
}

# Transistor with one gate net per finger and one net per source/drain stripe
# Stripes of a net are strapped on metal2 across the diffusion, with two vias a stripe where
# the strap is 0.9 um or more high. The first gate net is joined on the top contacts, the second
# on the bottom ones: on metal1 if its fingers are adjacent, else on metal2. The guard ring sides
# (rt, rb), the straps (net) and the gate joins (g:net) are kept as anchors for tap.
proc mos {name type corner x y w l gates stripes {heights {}}} {
    variable anchor
    set nf [llength $gates]
    lassign [put $name $type $x $y [list w $w l $l nf $nf viagt 100 viagb 100] $corner] xl yb xr yt
    set cy [par $name y]
    dict set anchor $name:rt [list m1 $yt $xl $xr]
    dict set anchor $name:rb [list m1 $yb $xl $xr]

    # Strap the stripes
    set nets {}
    foreach net $stripes {
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    set n [llength $nets]
    set step [expr {$n > 1 ? min(1.2, ($w - 0.4) / ($n - 1)) : 0}]
    foreach net $nets {
        set k [lsearch $nets $net]
        set ys [expr {$cy + ($k - ($n - 1) / 2.0) * $step}]
        set hs [expr {[dict exists $heights $net] ? [dict get $heights $net] : 0.4}]
        set xs {}
        foreach s [lsearch -all $stripes $net] {
            set xk [sx $name $s]
            if {$hs >= 0.9} {
                via1 $xk [expr {$ys - 0.3}] v v 0.18
                via1 $xk [expr {$ys + 0.3}] v v 0.18
            } else {
                via1 $xk $ys v v 0.18
            }
            lappend xs $xk
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]
        rect m2 $x1 [expr {$ys - $hs / 2.0}] $x2 [expr {$ys + $hs / 2.0}]
        dict set anchor $name:$net [list m2 $ys $x1 $x2 $hs]
    }

    # Join the gates
    set gnets {}
    foreach net $gates {
        if {$net ni $gnets} {
            lappend gnets $net
        }
    }
    foreach net $gnets {
        set side [expr {$net eq [lindex $gnets 0] ? 1 : -1}]
        set yg [pady $name $side]
        set fingers [lsearch -all $gates $net]
        set first [lindex $fingers 0]
        set last [lindex $fingers end]
        set x1 [expr {[fx $name $first] - $l / 2.0 + 0.02}]
        set x2 [expr {[fx $name $last] + $l / 2.0 - 0.02}]
        if {$last - $first + 1 == [llength $fingers]} {
            rect m1 $x1 [expr {$yg - 0.115}] $x2 [expr {$yg + 0.115}]
            dict set anchor $name:g:$net [list m1 $yg $x1 $x2]
        } else {
            foreach f $fingers {
                via1 [fx $name $f] $yg h h 0.18
            }
            rect m2 $x1 [expr {$yg - 0.2}] $x2 [expr {$yg + 0.2}]
            dict set anchor $name:g:$net [list m2 $yg $x1 $x2 0.4]
        }
    }

    # Widen a short-gate bottom contact that is left on its own, to meet the metal1 area rule
    if {[llength $gnets] == 1 && $l < 0.5} {
        set yg [pady $name -1]
        set cx [par $name x]
        rect m1 [expr {$cx - 0.2}] [expr {$yg - 0.115}] [expr {$cx + 0.2}] [expr {$yg + 0.115}]
    }
    return [list $xl $yb $xr $yt]
}

# High-sheet poly resistor, count strips side by side, turned to lie along x
# The metal1 end pads of strip k are kept as anchors name:k:w and name:k:e.
proc res {name corner x y w l {count 1}} {
    variable anchor
    set outline [put $name res_high_po_0p35 $x $y [list w $w l $l nx $count] $corner 90]
    set cx [par $name x]
    set cy [par $name y]
    set pitch [expr {$w + 0.48}]
    set e1 [expr {$l / 2.0 - 0.055}]
    set e2 [expr {$l / 2.0 + 2.05}]
    for {set k 0} {$k < $count} {incr k} {
        set yk [expr {$cy + ($k - ($count - 1) / 2.0) * $pitch}]
        dict set anchor $name:$k:w [list m1 $yk [expr {$cx - $e2}] [expr {$cx - $e1}]]
        dict set anchor $name:$k:e [list m1 $yk [expr {$cx + $e1}] [expr {$cx + $e2}]]
    }
    return $outline
}

# MIM capacitor of w by l, its origin at (x, y)
# The metal4 top plate is taken out past the metal3 bottom plate to a via3, below it (side -1)
# or above it (1), and the two plates are kept as anchors name:top and name:bot on metal3.
proc mim {name x y w l {side -1}} {
    variable anchor
    set outline [put $name cap_mim_m3_1 $x $y [list w $w l $l]]
    set xt [expr {$x - $w / 2.0 + 2.0}]
    set ye [expr {$y + $side * $l / 2.0}]
    rect m4 [expr {$xt - 0.5}] [expr {$ye - $side * 0.5}] [expr {$xt + 0.5}] [expr {$ye + $side * 2.0}]
    via3 $xt [expr {$ye + $side * 1.8}]
    dict set anchor $name:top [list m3 [expr {$ye + $side * 1.8}] 0 0]
    dict set anchor $name:bot [list m3 [expr {$ye + $side * 0.2}] 0 0]
    return $outline
}

# Deep n-well over a box, with n-well over all of it but the p-well islands of the named devices,
# so that each island is a well of its own; the ring is tied up to metal3 at x on its top side
proc isolate {x1 y1 x2 y2 names tiex} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::deep_nwell_draw
    rect nwell $x1 $y1 $x2 $y2
    foreach name $names {
        rect nwell {*}[par $name bbox] erase
    }
    set yt [expr {$y2 + 0.03}]
    rect locali [expr {$tiex - 0.2}] [expr {$yt - 0.085}] [expr {$tiex + 0.2}] [expr {$yt + 0.085}]
    rect viali [expr {$tiex - 0.085}] [expr {$yt - 0.085}] [expr {$tiex + 0.085}] [expr {$yt + 0.085}]
    stack $tiex $yt 1 3
    return [list $tiex $yt]
}

# Wiring by hand at a device

# Join the gate contacts of fingers j1 to j2 on metal1
# The bar is made tall enough to hold a via, so that no notch is left beside the contacts.
proc gatebar {name side {j1 0} {j2 ""}} {
    if {$j2 eq ""} {set j2 [expr {[par $name nf] - 1}]}
    set half [expr {[par $name l] / 2.0 - 0.02}]
    set y1 [expr {[pady $name $side] - $side * 0.115}]
    set y2 [expr {[gvia $name $side] + $side * 0.16}]
    rect m1 [expr {[fx $name $j1] - $half}] $y1 [expr {[fx $name $j2] + $half}] $y2
}

# Run the gate contact of finger j out to a via1 at height y
proc gateout {name j side y} {
    set x [fx $name $j]
    vwire m1 $x [pady $name $side] $y
    via1 $x $y
}

# Strap a list of stripes on metal2 at height y, out to the extra x positions
proc strap {name ks y args} {
    set xs {}
    foreach k $ks {
        set x [sx $name $k]
        via1 $x $y
        lappend xs $x
    }
    foreach x $args {lappend xs $x}
    hwire m2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# Tie both guard ring sides to a metal2 strap at height y
proc ringtie {name y} {
    via1 [ringx $name -1] $y
    via1 [ringx $name 1] $y
}

# Tie a dummy finger's gate to its outer stripe k on metal1
proc dummytie {name j k side} {
    set half [expr {[par $name l] / 2.0 - 0.02}]
    set y [pady $name $side]
    set xs [sx $name $k]
    set xg [fx $name $j]
    rect m1 [expr {min($xs - 0.115, $xg - $half)}] [expr {$y - 0.115}] [expr {max($xs + 0.115, $xg + $half)}] [expr {$y + 0.115}]
    set yw [expr {[par $name y] + $side * ([par $name w] / 2.0 - 0.2)}]
    rect m1 [expr {$xs - 0.115}] $y [expr {$xs + 0.115}] $yw
}

# Run stripe k of a small device out of its end to a via1 at height y
proc sdout {name k y} {
    set x [sx $name $k]
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [par $name y]
    via1 $x $y
}

# Join two metal1 anchors, one above the other, with a metal2 bar at x
proc link {key1 key2 x} {
    variable anchor
    set y1 [lindex [dict get $anchor $key1] 1]
    set y2 [lindex [dict get $anchor $key2] 1]
    via1 $x $y1
    via1 $x $y2
    vwire m2 $x $y1 $y2 0.26 0.13
}

# Wiring through a channel of metal2 tracks

# Stack one track per net up from y0, each h high with 0.4 um between; return the top
proc channel {y0 tracks} {
    variable track
    variable reach
    set track {}
    set reach {}
    set y $y0
    foreach {net h} $tracks {
        dict set track $net [list [expr {$y + $h / 2.0}] $h]
        set y [expr {$y + $h + 0.4}]
    }
    return $y
}

# Bring a terminal (an anchor) to its net's track: metal1 and metal2 run out to x, then a metal3
# riser w wide goes to the track
proc tap {key net x {w 0.4}} {
    variable anchor
    variable track
    variable reach
    variable risers
    lassign [dict get $anchor $key] layer y x1 x2 hs
    if {$layer eq "m1"} {
        if {$x < $x1 || $x > $x2} {
            rect m1 [expr {min($x, $x1)}] [expr {$y - 0.115}] [expr {max($x, $x2)}] [expr {$y + 0.115}]
        }
        via1 $x $y h v 0.18
    } elseif {$layer eq "m2" && ($x < $x1 || $x > $x2)} {
        if {$hs eq ""} {
            set hs 0.4
        }
        rect m2 [expr {min($x, $x1)}] [expr {$y - $hs / 2.0}] [expr {max($x, $x2)}] [expr {$y + $hs / 2.0}]
    }
    lassign [dict get $track $net] ty
    lappend risers [list $net [expr {$x - $w / 2.0}] [expr {$x + $w / 2.0}] [expr {min($y, $ty)}] [expr {max($y, $ty)}]]
    if {$layer ne "m3"} {
        via2 $x $y v [expr {$w - 0.12}]
    }
    rect m3 [expr {$x - $w / 2.0}] $y [expr {$x + $w / 2.0}] $ty
    via2 $x $ty v [expr {$w - 0.12}]
    dict lappend reach $net [expr {$x - $w / 2.0 - 0.1}] [expr {$x + $w / 2.0 + 0.1}]
}

# Several terminals of one device at offsets from its centre: {terminal net dx ?w?} each
proc taps {name list} {
    lassign [par $name outline] xl yb xr yt
    set cx [expr {($xl + $xr) / 2.0}]
    foreach item $list {
        lassign $item terminal net dx w
        if {$w eq ""} {
            set w 0.4
        }
        tap $name:$terminal $net [expr {$cx + $dx}] $w
    }
}

# Paint the tracks, each as far as its taps reach; ports run from xl to xr and are pinned at xl
proc tracks {ports xl xr} {
    variable top
    variable track
    variable reach
    variable block
    dict for {net t} $track {
        lassign $t y h
        if {$net in $ports} {
            set x1 $xl
            set x2 $xr
        } else {
            set x1 [tcl::mathfunc::min {*}[dict get $reach $net]]
            set x2 [tcl::mathfunc::max {*}[dict get $reach $net]]
        }
        rect m2 $x1 [expr {$y - $h / 2.0}] $x2 [expr {$y + $h / 2.0}]
        if {$net in $ports} {
            pin $net m2 $x1 [expr {$y - $h / 2.0}] [expr {$x1 + 0.4}] [expr {$y + $h / 2.0}]
        }
    }
    dict set block($top) tracks $track
    dict set block($top) xl $xl
    dict set block($top) xr $xr
}

# Report metal3 risers of different nets that come closer than 0.3 um
proc check_risers {} {
    variable risers
    foreach a $risers {
        foreach b $risers {
            lassign $a na ax1 ax2 ay1 ay2
            lassign $b nb bx1 bx2 by1 by2
            if {[string compare $na $nb] < 0 && $ax1 < $bx2 + 0.3 && $bx1 < $ax2 + 0.3 && $ay1 < $by2 + 0.3 && $by1 < $ay2 + 0.3} {
                puts "Riser clash: $a / $b"
            }
        }
    }
}

# Blocks in the top

# A point of a placed cell, in the cell it is placed in
proc xf {name x y} {
    variable inst
    lassign $inst($name) cell ox oy orient
    switch -- $orient {
        0 {return [list [expr {$ox + $x}] [expr {$oy + $y}]]}
        v {return [list [expr {$ox + $x}] [expr {$oy - $y}]]}
        h {return [list [expr {$ox - $x}] [expr {$oy + $y}]]}
    }
    error "xf: orientation $orient"
}

# A block's pin, track (y and height) or channel ends (left and right), in the top
proc pin_at {name pin} {
    variable inst
    variable block
    return [xf $name {*}[dict get $block([lindex $inst($name) 0]) pins $pin]]
}

proc track_at {name net} {
    variable inst
    variable block
    lassign [dict get $block([lindex $inst($name) 0]) tracks $net] y h
    return [list [lindex [xf $name 0 $y] 1] $h]
}

proc ends_at {name} {
    variable inst
    variable block
    set b $block([lindex $inst($name) 0])
    set x1 [lindex [xf $name [dict get $b xl] 0] 0]
    set x2 [lindex [xf $name [dict get $b xr] 0] 0]
    return [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]]
}

# ---------------------------------------------------------------------------------------------
# pf_ota: folded-cascode OTA with the two common-centroid input quads
# ---------------------------------------------------------------------------------------------

proc draw_pf_ota {} {
    begin pf_ota
    set tied {guard 1 viagl 100 viagr 100}
    set ring {guard 1}
    set small {guard 1 botc 0}

    # Ports sit on the west and east edges
    set west -23
    set east 28

    # Place the quads and tail copy
    # Each quad device is two 4.5/2 fingers set mirror-wise about its row's centre, so that every
    # device and every pair shares that centroid: dummy, QA1, QB1, QB2, QA2, QA2, QB2, QB1, QA1, dummy
    # in the CR1 row, and QA4, QB4, QB3, QA3 in the same places in the CR2 row. Stripes 2 and 8 carry
    # FX, 4 and 6 FY, the rest the row's source. The tail copies are two 1.25/2 fingers each, set the
    # same way. The rows sit one pitch east of x = 0 to keep their gate risers off the well tie, and
    # the tail copies half a pitch further, so that their risers fall between those of the CR2 row.
    set qx 2.29
    put R1 nfet_01v8_lvt $qx 0 [dict merge $tied {w 4.5 l 2 nf 10}]
    put R2 nfet_01v8_lvt $qx -8.5 [dict merge $tied {w 4.5 l 2 nf 10}]
    put TG nfet_01v8_lvt [expr {$qx + 1.145}] -16 [dict merge $tied {w 1.25 l 2 nf 8}]

    # Place the tail source, bias sink and servo pull
    put XTC nfet_01v8 -3 -25 [dict merge $tied {w 6.25 l 1 nf 2}]
    put XBR nfet_01v8 5.5 -26.5 [dict merge $small {w 0.42 l 2.4 nf 1}]
    put XFP nfet_01v8 13.5 -26.5 [dict merge $small {w 0.42 l 8 nf 1}]

    # Place the resistors with their top ends in line, XRD as five equal pieces in series
    set ry -7
    foreach {name x l} {XRS1 -14.1 15.48 XRDA -16.6 17.8 XRDB -19.1 17.8 XRDC -21.6 17.8
            XRS2 18.7 15.48 XRDD 21.2 17.8 XRDE 23.7 17.8} {
        put $name res_high_po_0p69 $x [expr {$ry + (17.8 - $l) / 2.0}] [list w 1 l $l guard 0]
    }

    # Place the sinks, CMC diode and clamp
    set ys 12.5
    put XS1 nfet_01v8 -5 $ys [dict merge $ring {w 5.75 l 1 nf 2}]
    put XS2 nfet_01v8 5 $ys [dict merge $ring {w 5.75 l 1 nf 2}]
    put XSD nfet_01v8 -9.5 $ys [dict merge $ring {w 2 l 1 nf 1}]
    put XPC nfet_01v8 12.5 $ys [dict merge $small {w 0.42 l 0.15 nf 1}]

    # Place the NMOS cascodes
    set yn 23
    put XN1 nfet_01v8 -5 $yn [dict merge $ring {w 10 l 0.5 nf 2}]
    put XN2 nfet_01v8 5 $yn [dict merge $ring {w 10 l 0.5 nf 2}]

    # Place the PMOS cascodes, each in its own well, and the fold clamp
    set yc 38.5
    put XC1 pfet_01v8 -5.5 $yc [dict merge $tied {w 12.5 l 0.5 nf 8}]
    put XC2 pfet_01v8 5.5 $yc [dict merge $tied {w 12.5 l 0.5 nf 8}]
    put XFK pfet_01v8 15 $yc [dict merge $tied {w 8.75 l 0.5 nf 4}]

    # Place the fold sources as one interdigitated row
    set yf 52
    put XF pfet_01v8 0 $yf [dict merge $tied {w 5 l 1 nf 32}]
    put XFD pfet_01v8 23.5 $yf [dict merge $ring {w 5 l 1 nf 1}]
    put XFDC pfet_01v8 26 [expr {$yf + 1.5}] [dict merge $small {w 1 l 0.15 nf 1}]

    # Isolate the quads and tail copy, and tie the deep n-well ring to VDD
    lassign [isolate -11.6 -19.3 16.2 5.2 {R1 R2 TG} 0] xw yw

    # Wire quad sources, dummies and bodies
    strap R1 {0 1 3 5 7 9 10} -1.5 [ringx R1 -1] [ringx R1 1] $west
    strap R2 {0 1 3 5 7 9 10} -10 [ringx R2 -1] [ringx R2 1] $west
    ringtie R1 -1.5
    ringtie R2 -10
    pin CR1 m2 $west -1.5
    pin CR2 m2 $west -10
    foreach name {R1 R2} {
        dummytie $name 0 0 1
        dummytie $name 9 10 1
    }

    # Strap quad drains and drop them onto FX and FY
    foreach name {R1 R2} {
        set y [par $name y]
        strap $name {2 8} [expr {$y + 1.5}]
        strap $name {4 6} $y
        via2 -1.29 [expr {$y + 1.5}]
        via2 1.29 $y
    }

    # Run input lanes above and below the quads
    # Each row takes its gates in its own order: pair B's drains cross between the rows.
    # A net's first finger is listed, and its second is the mirror image in the row.
    set upper {INAP 6.2 INBP 6.8 INBN 7.4 INAN 8.0}
    set lower {INAP -12.6 INBP -13.2 INBN -13.8 INAN -14.4}
    set join {INAP -5.0 INBP -5.7 INBN 5.0 INAN 5.7}
    set edge [list INAP $west INBP $west INBN $east INAN $east]
    set r1 {INAP 1 INBP 2 INBN 3 INAN 4}
    set r2 {INAN 1 INBN 2 INBP 3 INAP 4}
    set tg {INAP 0 INAN 1 INBP 2 INBN 3}
    foreach net {INAP INBP INBN INAN} {
        set yu [dict get $upper $net]
        set yl [dict get $lower $net]
        set xj [dict get $join $net]
        set xu [list [dict get $edge $net]]
        set xl [list $xj]
        foreach {name rows side y} [list R1 $r1 1 $yu R2 $r2 -1 $yl TG $tg 1 $yl] {
            set j [dict get $rows $net]
            foreach finger [list $j [expr {[par $name nf] - 1 - $j}]] {
                gateout $name $finger $side $y
                if {$name eq "R1"} {
                    lappend xu [fx $name $finger]
                } else {
                    lappend xl [fx $name $finger]
                }
            }
        }
        hwire m2 $yu [tcl::mathfunc::min {*}$xu] [tcl::mathfunc::max {*}$xu]
        hwire m2 $yl [tcl::mathfunc::min {*}$xl] [tcl::mathfunc::max {*}$xl]
        via2 $xj $yu
        via2 $xj $yl
        vwire m3 $xj $yu $yl
        pin $net m2 [dict get $edge $net] $yu
    }

    # Wire ZT and VPF at the tail copy
    strap TG {0 2 4 6 8} -16.3 [ringx TG -1] [ringx TG 1] -3
    ringtie TG -16.3
    strap TG {1 3 5 7} -15.7 3.9
    via2 -3 -16.3
    via2 3.9 -15.7

    # Wire the tail source, bias sink and servo pull
    stack -3 -23.5 1 3
    rect m1 -3.115 -24 -2.885 -23
    vwire m3 -3 -16.3 -23.5
    strap XTC {0 2} -26.5 $west $east
    ringtie XTC -26.5
    via1 [sx XBR 1] -26.6 h h
    via1 [sx XFP 1] -26.6 h h
    gatebar XTC -1
    set yv [gvia XTC -1]
    via1 -3 $yv
    hwire m2 $yv -3 $west
    pin VTAIL m2 $west $yv
    pin VSS m2 $west -26.5
    set yb [gvia XBR 1]
    gateout XBR 0 1 $yb
    hwire m2 $yb [fx XBR 0] $east
    pin VNB m2 $east $yb
    gateout XFP 0 1 -25.2
    hwire m2 -25.2 [fx XFP 0] $east
    pin SRG m2 $east -25.2
    sdout XBR 0 -28.0
    sdout XFP 0 -28.0
    hwire m2 -28.0 3.9 $east
    pin VPF m2 $east -28.0
    via2 3.9 -28.0
    vwire m3 3.9 -28.0 [gvia XF 1]

    # Chain the resistor ends
    # Two metal2 tracks fit on each end pad, 0.6 um either side of its centre.
    set tophi [expr {$ry + 9.9 + 0.6}]
    set toplo [expr {$ry + 9.9 - 0.6}]
    set botlo [expr {$ry - 9.9 - 0.6}]
    foreach {a b y} [list XRDC XRDB $botlo XRDB XRDA $toplo XRDD XRDE $toplo XRDA XRDD $botlo] {
        via1 [par $a x] $y
        via1 [par $b x] $y
        hwire m2 $y [par $a x] [par $b x]
    }
    # The VSS trunks run between resistors, where only resistor bodies lie below them.
    set trunkw -20.35
    set trunke 22.45
    foreach {name xt} [list XRS1 $trunkw XRS2 $trunke XRDE $trunke] {
        set y [expr {[par $name y] - [par $name l] / 2.0 - 0.4}]
        via1 [par $name x] $y
        hwire m2 $y [par $name x] $xt
        via2 $xt $y
    }

    # Run VSS trunks
    foreach x [list $trunkw $trunke] {
        via2 $x -26.5
        vwire m3 $x -26.5 [expr {$yn + 1.4}]
    }

    # Bring RP, RN and RD up to the sinks
    # RP and RN jog in on metal2 above the CR1 row, so that they rise clear of the CMC diode and clamp.
    foreach {name x xs} {XRS1 -8.8 -5 XRS2 8.8 5} {
        via1 [par $name x] $tophi
        hwire m2 $tophi [par $name x] $x
        via2 $x $tophi
        vwire m3 $x $tophi 11.0
        via2 $x 11.0
        via1 $xs 11.0
        hwire m2 11.0 $x $xs
    }
    set xd [par XRDC x]
    stack $xd $tophi 1 3
    vwire m3 $xd $tophi 12.0
    via2 $xd 12.0
    via1 [sx XSD 1] 12.0
    hwire m2 12.0 $xd [sx XSD 1]

    # Join CMC at the sink gates, diode and clamp
    set ycm [gvia XS1 1]
    foreach name {XS1 XS2} {
        gatebar $name 1
        via1 [par $name x] $ycm
    }
    rect m1 [expr {[sx XSD 0] - 0.115}] [expr {$ys + 0.8}] [expr {[fx XSD 0] - 0.3}] [expr {[pady XSD 1] + 0.115}]
    gateout XSD 0 1 $ycm
    sdout XPC 0 11.3
    sdout XPC 1 10.7
    vwire m2 [sx XPC 0] 11.3 $ycm 0.32
    hwire m2 $ycm [fx XSD 0] $east
    pin CMC m2 $east $ycm
    hwire m2 10.7 [sx XPC 1] $trunke
    via2 $trunke 10.7

    # Join SP and SN
    foreach {s n x} {XS1 XN1 -5 XS2 XN2 5} {
        strap $s {0 2} 14.0
        via2 $x 14.0
        strap $n {0 2} [expr {$yn - 2}]
        via2 $x [expr {$yn - 2}]
        vwire m3 $x 14.0 [expr {$yn - 2}]
    }

    # Wire outputs at the NMOS cascodes
    set yo [expr {$yn + 2}]
    strap XN1 {1} $yo
    strap XN2 {1} $yo
    via2 -5 $yo
    via2 5 $yo

    # Run VNC and PD lanes
    set yvnc [expr {$yn + 5.6}]
    set ypd [expr {$yn + 6.4}]
    foreach name {XN1 XN2} {
        gatebar $name 1
        gateout $name 0 1 $yvnc
    }
    hwire m2 $yvnc [fx XN2 0] $west
    pin VNC m2 $west $yvnc
    gateout XPC 0 1 $ypd
    hwire m2 $ypd [fx XPC 0] $east
    pin PD m2 $east $ypd

    # Wire the PMOS cascodes
    foreach {name fold out} {XC1 -1.29 -5 XC2 1.29 5} {
        strap $name {0 2 4 6 8} [expr {$yc - 3}] [ringx $name -1] [ringx $name 1] $fold
        ringtie $name [expr {$yc - 3}]
        via2 $fold [expr {$yc - 3}]
        strap $name {1 3 5 7} [expr {$yc + 3}] $out
        via2 $out [expr {$yc + 3}]
        vwire m3 $out $yo [expr {$yc + 3}]
        gatebar $name 1
    }
    hwire m2 [expr {$yc + 3}] [sx XC1 1] $west
    hwire m2 [expr {$yc + 3}] [sx XC2 7] $east
    pin OUTP m2 $west [expr {$yc + 3}]
    pin OUTN m2 $east [expr {$yc + 3}]

    # Wire FK, VPF and VPC at the fold clamp
    strap XFK {0 2 4} [expr {$yc - 2}] [ringx XFK -1] [ringx XFK 1] [sx XFD 0]
    ringtie XFK [expr {$yc - 2}]
    strap XFK {1 3} [expr {$yc + 2}] 3.9
    via2 3.9 [expr {$yc + 2}]
    via2 [sx XFD 0] [expr {$yc - 2}]
    gatebar XFK 1
    set yvpc [gvia XC1 1]
    via1 [par XC1 x] $yvpc
    via1 [par XC2 x] $yvpc
    gateout XFK 1 1 $yvpc
    hwire m2 $yvpc [par XC1 x] $east
    pin VPC m2 $east $yvpc

    # Wire the fold sources, ABBA on the drain stripes
    set fx {}
    set fy {}
    set vdd {}
    for {set k 0} {$k <= 32} {incr k} {
        if {$k % 2 == 0} {
            lappend vdd $k
        } elseif {(($k - 1) / 2) % 4 in {0 3}} {
            lappend fx $k
        } else {
            lappend fy $k
        }
    }
    strap XF $vdd [expr {$yf + 1.5}] [ringx XF -1] [ringx XF 1] [sx XFD 1] [sx XFDC 0] $west
    ringtie XF [expr {$yf + 1.5}]
    via1 [sx XFD 1] [expr {$yf + 1.5}]
    via1 [sx XFDC 0] [expr {$yf + 1.5}]
    strap XF $fx $yf
    strap XF $fy [expr {$yf - 1.5}]
    pin VDD m2 $west [expr {$yf + 1.5}]
    stack $xw [expr {$yf + 1.5}] 1 3
    vwire m3 $xw $yw [expr {$yf + 1.5}]
    via2 -1.29 $yf
    via2 1.29 [expr {$yf - 1.5}]
    vwire m3 -1.29 -7.0 $yf
    vwire m3 1.29 -8.5 [expr {$yf - 1.5}]
    rect nwell {*}[span {XF XFD XFDC}]

    # Bring FK up to the clamp diode
    set yk [expr {$yf - 1.0}]
    stack [sx XFD 0] $yk 1 3
    vwire m3 [sx XFD 0] [expr {$yc - 2}] $yk

    # Join VPF at the fold gates, diode gate and switch
    gatebar XF 1
    set yg [gvia XF 1]
    stack 3.9 $yg 1 3
    via1 [fx XFD 0] $yg
    gatebar XFD 1
    sdout XFDC 1 [expr {$yf + 0.7}]
    hwire m2 [expr {$yf + 0.7}] [sx XFDC 1] 26.9
    vwire m2 26.9 [expr {$yf + 0.7}] $yg 0.32
    hwire m2 $yg 3.9 26.9
    set ypdb [expr {$yf + 4.5}]
    gateout XFDC 0 1 $ypdb
    hwire m2 $ypdb [fx XFDC 0] $east
    pin PDB m2 $east $ypdb

    finish
}

# ---------------------------------------------------------------------------------------------
# pf_vb: V_B reference, the tail that sets CR2, and its amplifier, on a channel of tracks
# ---------------------------------------------------------------------------------------------

proc draw_pf_vb {} {
    variable anchor
    begin pf_vb

    # Split the tail into four rows of 20 fingers, stacked down from the channel
    set xl 2.6
    set ytop 0
    for {set j 0} {$j < 4} {incr j} {
        set stripes {}
        for {set s 0} {$s <= 20} {incr s} {
            lappend stripes [expr {$s % 2 ? "CR2" : "VSS"}]
        }
        set row [mos xt$j nfet_01v8 lt $xl $ytop 5 1 [lrepeat 20 VTAIL] $stripes {CR2 1.0 VSS 0.6}]
        set ytop [expr {[lindex $row 1] - 0.6}]
    }

    # Place the rest of the row under the channel
    set xn [mos xin nfet_01v8 lt [expr {[lindex [par xt0 outline] 2] + 1.2}] 0 12 2 {VICN VICN VICN VICN} {VSS Q VSS Q VSS}]
    set xv [mos xvb nfet_01v8 lt [expr {[lindex $xn 2] + 1.2}] 0 5 0.5 {VGI VGI VGI VGI} {CR2 CR1 CR2 CR1 CR2}]
    set xal [mos xal nfet_01v8 lt [expr {[lindex $xv 2] + 1.2}] 0 2 2 {AD AD AD AD} {AD VSS VGO VSS AD}]
    set xg [mos xvgc nfet_01v8 lt [expr {[lindex $xal 2] + 2.6}] 0 0.42 0.15 {PD} {VGO VSS}]

    # Stack the tracks, nets of the lower row first
    set y1 [channel 1.0 {VTAIL 0.4 VICN 0.4 VGI 0.4 PD 0.4 VSS 1.0 CR2 1.6 CR1 0.4 Q 0.4
        AD 0.4 VGO 0.4 VICP 0.4 VPB 0.4 AS 0.4 VDD 0.8}]

    # Place R_B on the channel, the amplifier above it, and the capacitor at the side
    set rb [res xrb lb 0.4 [expr {$y1 + 0.6}] 1 37.2]
    set cx [expr {([lindex $rb 0] + [lindex $rb 2]) / 2.0}]
    set y2 [expr {[lindex $rb 3] + 1.2}]
    set xi [mos xip pfet_01v8 lb [expr {$cx - 15.0}] $y2 8 4 {VICP} {CR1 VDD}]
    set xa [mos xa pfet_01v8 lb [expr {[lindex $xi 2] + 2.6}] $y2 8 1 {Q CR2 CR2 Q} {AD AS VGO AS AD}]
    mos xat pfet_01v8 lb [expr {[lindex $xa 2] + 2.6}] $y2 8 2 {VPB} {AS VDD}
    set ccx [expr {[lindex $rb 2] + 7.5}]
    set ccy [expr {$y1 + 7.4}]
    mim xcg $ccx $ccy 10 10

    # Place R_Z left of the capacitor, above the end of R_B
    res xrz rb [expr {$ccx - 6.5}] [expr {[lindex $rb 3] + 1.2}] 0.35 4

    # Wire the tail rows to spines at the left and risers over the rows
    for {set j 0} {$j < 4} {incr j} {
        tap xt$j:VSS VSS [expr {$xl - 1.1}] 0.8
        tap xt$j:rt VSS [expr {$xl - 1.1}] 0.8
        tap xt$j:g:VTAIL VTAIL [expr {$xl - 2.2}]
        taps xt$j [list [list CR2 CR2 [expr {-11.0 + 3 * $j}] 0.8] [list CR2 CR2 [expr {1.0 + 3 * $j}] 0.8]]
    }

    # Wire the copy, the pass device, the mirror and the clamp
    taps xin {{VSS VSS -3.4} {Q Q -1.2} {g:VICN VICN 1.2} {rt VSS 3.4}}
    taps xvb {{CR2 CR2 -1.7 0.8} {CR1 CR1 -0.5} {g:VGI VGI 0.4} {rt VSS 1.3}}
    taps xal {{AD AD -4} {VSS VSS -2} {VGO VGO 0} {g:AD AD 2} {rt VSS 4}}
    taps xvgc {{g:PD PD -1.8} {VGO VGO -0.9} {VSS VSS 0.9} {rt VSS 1.8}}

    # Wire R_B, the amplifier and the capacitor
    tap xrb:0:w CR1 [expr {$cx - 19.6}]
    tap xrb:0:e Q [expr {$cx + 19.6}]
    taps xip {{CR1 CR1 -2.145} {g:VICP VICP -0.7} {rb VDD 0.7} {VDD VDD 2.145}}
    taps xa {{AD AD -2.58} {g:Q Q -1.6} {AS AS -0.65} {g:CR2 CR2 0.3} {VGO VGO 1.25} {rb AS 2.58}}
    taps xat {{AS AS -1.145} {g:VPB VPB -0.3} {rb VDD 0.5} {VDD VDD 1.3}}
    tap xcg:bot VSS [expr {$ccx + 5.45}] 0.6

    # Wire R_Z between VGO and the top plate's via3 below the capacitor
    tap xrz:0:w VGO [expr {$ccx - 14.2}]
    set xz [expr {$ccx - 8.1}]
    set yz [lindex [dict get $anchor xrz:0:e] 1]
    set yt [lindex [dict get $anchor xcg:top] 1]
    stack $xz $yz 1 3
    vwire m3 $xz $yt $yz 0.4 0
    hwire m3 $yt $xz [expr {$ccx - 3.0}] 0.4 0.2

    set width [expr {max([lindex $xg 2], $ccx + 6.0) + 0.6}]
    tracks {CR1 CR2 VTAIL VGO VGI VPB VICP VICN PD VDD VSS} -0.6 $width
    finish
}

# ---------------------------------------------------------------------------------------------
# pf_cmfb: common-mode feedback, two degenerated pairs and the PMOS loads, on a channel of tracks
# ---------------------------------------------------------------------------------------------

proc draw_pf_cmfb {} {
    begin pf_cmfb

    # Place the transistor row under the channel
    set t1 [mos tails1 nfet_01v8 lt 0 0 1.53 4 {VNB VNB} {T1A VSS T1B}]
    set mp [mos pairp nfet_01v8 lt [expr {[lindex $t1 2] + 1.2}] 0 4 1 {OUTP OUTN} {T1A DP T2A}]
    set mn [mos pairn nfet_01v8 lt [expr {[lindex $mp 2] + 1.2}] 0 4 1 {VCM VCM} {T2B DN T1B}]
    set t2 [mos tails2 nfet_01v8 lt [expr {[lindex $mn 2] + 1.2}] 0 1.53 4 {VNB VNB} {T2B VSS T2A}]
    set lp [mos loadp pfet_01v8 lt [expr {[lindex $t2 2] + 2.0}] 0 4 1 {DP} {DP VDD}]
    set ln [mos loadn pfet_01v8 lt [expr {[lindex $lp 2] + 1.2}] 0 4 1 {DN} {DN VDD}]
    set xo [mos out pfet_01v8 lt [expr {[lindex $ln 2] + 1.2}] 0 4 1 {DP DP} {CMC VDD CMC}]

    # Merge the load wells, which share VDD
    rect nwell {*}[span {loadp loadn out} outline 0.3]

    # Stack the tracks
    set y1 [channel 1.0 {VSS 0.6 VNB 0.4 T1A 0.4 T1B 0.4 T2A 0.4 T2B 0.4 OUTP 0.4 OUTN 0.4
        VCM 0.4 DP 0.4 DN 0.4 CMC 0.4 VDD 0.6}]

    # Place the resistor pair above the channel
    set width [expr {max([lindex $xo 2], 53.6)}]
    set cx [expr {$width / 2.0}]
    res rpair cb $cx [expr {$y1 + 0.6}] 0.35 47 2

    # Wire the transistors
    taps tails1 {{T1A T1A -4.29} {g:VNB VNB -2.1} {VSS VSS 0} {rt VSS 2.1} {T1B T1B 4.29}}
    taps pairp {{T1A T1A -1.95} {g:OUTP OUTP -1.17} {DP DP -0.39} {g:OUTN OUTN 0.39}
        {T2A T2A 1.17} {rt VSS 1.95}}
    taps pairn {{T2B T2B -1.95} {g:VCM VCM -1.0} {DN DN 0} {T1B T1B 1.0} {rt VSS 1.95}}
    taps tails2 {{T2B T2B -4.29} {g:VNB VNB -2.1} {VSS VSS 0} {rt VSS 2.1} {T2A T2A 4.29}}
    taps loadp {{DP DP -1.2} {g:DP DP -0.4} {VDD VDD 0.4} {rt VDD 1.2}}
    taps loadn {{DN DN -1.2} {g:DN DN -0.4} {VDD VDD 0.4} {rt VDD 1.2}}
    taps out {{CMC CMC -1.6} {g:DP DP -0.8} {VDD VDD 0} {rt VDD 0.8}}

    # Wire the resistors, inner and outer ends apart
    tap rpair:0:w T1A [expr {$cx - 25.0}]
    tap rpair:0:e T1B [expr {$cx + 25.0}]
    tap rpair:1:w T2A [expr {$cx - 24.0}]
    tap rpair:1:e T2B [expr {$cx + 24.0}]

    tracks {OUTP OUTN VCM CMC VNB VDD VSS} -0.6 [expr {$width + 0.6}]
    finish
}

# ---------------------------------------------------------------------------------------------
# pf_srv: fold servo, two degenerated pairs on a mirror load, on a channel of tracks
# ---------------------------------------------------------------------------------------------

proc draw_pf_srv {} {
    begin pf_srv

    # Place the NMOS row under the channel, each pair between its tails
    set t1 [mos tails1 nfet_01v8 lt 0 0 0.42 6 {VNB VNB} {T1A TG T1B}]
    set mp [mos pairp nfet_01v8 lt [expr {[lindex $t1 2] + 1.2}] 0 4 2 {OUTP OUTN} {T1A SRO T2A}]
    set mn [mos pairn nfet_01v8 lt [expr {[lindex $mp 2] + 1.2}] 0 4 2 {VCM VCM} {T2B SD T1B}]
    set t2 [mos tails2 nfet_01v8 lt [expr {[lindex $mn 2] + 1.2}] 0 0.42 6 {VNB VNB} {T2B TG T2A}]
    set gs [mos gates nfet_01v8 lt [expr {[lindex $t2 2] + 1.2}] 0 2 0.5 {OUTP OUTN} {VSS TG VSS}]
    set sn [mos switchn nfet_01v8 lt [expr {[lindex $gs 2] + 2.0}] 0 1 0.15 {HA} {SRO VFPR}]
    set sp [mos switchp pfet_01v8 lt [expr {[lindex $sn 2] + 1.9}] 0 2 0.15 {HAB} {SRO VFPR}]

    # Place the mirror and the capacitor below, the capacitor under the second tails
    set yb [expr {min([lindex $mp 1], [lindex $mn 1]) - 1.2}]
    mos mirror pfet_01v8 lt 0 $yb 4 4 {SD SD SD SD} {SD VDD SRO VDD SD}
    set cx [expr {[par tails2 x] - 0.45}]
    set cy [expr {$yb - 2.1 - 6.25}]
    mim xcs $cx $cy 12.5 12.5 1

    # Stack the tracks, the servo's own ports under VSS
    set y1 [channel 1.0 {VFPR 0.4 HA 0.4 HAB 0.4 VSS 0.6 VNB 0.4 T1A 0.4 T1B 0.4 T2A 0.4
        T2B 0.4 OUTP 0.4 OUTN 0.4 VCM 0.4 SD 0.4 SRO 0.4 TG 0.4 VDD 0.6}]

    # Place the resistors above the channel, R1 and R2 interleaved in two strips each
    set rx 27.3
    res resistors cb $rx [expr {$y1 + 0.6}] 0.35 50 4

    # Wire the NMOS row
    taps tails1 {{T1A T1A -6.29} {g:VNB VNB -3.1} {TG TG 0} {rt VSS 3.1} {T1B T1B 6.29}}
    taps pairp {{T1A T1A -2.29} {g:OUTP OUTP -1.145} {SRO SRO 0} {g:OUTN OUTN 1.145} {T2A T2A 2.29}}
    taps pairn {{T2B T2B -2.29} {g:VCM VCM -1.145} {SD SD 0} {rt VSS 1.145} {T1B T1B 2.29}}
    taps tails2 {{T2B T2B -6.29} {g:VNB VNB -3.1} {TG TG 0} {rt VSS 3.1} {T2A T2A 6.29}}
    taps gates {{VSS VSS -1.6} {g:OUTP OUTP -0.75} {g:OUTN OUTN 0.395} {TG TG 1.56}}
    taps switchn {{g:HA HA -1.8} {SRO SRO -0.9} {VFPR VFPR 0.9}}
    taps switchp {{g:HAB HAB -1.8} {SRO SRO -0.9} {VFPR VFPR 0.9} {rt VDD 1.8}}

    # Wire the mirror and the capacitor through gaps in the row above
    taps mirror {{SD SD -7.05} {g:SD SD -3.55} {VDD VDD -0.95} {SRO SRO 2.15} {rt VDD 4.95}}
    tap xcs:top SRO [expr {$cx - 4.25}]
    tap xcs:bot VSS [expr {$cx + 1.5}] 0.6

    # Wire the resistors, each end of a pair joined on metal2 at the far side
    tap resistors:0:w T1A [expr {$rx - 26.73}]
    tap resistors:2:w T1B [expr {$rx - 25.98}]
    link resistors:1:w resistors:3:w [expr {$rx - 25.25}]
    tap resistors:1:e T2A [expr {$rx + 25.2}]
    tap resistors:3:e T2B [expr {$rx + 26.0}]
    link resistors:0:e resistors:2:e [expr {$rx + 26.7}]

    set width [expr {max([lindex $sp 2], $rx + 27.3)}]
    tracks {OUTP OUTN VCM SRO VNB VFPR HA HAB VDD VSS} -0.6 [expr {$width + 0.6}]
    finish
}

# ---------------------------------------------------------------------------------------------
# pf_unit: the slice, the four blocks wired together, supply straps on metal4
# ---------------------------------------------------------------------------------------------

proc draw_pf_unit {} {
    begin pf_unit

    # Place the blocks
    # pf_vb is flipped so that its CR2 track lines up with the OTA's, and its channel ends at
    # x = -30.37 to leave a lane for the risers between the two. pf_cmfb is centred over the OTA
    # for equal output runs, and pf_srv has its shared tracks at the heights of those of pf_cmfb.
    variable block
    place pf_ota XOTA 0 0
    set ycr2 [lindex [pin_at XOTA CR2] 1]
    set vbd $block(pf_vb)
    place pf_vb XVB [expr {-30.37 - [dict get $vbd xr]}] [expr {$ycr2 + [lindex [dict get $vbd tracks CR2] 0]}] v
    set cmfb [list [dict get $block(pf_cmfb) xl] [dict get $block(pf_cmfb) xr]]
    place pf_cmfb XCM [expr {-([lindex $cmfb 0] + [lindex $cmfb 1]) / 2.0}] 65.6
    lassign [ends_at XVB] vbl vbt
    set svd $block(pf_srv)
    set ysv [expr {[lindex [track_at XCM VSS] 0] - [lindex [dict get $svd tracks VSS] 0]}]
    place pf_srv XSV [expr {$vbl - [dict get $svd xl]}] $ysv

    # Ends of the OTA's port lanes and of the blocks' channels
    set otal [expr {[lindex [pin_at XOTA INAP] 0] - 0.16}]
    set otar [expr {[lindex [pin_at XOTA INBN] 0] + 0.16}]
    lassign [ends_at XCM] cml cmr
    lassign [ends_at XSV] svl svr

    # A pin of the OTA or a track of a block, as its height in the top
    foreach {net pin} {CR1 CR1 VTAIL VTAIL PD PD VNB VNB VSS VSS VDD VDD} {
        set ota($net) [lindex [pin_at XOTA $pin] 1]
    }
    foreach net {CR1 CR2 VTAIL PD VSS VDD} {
        lassign [track_at XVB $net] vb($net) vbh($net)
    }
    foreach net {OUTP OUTN VNB VSS VDD} {
        set cm($net) [lindex [track_at XCM $net] 0]
    }

    # Join the servo's shared tracks to those of pf_cmfb
    foreach net {VSS VNB OUTP OUTN VCM VDD} {
        lassign [track_at XSV $net] y h
        hwire m2 $y [expr {$svr - 0.3}] [expr {$cml + 0.3}] $h 0
    }

    # Join CR2 across the gap at the full track width
    hwire m2 $ycr2 [expr {$vbt - 0.3}] [expr {$otal + 0.16}] $vbh(CR2) 0

    # Jog CR1 up to the OTA on metal3
    hwire m2 $vb(CR1) [expr {$vbt - 0.3}] -25.2 0.4 0
    via2 -25.2 $vb(CR1)
    vwire m3 -25.2 $vb(CR1) $ota(CR1) 0.3 0
    via2 -25.2 $ota(CR1)
    hwire m2 $ota(CR1) -25.2 [expr {$otal + 0.16}] 0.4 0

    # Bring VTAIL down to the tail gate
    hwire m2 $vb(VTAIL) [expr {$vbt - 0.3}] -26.2 0.4 0
    via2 -26.2 $vb(VTAIL)
    vwire m3 -26.2 $vb(VTAIL) $ota(VTAIL) 0.3 0
    via2 -26.2 $ota(VTAIL)
    hwire m2 $ota(VTAIL) -26.2 [expr {$otal + 0.16}] 0.26 0

    # Carry PD over the OTA on metal4 to its clamps
    hwire m2 $vb(PD) [expr {$vbt - 0.3}] -24.2 0.4 0
    stack -24.2 $vb(PD) 2 4
    vwire m4 -24.2 [expr {$vb(PD) + 0.3}] [expr {$ota(PD) + 0.3}] 0.6 0
    hwire m4 $ota(PD) -24.5 29.3 0.6 0
    stack 29.0 [expr {$ota(PD) - 0.6}] 2 4
    vwire m2 29.0 [expr {$ota(PD) - 0.6}] [expr {$ota(PD) + 0.13}] 0.28 0
    hwire m2 $ota(PD) [expr {$otar - 0.16}] 29.14 0.26 0

    # Run OUTP and OUTN as mirror images to the two ends of pf_cmfb
    set yout [lindex [pin_at XOTA OUTP] 1]
    foreach {side net} {-1 OUTP 1 OUTN} {
        set xr [expr {$side * 5.0}]
        set xe [expr {$side * 30.0}]
        set xc [expr {$side * $cmr}]
        via3 $xr [expr {$yout - 0.9}]
        vwire m4 $xr [expr {$yout - 0.9}] 58.15 0.6 0
        via3 $xr 58.15
        hwire m3 58.15 $xr [expr {$xe + $side * 0.2}] 0.4 0
        vwire m3 $xe 57.95 $cm($net) 0.4 0
        via2 $xe $cm($net)
        hwire m2 $cm($net) $xe [expr {$xc - $side * 0.3}] 0.4 0
    }

    # Tie VNB from the OTA bias sink to pf_cmfb
    hwire m2 $ota(VNB) [expr {$otar - 0.16}] 31.0 0.26 0
    stack 31.0 $ota(VNB) 2 4
    vwire m4 31.0 [expr {$ota(VNB) + 0.3}] [expr {$cm(VNB) - 0.3}] 0.6 0
    stack 31.0 [expr {$cm(VNB) - 0.6}] 2 4
    vwire m2 31.0 [expr {$cm(VNB) - 0.6}] $cm(VNB) 0.28 0
    hwire m2 $cm(VNB) [expr {$cmr - 0.3}] 31.0 0.4 0

    # Draw the supply straps, from left of pf_vb's supply risers to right of the OTA's
    set xvss [expr {$vbl - 2.81}]
    set xvdd [expr {$vbl - 1.01}]
    set left [expr {$xvss - 0.6}]
    set right 31.6
    set vss {-35.0 -32.5}
    set vdd {81.5 84.0}
    rect m4 $left [lindex $vss 0] $right [lindex $vss 1]
    rect m4 $left [lindex $vdd 0] $right [lindex $vdd 1]

    # Drop VSS from the blocks to the lower strap
    set ys [expr {[lindex $vss 1] - 0.5}]
    hwire m2 $ota(VSS) [expr {$otal + 0.16}] -28.0 0.26 0
    stack -28.0 $ota(VSS) 2 4
    hwire m2 $vb(VSS) [expr {$vbt - 0.3}] -28.0 $vbh(VSS) 0
    stack -28.0 $vb(VSS) 2 4
    hwire m2 $cm(VSS) [expr {$cml + 0.3}] -28.0 0.6 0
    stack -28.0 $cm(VSS) 2 4
    vwire m4 -28.0 $ys [expr {$cm(VSS) + 0.6}] 1.2 0
    hwire m2 $vb(VSS) [expr {$vbl + 0.3}] $xvss $vbh(VSS) 0
    stack $xvss $vb(VSS) 2 4
    vwire m4 $xvss $ys [expr {$vb(VSS) + 0.9}] 1.2 0

    # Lift VDD from the blocks to the upper strap
    set yd [expr {[lindex $vdd 0] + 0.5}]
    hwire m2 $ota(VDD) [expr {$otal + 0.16}] -31.0 0.26 0
    stack -31.0 $ota(VDD) 2 4
    vwire m4 -31.0 [expr {$ota(VDD) + 0.3}] $yd 1.2 0
    foreach x {-31.0 31.0} {
        hwire m2 $cm(VDD) [expr {$x < 0 ? $cml + 0.3 : $cmr - 0.3}] $x 0.6 0
        stack $x $cm(VDD) 2 4
        vwire m4 $x [expr {$cm(VDD) + 0.3}] $yd 1.2 0
    }
    hwire m2 $vb(VDD) [expr {$vbl + 0.3}] $xvdd $vbh(VDD) 0
    stack $xvdd $vb(VDD) 2 4
    vwire m4 $xvdd [expr {$vb(VDD) + 0.3}] $yd 1.2 0

    # Label the ports at the ends of the OTA's lanes and of the blocks' tracks
    foreach name {INAP INBP VNC OUTP} {
        set y [lindex [pin_at XOTA $name] 1]
        pin $name m2 [expr {$otal - 0.2}] [expr {$y - 0.13}] [expr {$otal + 0.16}] [expr {$y + 0.13}]
    }
    foreach name {INBN INAN CMC OUTN VPC PDB VNB SRG VPF} {
        set y [lindex [pin_at XOTA $name] 1]
        pin $name m2 [expr {$otar - 0.16}] [expr {$y - 0.13}] [expr {$otar + 0.2}] [expr {$y + 0.13}]
    }
    foreach name {VTAIL VICN VGI PD VGO VICP VPB} {
        set y [lindex [track_at XVB $name] 0]
        pin $name m2 $vbl [expr {$y - 0.2}] [expr {$vbl + 0.3}] [expr {$y + 0.2}]
    }
    foreach {name net} {VCM VCM CMO CMC} {
        set y [lindex [track_at XCM $net] 0]
        pin $name m2 [expr {$cml - 0.4}] [expr {$y - 0.2}] [expr {$cml + 0.3}] [expr {$y + 0.2}]
    }
    foreach name {SRO VFPR HA HAB} {
        set y [lindex [track_at XSV $name] 0]
        pin $name m2 $svl [expr {$y - 0.2}] [expr {$svl + 0.3}] [expr {$y + 0.2}]
    }
    pin VDD m4 $left [lindex $vdd 0] $right [lindex $vdd 1]
    pin VSS m4 $left [lindex $vss 0] $right [lindex $vss 1]

    finish
}

}

# Draw the blocks and the slice
foreach cell {pf_ota pf_vb pf_cmfb pf_srv pf_unit} {
    puts "Drawing $cell"
    lay::draw_$cell
}

# Write the slice
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "pf_unit: %.2f x %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
file mkdir build/layout
gds write build/layout/pf_unit.gds
puts "Wrote build/layout/pf_unit.gds"
quit -noprompt
