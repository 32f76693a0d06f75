Wake-up from an enable edge with a 5 MHz tone

* supplies and mid code 16
vdd vdd 0 {vdd}
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 pwl(0 0 10n 0 11n {vdd})
ven en 0 pwl(0 0 100n 0 101n {vdd})

* tone of 100 mV peak differential at VCM, present before the edge
vcm cm 0 {0.58*vdd}
vd vd 0 dc 0 sin(0 0.1 5Meg)
ep sp cm vd 0 0.5
en sn cm vd 0 -0.5

.include $ROOT/circuits/pf_filter.spice
.include $ROOT/benches/harness.inc
x1 sp sn outp outn code0 code1 code2 code3 code4 en vdd pf_bench

.control
set num_threads=1
save v(outp) v(outn)
tran 1n 2.1u 0 1n
let vdiff = v(outp)-v(outn)
let vcm = (v(outp)+v(outn))/2
set wr_singlescale
set wr_vecnames
wrdata wake.txt vdiff vcm
.endc
.end
