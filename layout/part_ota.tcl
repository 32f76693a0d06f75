# Layout of pf_ota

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
