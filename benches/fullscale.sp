Full-scale tone near the passband edge: 9 MHz at 200 mV peak

* supplies, code and enable
vdd vdd 0 {vdd}
ven en 0 {vdd}
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 {vdd}

* tone of 200 mV peak differential at VCM
vcm cm 0 {0.58*vdd}
vd vd 0 dc 0 ac 1 sin(0 0.2 9Meg)
ep sp cm vd 0 0.5
en sn cm vd 0 -0.5

.include $ROOT/circuits/pf_filter.spice
.include $ROOT/benches/harness.inc
x1 sp sn outp outn code0 code1 code2 code3 code4 en vdd pf_bench

.include $ROOT/benches/trim.inc

.control
save v(outp) v(outn) v(x1.xf.v1p) v(x1.xf.v1n) v(x1.xf.v4p) v(x1.xf.v4n)
tran 1n 2u 0 1n
let vdiff = v(outp)-v(outn)
let v4 = v(x1.xf.v4p)-v(x1.xf.v4n)
let v1 = v(x1.xf.v1p)-v(x1.xf.v1n)
meas tran v4_peak max v4 from=1u to=2u
meas tran v1_peak max v1 from=1u to=2u
let node4_peak_mv = 1000*v4_peak
let node1_peak_mv = 1000*v1_peak
echo "node4_peak_mv = $&node4_peak_mv"
echo "node1_peak_mv = $&node1_peak_mv"
set wr_singlescale
set wr_vecnames
wrdata full.txt vdiff
.endc
.end
