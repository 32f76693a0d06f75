# Layout of the filter slice

# pf_ota block
namespace eval ota {
# Paint in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.26}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - 0.16}] [expr {$y - $h}] [expr {max($x1, $x2) + 0.16}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - 0.16}] [expr {$x + $h}] [expr {max($y1, $y2) + 0.16}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc port {name layer x y} {
    rect $layer [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]
    label $name c $layer
}

# Place a device from the kit generator
# Each device is drawn into its own cell, centred on the origin, and placed at (x, y).
proc device {name type x y params} {
    global dev
    set cell pf_ota_[string tolower $name]
    load $cell -quiet
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    load pf_ota -quiet
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
    set dev($name) [dict merge $params [dict create x $x y $y bbox [box values]]]
}

proc par {name key} {
    global dev
    return [dict get $dev($name) $key]
}

# Find stripe k (source or drain) and finger j of a device
proc sx {name k} {
    set p [expr {[par $name l] + 0.29}]
    return [expr {[par $name x] + ($k - [par $name nf] / 2.0) * $p}]
}

proc fx {name j} {
    set p [expr {[par $name l] + 0.29}]
    return [expr {[par $name x] + ($j + 0.5 - [par $name nf] / 2.0) * $p}]
}

# Find a guard ring side, -1 left or 1 right
proc ringx {name side} {
    set p [expr {[par $name l] + 0.29}]
    return [expr {[par $name x] + $side * ([par $name nf] / 2.0 * $p + 0.57)}]
}

# Find the gate contact row, 1 top or -1 bottom
proc pady {name side} {
    return [expr {[par $name y] + $side * ([par $name w] / 2.0 + 0.275)}]
}

# Move a gate via off the stripes
proc gvia {name side} {
    return [expr {[pady $name $side] + $side * 0.08}]
}

# Join the gate contacts of a row of fingers
# The bar is made tall enough to hold a via, so that no notch is left beside the contacts.
proc gatebar {name side {j1 0} {j2 ""}} {
    if {$j2 eq ""} {set j2 [expr {[par $name nf] - 1}]}
    set half [expr {[par $name l] / 2.0 - 0.02}]
    set y1 [expr {[pady $name $side] - $side * 0.115}]
    set y2 [expr {[gvia $name $side] + $side * 0.16}]
    rect metal1 [expr {[fx $name $j1] - $half}] [expr {min($y1, $y2)}] [expr {[fx $name $j2] + $half}] [expr {max($y1, $y2)}]
}

# Run a gate contact out to a via at height y
proc gateout {name j side y} {
    set x [fx $name $j]
    vwire metal1 $x [pady $name $side] $y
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
    hwire metal2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# Tie both guard ring sides to a metal2 strap at height y
proc ringtie {name y} {
    via1 [ringx $name -1] $y
    via1 [ringx $name 1] $y
}

# Tie a dummy finger gate to its outer stripe k on metal1
proc dummytie {name j k side} {
    set half [expr {[par $name l] / 2.0 - 0.02}]
    set y [pady $name $side]
    set xs [sx $name $k]
    set xg [fx $name $j]
    rect metal1 [expr {min($xs - 0.115, $xg - $half)}] [expr {$y - 0.115}] [expr {max($xs + 0.115, $xg + $half)}] [expr {$y + 0.115}]
    set yw [expr {[par $name y] + $side * [par $name w] / 2.0}]
    rect metal1 [expr {$xs - 0.115}] [expr {min($y, $yw - $side * 0.2)}] [expr {$xs + 0.115}] [expr {max($y, $yw - $side * 0.2)}]
}

# Run stripe k of a small device out of its end to a via at height y
proc sdout {name k y} {
    set x [sx $name $k]
    rect metal1 [expr {$x - 0.115}] [expr {min($y, [par $name y])}] [expr {$x + 0.115}] [expr {max($y, [par $name y])}]
    via1 $x $y
}

proc draw_pf_ota {} {
    global dev
    array unset dev
    load pf_ota -quiet
    snap internal

    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set res sky130_fd_pr__res_high_po_0p69
    set tied {guard 1 viagl 100 viagr 100}
    set ring {guard 1}
    set small {guard 1 botc 0}

    # Place the quads and tail copy
    # Fingers of each quad row: dummy, pair A, pair B, pair B, pair A, dummy.
    # Stripes 0 1 3 5 6 carry the row's source, stripe 2 FX and stripe 4 FY.
    device R1 $nlvt 0 0 [dict merge $tied {w 5.13 l 1 nf 6}]
    device R2 $nlvt 0 -8.5 [dict merge $tied {w 5.13 l 1 nf 6}]
    device TG $nlvt 0.645 -16 [dict merge $tied {w 1.25 l 1 nf 4}]

    # Place the tail source and bias sink
    device XTC $nfet -3 -25 [dict merge $tied {w 6.25 l 1 nf 2}]
    device XBR $nfet 5.5 -26.5 [dict merge $small {w 0.78 l 2 nf 1}]

    # Place the resistors, XRD as five equal pieces in series
    set ry -7
    foreach {name x} {XRS1 -8.8 XRDA -11.3 XRDB -13.8 XRDC -16.3 XRS2 8.8 XRDD 11.3 XRDE 13.8} {
        device $name $res $x $ry {w 1 l 17.8 guard 0}
    }

    # Place the sinks, CMC diode and clamp
    set ys 12.5
    device XS1 $nfet -5 $ys [dict merge $ring {w 5 l 1 nf 2}]
    device XS2 $nfet 5 $ys [dict merge $ring {w 5 l 1 nf 2}]
    device XSD $nfet -9.5 $ys [dict merge $ring {w 2 l 1 nf 1}]
    device XPC $nfet 12.5 $ys [dict merge $small {w 0.42 l 0.15 nf 1}]

    # Place the NMOS cascodes and output clamps
    set yn 23
    device XN1 $nfet -5 $yn [dict merge $ring {w 10 l 0.5 nf 2}]
    device XN2 $nfet 5 $yn [dict merge $ring {w 10 l 0.5 nf 2}]
    device XPO1 $nfet -9.5 [expr {$yn + 3}] [dict merge $small {w 0.42 l 0.15 nf 1}]
    device XPO2 $nfet 9.5 [expr {$yn + 3}] [dict merge $small {w 0.42 l 0.15 nf 1}]

    # Place the PMOS cascodes, each in its own well, and the fold clamp
    set yc 38.5
    device XC1 $pfet -5.5 $yc [dict merge $tied {w 12.5 l 0.5 nf 8}]
    device XC2 $pfet 5.5 $yc [dict merge $tied {w 12.5 l 0.5 nf 8}]
    device XFK $pfet 15 $yc [dict merge $tied {w 8.75 l 0.5 nf 4}]

    # Place the fold sources as one interdigitated row
    set yf 52
    device XF $pfet 0 $yf [dict merge $tied {w 5 l 1 nf 32}]
    device XFD $pfet 23.5 $yf [dict merge $ring {w 5 l 1 nf 1}]
    device XFDC $pfet 26 [expr {$yf + 1.5}] [dict merge $small {w 1 l 0.15 nf 1}]

    # Isolate the quads and tail copy
    # The deep n-well is filled with n-well around the three p-well islands, so each island is a well of its own.
    box values -6.3um -19.3um 6.3um 5.2um
    sky130::deep_nwell_draw
    set islands {}
    foreach name {R1 R2 TG} {
        lappend islands [lmap v [par $name bbox] {expr {$v * 0.005}}]
    }
    set top 5.2
    foreach b $islands {
        lassign $b x1 y1 x2 y2
        rect nwell -6.3 $y2 6.3 $top
        rect nwell -6.3 $y1 $x1 $y2
        rect nwell $x2 $y1 6.3 $y2
        set top $y1
    }
    rect nwell -6.3 -19.3 6.3 $top

    # Tie the deep n-well ring to VDD
    rect locali -0.2 5.145 0.2 5.315
    rect viali -0.085 5.145 0.085 5.315
    via1 0 5.23
    via2 0 5.23

    # Wire quad sources, dummies and bodies
    strap R1 {0 1 3 5 6} -1.5 [ringx R1 -1] [ringx R1 1] -23
    strap R2 {0 1 3 5 6} -10 [ringx R2 -1] [ringx R2 1] -23
    ringtie R1 -1.5
    ringtie R2 -10
    port CR1 metal2 -23 -1.5
    port CR2 metal2 -23 -10
    foreach name {R1 R2} {
        dummytie $name 0 0 1
        dummytie $name 5 6 1
    }

    # Drop quad drains onto FX and FY
    foreach name {R1 R2} {
        set y [expr {[par $name y] + 1.5}]
        stack [sx $name 2] $y
        stack [sx $name 4] $y
    }

    # Run input lanes above and below the quads
    set upper {INAP 6.2 INBP 6.8 INBN 7.4 INAN 8.0}
    set lower {INAP -12.6 INBP -13.2 INBN -13.8 INAN -14.4}
    set join {INAP -5.0 INBP -5.7 INBN 5.0 INAN 5.7}
    set edge {INAP -23 INBP -23 INBN 28 INAN 28}
    set r1 {INAP 1 INBP 2 INBN 3 INAN 4}
    set r2 {INAN 1 INBN 2 INBP 3 INAP 4}
    set tg {INAP 0 INAN 1 INBP 2 INBN 3}
    foreach net {INAP INBP INBN INAN} {
        set yu [dict get $upper $net]
        set yl [dict get $lower $net]
        set xj [dict get $join $net]
        gateout R1 [dict get $r1 $net] 1 $yu
        gateout R2 [dict get $r2 $net] -1 $yl
        gateout TG [dict get $tg $net] 1 $yl
        hwire metal2 $yu [fx R1 [dict get $r1 $net]] [dict get $edge $net]
        hwire metal2 $yl [fx R2 [dict get $r2 $net]] [fx TG [dict get $tg $net]] 
        hwire metal2 $yl $xj [fx TG [dict get $tg $net]]
        via2 $xj $yu
        via2 $xj $yl
        vwire metal3 $xj $yu $yl
        port $net metal2 [dict get $edge $net] $yu
    }

    # Wire ZT and VPF at the tail copy
    strap TG {0 2 4} -16.3 [ringx TG -1] [ringx TG 1] -3
    ringtie TG -16.3
    strap TG {1 3} -15.7 3.9
    via2 -3 -16.3
    via2 3.9 -15.7

    # Wire the tail source and bias sink
    stack -3 -23.5
    via1 -3 -23.5
    rect metal1 -3.115 -24 -2.885 -23
    vwire metal3 -3 -16.3 -23.5
    strap XTC {0 2} -26.5 -23 28
    ringtie XTC -26.5
    via1 [sx XBR 1] -26.5
    gatebar XTC -1
    set yv [gvia XTC -1]
    via1 -3 $yv
    hwire metal2 $yv -3 -23
    port VTAIL metal2 -23 $yv
    port VSS metal2 -23 -26.5
    set yb [gvia XBR 1]
    gateout XBR 0 1 $yb
    hwire metal2 $yb [fx XBR 0] 28
    port VNB metal2 28 $yb
    sdout XBR 0 -28.0
    hwire metal2 -28.0 3.9 [sx XBR 0]
    via2 3.9 -28.0
    vwire metal3 3.9 -28.0 [gvia XF 1]

    # Chain the resistor ends
    # Two metal2 tracks fit on each end pad, 0.6 um either side of its centre.
    set tophi [expr {$ry + 9.9 + 0.6}]
    set toplo [expr {$ry + 9.9 - 0.6}]
    set bothi [expr {$ry - 9.9 + 0.6}]
    set botlo [expr {$ry - 9.9 - 0.6}]
    foreach {a b y} [list XRDC XRDB $botlo XRDB XRDA $toplo XRDD XRDE $toplo XRDA XRDD $botlo] {
        via1 [par $a x] $y
        via1 [par $b x] $y
        hwire metal2 $y [par $a x] [par $b x]
    }
    foreach {name xt} {XRS1 -19 XRS2 19 XRDE 19} {
        via1 [par $name x] $bothi
        hwire metal2 $bothi [par $name x] $xt
        via2 $xt $bothi
    }

    # Run VSS trunks
    foreach x {-19 19} {
        via2 $x -26.5
        vwire metal3 $x -26.5 [expr {$yn + 1.4}]
    }

    # Bring RP, RN and RD up to the sinks
    foreach {name x} {XRS1 -8.8 XRS2 8.8 XRDC -16.3} {
        stack $x $tophi
    }
    foreach {name x xs} {XS1 -8.8 -5 XS2 8.8 5} {
        vwire metal3 $x $tophi 11.0
        via2 $x 11.0
        via1 $xs 11.0
        hwire metal2 11.0 $x $xs
    }
    vwire metal3 -16.3 $tophi 12.0
    via2 -16.3 12.0
    via1 [sx XSD 1] 12.0
    hwire metal2 12.0 -16.3 [sx XSD 1]

    # Join CMC at the sink gates, diode and clamp
    set ycm [gvia XS1 1]
    foreach name {XS1 XS2} {
        gatebar $name 1
        via1 [par $name x] $ycm
    }
    rect metal1 [expr {[sx XSD 0] - 0.115}] [expr {$ys + 0.8}] [expr {[fx XSD 0] - 0.3}] [expr {[pady XSD 1] + 0.115}]
    gateout XSD 0 1 $ycm
    sdout XPC 0 11.3
    sdout XPC 1 10.7
    vwire metal2 [sx XPC 0] 11.3 $ycm 0.32
    hwire metal2 $ycm [fx XSD 0] 28
    port CMC metal2 28 $ycm
    hwire metal2 10.7 [sx XPC 1] 19
    via2 19 10.7

    # Join SP and SN
    foreach {s n x} {XS1 XN1 -5 XS2 XN2 5} {
        strap $s {0 2} 14.0
        via2 $x 14.0
        strap $n {0 2} [expr {$yn - 2}]
        via2 $x [expr {$yn - 2}]
        vwire metal3 $x 14.0 [expr {$yn - 2}]
    }

    # Wire outputs at the NMOS cascodes and clamps
    set yo [expr {$yn + 2}]
    strap XN1 {1} $yo [sx XPO1 0]
    sdout XPO1 0 $yo
    strap XN2 {1} $yo [sx XPO2 0]
    sdout XPO2 0 $yo
    via2 -5 $yo
    via2 5 $yo
    set ylo [expr {$yn + 1.4}]
    sdout XPO1 1 $ylo
    sdout XPO2 1 $ylo
    hwire metal2 $ylo [sx XPO1 1] -19
    hwire metal2 $ylo [sx XPO2 1] 19
    via2 -19 $ylo
    via2 19 $ylo

    # Run VNC and PD lanes
    set yvnc [expr {$yn + 5.6}]
    set ypd [expr {$yn + 6.4}]
    foreach name {XN1 XN2} {
        gatebar $name 1
        gateout $name 0 1 $yvnc
    }
    hwire metal2 $yvnc [fx XN2 0] -23
    port VNC metal2 -23 $yvnc
    foreach name {XPO1 XPO2 XPC} {
        gateout $name 0 1 $ypd
    }
    hwire metal2 $ypd [fx XPO1 0] 28
    port PD metal2 28 $ypd

    # Wire the PMOS cascodes
    foreach {name fold out} {XC1 -1.29 -5 XC2 1.29 5} {
        strap $name {0 2 4 6 8} [expr {$yc - 3}] [ringx $name -1] [ringx $name 1] $fold
        ringtie $name [expr {$yc - 3}]
        via2 $fold [expr {$yc - 3}]
        strap $name {1 3 5 7} [expr {$yc + 3}] $out
        via2 $out [expr {$yc + 3}]
        vwire metal3 $out $yo [expr {$yc + 3}]
        gatebar $name 1
    }
    hwire metal2 [expr {$yc + 3}] [sx XC1 1] -23
    hwire metal2 [expr {$yc + 3}] [sx XC2 7] 28
    port OUTP metal2 -23 [expr {$yc + 3}]
    port OUTN metal2 28 [expr {$yc + 3}]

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
    hwire metal2 $yvpc [par XC1 x] 28
    port VPC metal2 28 $yvpc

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
    strap XF $vdd [expr {$yf + 1.5}] [ringx XF -1] [ringx XF 1] [sx XFD 1] [sx XFDC 0] -23
    ringtie XF [expr {$yf + 1.5}]
    via1 [sx XFD 1] [expr {$yf + 1.5}]
    via1 [sx XFDC 0] [expr {$yf + 1.5}]
    strap XF $fx $yf
    strap XF $fy [expr {$yf - 1.5}]
    port VDD metal2 -23 [expr {$yf + 1.5}]
    stack 0 [expr {$yf + 1.5}]
    vwire metal3 0 5.23 [expr {$yf + 1.5}]
    via2 -1.29 $yf
    via2 1.29 [expr {$yf - 1.5}]
    vwire metal3 -1.29 -7.0 $yf
    vwire metal3 1.29 -7.0 [expr {$yf - 1.5}]
    set wells [lmap name {XF XFD XFDC} {lmap v [par $name bbox] {expr {$v * 0.005}}}]
    set x1 [tcl::mathfunc::min {*}[lmap b $wells {lindex $b 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap b $wells {lindex $b 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap b $wells {lindex $b 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap b $wells {lindex $b 3}]]
    rect nwell $x1 $y1 $x2 $y2

    # Bring FK up to the clamp diode
    set yk [expr {$yf - 1.0}]
    via1 [sx XFD 0] $yk
    via2 [sx XFD 0] $yk
    vwire metal3 [sx XFD 0] [expr {$yc - 2}] $yk

    # Join VPF at the fold gates, diode gate and switch
    gatebar XF 1
    set yg [gvia XF 1]
    stack 3.9 $yg
    via1 [fx XFD 0] $yg
    gatebar XFD 1
    sdout XFDC 1 [expr {$yf + 0.7}]
    hwire metal2 [expr {$yf + 0.7}] [sx XFDC 1] 26.9
    vwire metal2 26.9 [expr {$yf + 0.7}] $yg 0.32
    hwire metal2 $yg 3.9 26.9
    set ypdb [expr {$yf + 4.5}]
    gateout XFDC 0 1 $ypdb
    hwire metal2 $ypdb [fx XFDC 0] 28
    port PDB metal2 28 $ypdb

    snap lambda
    select top cell
}
}

# pf_vb and pf_cmfb blocks
namespace eval vb {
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
}

# Slice top cell
namespace eval unit {

# Paint in um, on the 5 nm grid
proc rect {layer x1 y1 x2 y2} {
    set v {}
    foreach c [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {
        lappend v [format %.3fum [expr {round($c * 200.0) / 200.0}]]
    }
    box values {*}$v
    paint $layer
}

proc hwire {layer y x1 x2 w} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc vwire {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# Stack metal2 to metal4, with the two cuts 0.6 um apart on one metal3 pad
proc stack {x y} {
    via2 $x $y
    via3 $x [expr {$y + 0.6}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.9}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
}

proc draw_pf_unit {} {
    load pf_unit
    snap internal

    # Place the blocks
    # The OTA keeps its own origin. pf_vb is flipped upside down so that its CR2 track lines up
    # with the OTA's CR2 at y = -10, and pf_cmfb is centred over the OTA for equal output runs.
    place pf_ota XOTA 0 0
    place pf_vb XVB -93.19 -3.6 v
    place pf_cmfb XCM -26.8 65.6

    # Track ends of the placed blocks
    set vbt -30.37
    set vbl -93.79
    set cml -27.4
    set cmr 27.4
    set otal -23.16
    set otar 28.16

    # Join CR2 across the gap at the full track width
    hwire m2 -10.0 [expr {$vbt - 0.3}] [expr {$otal + 0.16}] 1.6

    # Jog CR1 up to the OTA on metal3
    hwire m2 -11.4 [expr {$vbt - 0.3}] -25.2 0.4
    via2 -25.2 -11.4
    vwire m3 -25.2 -11.4 -1.5 0.3
    via2 -25.2 -1.5
    hwire m2 -1.5 -25.2 [expr {$otal + 0.16}] 0.4

    # Bring VTAIL down to the tail gate
    hwire m2 -4.8 [expr {$vbt - 0.3}] -26.2 0.4
    via2 -26.2 -4.8
    vwire m3 -26.2 -4.8 -28.48 0.3
    via2 -26.2 -28.48
    hwire m2 -28.48 -26.2 [expr {$otal + 0.16}] 0.26

    # Carry PD over the OTA on metal4 to its clamps
    hwire m2 -7.2 [expr {$vbt - 0.3}] -24.2 0.4
    stack -24.2 -7.2
    vwire m4 -24.2 -6.9 29.7 0.6
    hwire m4 29.4 -24.5 29.3 0.6
    stack 29.0 28.8
    vwire m2 29.0 28.8 29.53 0.28
    hwire m2 29.4 [expr {$otar - 0.16}] 29.14 0.26

    # Run OUTP and OUTN as mirror images to the two ends of pf_cmfb
    foreach {side y} {-1 71.8 1 72.6} {
        set xr [expr {$side * 5.0}]
        set xe [expr {$side * 30.0}]
        set xc [expr {$side * $cmr}]
        via3 $xr 40.6
        vwire m4 $xr 40.6 58.15 0.6
        via3 $xr 58.15
        hwire m3 58.15 $xr [expr {$xe + $side * 0.2}] 0.4
        vwire m3 $xe 57.95 $y 0.4
        via2 $xe $y
        hwire m2 $y $xe [expr {$xc - $side * 0.3}] 0.4
    }

    # Tie VNB from the OTA bias sink to pf_cmfb
    hwire m2 -25.755 [expr {$otar - 0.16}] 31.0 0.26
    stack 31.0 -25.755
    vwire m4 31.0 -25.455 67.5 0.6
    stack 31.0 67.2
    vwire m2 31.0 67.2 67.8 0.28
    hwire m2 67.8 [expr {$cmr - 0.3}] 31.0 0.4

    # Draw the supply straps
    set left -97.2
    set right 31.6
    rect m4 $left -35.0 $right -32.5
    rect m4 $left 81.5 $right 84.0

    # Drop VSS from the blocks to the lower strap
    hwire m2 -26.5 [expr {$otal + 0.16}] -28.0 0.26
    stack -28.0 -26.5
    hwire m2 -8.3 [expr {$vbt - 0.3}] -28.0 1.0
    stack -28.0 -8.3
    hwire m2 66.9 [expr {$cml + 0.3}] -28.0 0.6
    stack -28.0 66.9
    vwire m4 -28.0 -33.0 67.5 1.2
    hwire m2 -8.3 [expr {$vbl + 0.3}] -96.6 1.0
    stack -96.6 -8.3
    vwire m4 -96.6 -33.0 -7.4 1.2

    # Lift VDD from the blocks to the upper strap
    hwire m2 53.5 [expr {$otal + 0.16}] -31.0 0.26
    stack -31.0 53.5
    vwire m4 -31.0 53.8 82.0 1.2
    foreach x {-31.0 31.0} {
        hwire m2 76.7 [expr {$x < 0 ? $cml + 0.3 : $cmr - 0.3}] $x 0.6
        stack $x 76.7
        vwire m4 $x 77.0 82.0 1.2
    }
    hwire m2 -17.2 [expr {$vbl + 0.3}] -94.8 0.8
    stack -94.8 -17.2
    vwire m4 -94.8 -16.9 82.0 1.2

    # Label the ports
    foreach {name y} {INAP 6.2 INBP 6.8 VNC 28.6 OUTP 41.5} {
        pin $name m2 [expr {$otal - 0.2}] [expr {$y - 0.13}] [expr {$otal + 0.16}] [expr {$y + 0.13}]
    }
    foreach {name y} {INBN 7.4 INAN 8.0 CMC 15.355 OUTN 41.5 VPC 45.105 PDB 56.5 VNB -25.755} {
        pin $name m2 [expr {$otar - 0.16}] [expr {$y - 0.13}] [expr {$otar + 0.2}] [expr {$y + 0.13}]
    }
    foreach {name y} {VTAIL -4.8 VICN -5.6 VGI -6.4 PD -7.2 VGO -13.8 VICP -14.6 VPB -15.4} {
        pin $name m2 $vbl [expr {$y - 0.2}] [expr {$vbl + 0.3}] [expr {$y + 0.2}]
    }
    foreach {name y} {VCM 73.4 CMO 75.8} {
        pin $name m2 [expr {$cml - 0.4}] [expr {$y - 0.2}] [expr {$cml + 0.3}] [expr {$y + 0.2}]
    }
    pin VDD m4 $left 81.5 $right 84.0
    pin VSS m4 $left -35.0 $right -32.5

    snap lambda
    select top cell
}

}

# Draw the blocks and the slice
puts "Drawing pf_ota"
ota::draw_pf_ota
puts "Drawing pf_vb"
vb::draw_pf_vb
puts "Drawing pf_cmfb"
vb::draw_pf_cmfb
puts "Drawing pf_unit"
unit::draw_pf_unit

# Write the slice
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "pf_unit: %.2f x %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
file mkdir build/layout
gds write build/layout/pf_unit.gds
puts "Wrote build/layout/pf_unit.gds"
quit -noprompt
