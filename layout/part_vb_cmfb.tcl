# V_B source and CMFB layout

# Paint and via helpers, in um
proc um {v} {
    return [format %.3fum [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Extend metal1 and metal2 along the given directions, as the via rules ask
proc via1 {x y {m1 v} {m2 v}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach layer {m1 m2} along [list $m1 $m2] {
        if {$along eq "h"} {
            rect $layer [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
        } else {
            rect $layer [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        }
    }
}

proc via2 {x y {w 0.28}} {
    set h [expr {max($w / 2.0, 0.14)}]
    rect via2 [expr {$x - $h}] [expr {$y - 0.14}] [expr {$x + $h}] [expr {$y + 0.14}]
    rect m2 [expr {$x - $h}] [expr {$y - 0.19}] [expr {$x + $h}] [expr {$y + 0.19}]
    rect m3 [expr {$x - $h - 0.05}] [expr {$y - 0.165}] [expr {$x + $h + 0.05}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
}

# Draw one kit device into its own cell and return its outline
proc device {name type params} {
    global top
    load ${top}_$name
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    set outline {}
    foreach v [property FIXED_BBOX] {
        lappend outline [expr {$v / 200.0}]
    }
    load $top
    return $outline
}

proc place {name x y {orient 0}} {
    global top
    box values 0 0 0 0
    getcell ${top}_$name $orient child 0 0 parent [um $x] [um $y]
}

# Offset of the centre from a corner of the outline (l/r, b/t)
proc centre {outline corner x y} {
    lassign $outline xl yb xr yt
    switch [string index $corner 0] {
        l {set cx [expr {$x - $xl}]}
        r {set cx [expr {$x - $xr}]}
        c {set cx [expr {$x - ($xl + $xr) / 2.0}]}
    }
    set cy [expr {[string index $corner 1] eq "b" ? $y - $yb : $y - $yt}]
    return [list $cx $cy]
}

# Transistor with one gate net per finger and one net per source/drain stripe.
# Stripes of a net are joined by a metal2 strap across the diffusion. The first
# gate net is joined on the top contacts, the second on the bottom ones.
proc mos {name type corner x y w l gates stripes {heights {}}} {
    global anchor
    set nf [llength $gates]
    set outline [device $name sky130_fd_pr__$type \
        [list w $w l $l nf $nf viagt 100 viagb 100]]
    lassign [centre $outline $corner $x $y] cx cy
    place $name $cx $cy
    lassign $outline xl yb xr yt
    set pitch [expr {max($l + 0.29, 0.48)}]

    # Record the guard ring sides
    dict set anchor $name:rt [list m1 [expr {$cy + $yt}] [expr {$cx + $xl}] [expr {$cx + $xr}]]
    dict set anchor $name:rb [list m1 [expr {$cy + $yb}] [expr {$cx + $xl}] [expr {$cx + $xr}]]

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
        for {set s 0} {$s <= $nf} {incr s} {
            if {[lindex $stripes $s] eq $net} {
                set xk [expr {$cx + ($s - $nf / 2.0) * $pitch}]
                if {$hs >= 0.9} {
                    via1 $xk [expr {$ys - 0.3}]
                    via1 $xk [expr {$ys + 0.3}]
                } else {
                    via1 $xk $ys
                }
                lappend xs $xk
            }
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
        set yg [expr {$cy + $side * ($w / 2.0 + 0.275)}]
        set fingers [lsearch -all $gates $net]
        set first [lindex $fingers 0]
        set last [lindex $fingers end]
        set x1 [expr {$cx + ($first - ($nf - 1) / 2.0) * $pitch - $l / 2.0 + 0.02}]
        set x2 [expr {$cx + ($last - ($nf - 1) / 2.0) * $pitch + $l / 2.0 - 0.02}]
        if {$last - $first + 1 == [llength $fingers]} {
            rect m1 $x1 [expr {$yg - 0.115}] $x2 [expr {$yg + 0.115}]
            dict set anchor $name:g:$net [list m1 $yg $x1 $x2]
        } else {
            foreach f $fingers {
                via1 [expr {$cx + ($f - ($nf - 1) / 2.0) * $pitch}] $yg h h
            }
            rect m2 $x1 [expr {$yg - 0.2}] $x2 [expr {$yg + 0.2}]
            dict set anchor $name:g:$net [list m2 $yg $x1 $x2 0.4]
        }
    }

    # Widen a short-gate bottom contact that is left on its own, to meet the metal1 area rule
    if {[llength $gnets] == 1 && $l < 0.5} {
        set yg [expr {$cy - $w / 2.0 - 0.275}]
        rect m1 [expr {$cx - 0.2}] [expr {$yg - 0.115}] [expr {$cx + 0.2}] [expr {$yg + 0.115}]
    }
    return [list [expr {$cx + $xl}] [expr {$cy + $yb}] [expr {$cx + $xr}] [expr {$cy + $yt}]]
}

# Resistors are turned to lie along x; each end is a metal1 pad
proc res {name corner x y w l {count 1}} {
    global anchor
    set outline [device $name sky130_fd_pr__res_high_po_0p35 [list w $w l $l nx $count]]
    lassign $outline xl yb xr yt
    set turned [list $yb [expr {-$xr}] $yt [expr {-$xl}]]
    lassign [centre $turned $corner $x $y] cx cy
    place $name $cx $cy 90
    set pitch [expr {$w + 0.48}]
    set e1 [expr {$l / 2.0 - 0.055}]
    set e2 [expr {$l / 2.0 + 2.05}]
    for {set k 0} {$k < $count} {incr k} {
        set yk [expr {$cy + ($k - ($count - 1) / 2.0) * $pitch}]
        dict set anchor $name:$k:w [list m1 $yk [expr {$cx - $e2}] [expr {$cx - $e1}]]
        dict set anchor $name:$k:e [list m1 $yk [expr {$cx + $e1}] [expr {$cx + $e2}]]
    }
    lassign $turned xl yb xr yt
    return [list [expr {$cx + $xl}] [expr {$cy + $yb}] [expr {$cx + $xr}] [expr {$cy + $yt}]]
}

# Channel of metal2 tracks, one per net, stacked up from y0
proc channel {y0 tracks} {
    global track reach
    set track {}
    set reach {}
    set y $y0
    foreach {net h} $tracks {
        dict set track $net [list [expr {$y + $h / 2.0}] $h]
        set y [expr {$y + $h + 0.4}]
    }
    return $y
}

# Bring a terminal to its track: via up to metal2, metal3 to the channel
proc tap {key net x {w 0.4}} {
    global anchor track reach risers
    lassign [dict get $anchor $key] layer y x1 x2 hs
    if {$layer eq "m3"} {
    } elseif {$layer eq "m1"} {
        if {$x < $x1 || $x > $x2} {
            rect m1 [expr {min($x, $x1)}] [expr {$y - 0.115}] [expr {max($x, $x2)}] [expr {$y + 0.115}]
        }
        via1 $x $y h v
    } elseif {$x < $x1 || $x > $x2} {
        if {$hs eq ""} {
            set hs 0.4
        }
        rect m2 [expr {min($x, $x1)}] [expr {$y - $hs / 2.0}] [expr {max($x, $x2)}] [expr {$y + $hs / 2.0}]
    }
    lassign [dict get $track $net] ty
    lappend risers [list $net [expr {$x - $w / 2.0}] [expr {$x + $w / 2.0}] [expr {min($y, $ty)}] [expr {max($y, $ty)}]]
    if {$layer ne "m3"} {
        via2 $x $y [expr {$w - 0.12}]
    }
    rect m3 [expr {$x - $w / 2.0}] $y [expr {$x + $w / 2.0}] $ty
    via2 $x $ty [expr {$w - 0.12}]
    dict lappend reach $net [expr {$x - $w / 2.0 - 0.1}] [expr {$x + $w / 2.0 + 0.1}]
}

# Paint the tracks; ports run across the whole cell and are labelled at the left edge
proc tracks {ports xl xr} {
    global track reach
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
            rect m2 $x1 [expr {$y - $h / 2.0}] [expr {$x1 + 0.4}] [expr {$y + $h / 2.0}]
            label $net w metal2
            port make
        }
    }
}

# Report metal3 risers of different nets that overlap
proc check_risers {} {
    global risers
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

# Several terminals of one device, at offsets from its centre
proc taps {name outline list} {
    set cx [expr {([lindex $outline 0] + [lindex $outline 2]) / 2.0}]
    foreach item $list {
        lassign $item terminal net dx w
        if {$w eq ""} {
            set w 0.4
        }
        tap $name:$terminal $net [expr {$cx + $dx}] $w
    }
}

proc draw_pf_cmfb {} {
    global top anchor risers
    set top pf_cmfb
    set anchor {}
    set risers {}
    load $top

    # Place the transistor row under the channel
    set t1 [mos tails1 nfet_01v8 lt 0 0 1.53 4 {VNB VNB} {T1A VSS T1B}]
    set mp [mos pairp nfet_01v8 lt [expr {[lindex $t1 2] + 1.2}] 0 4 1 {OUTP OUTN} {T1A DP T2A}]
    set mn [mos pairn nfet_01v8 lt [expr {[lindex $mp 2] + 1.2}] 0 4 1 {VCM VCM} {T2B DN T1B}]
    set t2 [mos tails2 nfet_01v8 lt [expr {[lindex $mn 2] + 1.2}] 0 1.53 4 {VNB VNB} {T2B VSS T2A}]
    set lp [mos loadp pfet_01v8 lt [expr {[lindex $t2 2] + 2.0}] 0 4 1 {DP} {DP VDD}]
    set ln [mos loadn pfet_01v8 lt [expr {[lindex $lp 2] + 1.2}] 0 4 1 {DN} {DN VDD}]
    set xo [mos out pfet_01v8 lt [expr {[lindex $ln 2] + 1.2}] 0 4 1 {DP DP} {CMC VDD CMC}]

    # Merge the load wells, which share VDD
    rect nwell [expr {[lindex $lp 0] - 0.3}] [expr {[lindex $lp 1] - 0.3}] \
        [expr {[lindex $xo 2] + 0.3}] [expr {[lindex $xo 3] + 0.3}]

    # Stack the tracks
    set y1 [channel 1.0 {VSS 0.6 VNB 0.4 T1A 0.4 T1B 0.4 T2A 0.4 T2B 0.4 OUTP 0.4 OUTN 0.4
        VCM 0.4 DP 0.4 DN 0.4 CMC 0.4 VDD 0.6}]

    # Place the resistor pair above the channel
    set width [expr {max([lindex $xo 2], 53.6)}]
    set rp [res rpair cb [expr {$width / 2.0}] [expr {$y1 + 0.6}] 0.35 47 2]

    # Wire the transistors
    taps tails1 $t1 {{T1A T1A -4.29} {g:VNB VNB -2.1} {VSS VSS 0} {rt VSS 2.1} {T1B T1B 4.29}}
    taps pairp $mp {{T1A T1A -1.95} {g:OUTP OUTP -1.17} {DP DP -0.39} {g:OUTN OUTN 0.39}
        {T2A T2A 1.17} {rt VSS 1.95}}
    taps pairn $mn {{T2B T2B -1.95} {g:VCM VCM -1.0} {DN DN 0} {T1B T1B 1.0} {rt VSS 1.95}}
    taps tails2 $t2 {{T2B T2B -4.29} {g:VNB VNB -2.1} {VSS VSS 0} {rt VSS 2.1} {T2A T2A 4.29}}
    taps loadp $lp {{DP DP -1.2} {g:DP DP -0.4} {VDD VDD 0.4} {rt VDD 1.2}}
    taps loadn $ln {{DN DN -1.2} {g:DN DN -0.4} {VDD VDD 0.4} {rt VDD 1.2}}
    taps out $xo {{CMC CMC -1.6} {g:DP DP -0.8} {VDD VDD 0} {rt VDD 0.8}}

    # Wire the resistors, inner and outer ends apart
    set cx [expr {$width / 2.0}]
    tap rpair:0:w T1A [expr {$cx - 25.0}]
    tap rpair:0:e T1B [expr {$cx + 25.0}]
    tap rpair:1:w T2A [expr {$cx - 24.0}]
    tap rpair:1:e T2B [expr {$cx + 24.0}]

    tracks {OUTP OUTN VCM CMC VNB VDD VSS} -0.6 [expr {$width + 0.6}]
    check_risers
}

proc draw_pf_vb {} {
    global top anchor risers
    set top pf_vb
    set anchor {}
    set risers {}
    load $top

    # Split the tail into four rows of 20 fingers, stacked down from the channel
    set xl 2.6
    set ytop 0
    for {set j 0} {$j < 4} {incr j} {
        set gates [lrepeat 20 VTAIL]
        set stripes {}
        for {set s 0} {$s <= 20} {incr s} {
            lappend stripes [expr {$s % 2 ? "CR2" : "VSS"}]
        }
        set xt($j) [mos xt$j nfet_01v8 lt $xl $ytop 5 1 $gates $stripes {CR2 1.0 VSS 0.6}]
        set ytop [expr {[lindex $xt($j) 1] - 0.6}]
    }
    set bottom [lindex $xt(3) 1]

    # Place the rest of the row under the channel
    set right [lindex $xt(0) 2]
    set xn [mos xin nfet_01v8 lt [expr {$right + 1.2}] 0 12 2 {VICN VICN VICN VICN} {VSS Q VSS Q VSS}]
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
    set xat [mos xat pfet_01v8 lb [expr {[lindex $xa 2] + 2.6}] $y2 2 2 {VPB} {AS VDD}]
    set cap [device xcg sky130_fd_pr__cap_mim_m3_1 {w 10 l 10}]
    set ccx [expr {[lindex $rb 2] + 7.5}]
    set ccy [expr {$y1 + 7.4}]
    place xcg $ccx $ccy

    # Take the top plate out to the side of the bottom plate
    rect m4 [expr {$ccx - 3.5}] [expr {$ccy - 7.0}] [expr {$ccx - 2.5}] [expr {$ccy - 4.5}]
    via3 [expr {$ccx - 3.0}] [expr {$ccy - 6.8}]
    dict set anchor xcg:top [list m3 [expr {$ccy - 6.8}] 0 0]
    dict set anchor xcg:bot [list m3 [expr {$ccy - 5.2}] 0 0]

    # Wire the tail rows to spines at the left and risers over the rows
    for {set j 0} {$j < 4} {incr j} {
        set c [expr {([lindex $xt($j) 0] + [lindex $xt($j) 2]) / 2.0}]
        taps xt$j $xt($j) [list [list VSS VSS [expr {$xl - 1.1 - $c}] 0.8] \
            [list rt VSS [expr {$xl - 1.1 - $c}] 0.8] \
            [list g:VTAIL VTAIL [expr {$xl - 2.2 - $c}]] \
            [list CR2 CR2 [expr {-11.0 + 3 * $j}] 0.8] [list CR2 CR2 [expr {1.0 + 3 * $j}] 0.8]]
    }

    # Wire the copy, the pass device, the mirror and the clamp
    taps xin $xn {{VSS VSS -3.4} {Q Q -1.2} {g:VICN VICN 1.2} {rt VSS 3.4}}
    taps xvb $xv {{CR2 CR2 -1.7 0.8} {CR1 CR1 -0.5} {g:VGI VGI 0.4} {rt VSS 1.3}}
    taps xal $xal {{AD AD -4} {VSS VSS -2} {VGO VGO 0} {g:AD AD 2} {rt VSS 4}}
    taps xvgc $xg {{g:PD PD -1.8} {VGO VGO -0.9} {VSS VSS 0.9} {rt VSS 1.8}}

    # Wire R_B, the amplifier and the capacitor
    tap xrb:0:w CR1 [expr {$cx - 19.6}]
    tap xrb:0:e Q [expr {$cx + 19.6}]
    taps xip $xi {{CR1 CR1 -2.145} {g:VICP VICP -0.7} {rb VDD 0.7} {VDD VDD 2.145}}
    taps xa $xa {{AD AD -2.58} {g:Q Q -1.6} {AS AS -0.65} {g:CR2 CR2 0.3} {VGO VGO 1.25} {rb AS 2.58}}
    taps xat $xat {{AS AS -1.145} {g:VPB VPB -0.3} {rb VDD 0.5} {VDD VDD 1.3}}
    tap xcg:bot VSS [expr {$ccx + 5.45}] 0.6
    tap xcg:top VGO [expr {$ccx - 3.0}]

    set width [expr {max([lindex $xg 2], $ccx + 6.0) + 0.6}]
    tracks {CR1 CR2 VTAIL VGO VGI VPB VICP VICN PD VDD VSS} -0.6 $width
    check_risers
}
