Start-up from either rail against a normal wake-up

* supplies and mid code 16
vdd vdd 0 {vdd}
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 {vdd}
.param en_at=100n start_level=0
ven en 0 pwl(0 0 {en_at} 0 {en_at+1n} {vdd})

* tone of 100 mV peak differential at VCM
vcm cm 0 {0.58*vdd}
vd vd 0 dc 0 sin(0 0.1 5Meg)
ep sp cm vd 0 0.5
en sn cm vd 0 -0.5

.include $ROOT/circuits/pf_filter.spice
.include $ROOT/benches/harness.inc
x1 sp sn outp outn code0 code1 code2 code3 code4 en vdd pf_bench

* filter nodes and the nodes of the local loops and servos
.ic v(x1.xf.v1p)={start_level} v(x1.xf.v1n)={start_level} v(x1.xf.v4p)={start_level} v(x1.xf.v4n)={start_level}
.ic v(outp)={start_level} v(outn)={start_level}
.ic v(x1.xf.cmc1)={start_level} v(x1.xf.cmc3)={start_level} v(x1.xf.cmc4)={start_level}
.ic v(x1.xf.xlad.vga)={start_level} v(x1.xf.xlad.vgb)={start_level} v(x1.xf.xlad.vgc)={start_level} v(x1.xf.xlad.vgd)={start_level}
.ic v(x1.xf.srg1)={start_level} v(x1.xf.srg3)={start_level} v(x1.xf.srg4)={start_level}
.ic v(x1.xf.sro1)={start_level} v(x1.xf.sro3)={start_level} v(x1.xf.sro4)={start_level}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)

* Wake normally from power-down.
tran 1n 2.1u 0 1n
let vdiff = v(outp)-v(outn)
let vcm = (v(outp)+v(outn))/2
wrdata wake_normal.txt vdiff vcm

* Start with every node at VSS and the enable rising at once.
alterparam en_at = 1n
reset
tran 1n 2.1u 0 1n uic
let vdiff = v(outp)-v(outn)
let vcm = (v(outp)+v(outn))/2
wrdata start_low.txt vdiff vcm

* Start with the filter and loop nodes at VDD.
op
let supply = v(vdd)
alterparam start_level = $&supply
reset
tran 1n 2.1u 0 1n uic
let vdiff = v(outp)-v(outn)
let vcm = (v(outp)+v(outn))/2
wrdata start_high.txt vdiff vcm
.endc
.end
