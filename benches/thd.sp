THD of a 2 MHz tone of 200 mV peak at the trimmed code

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
vd vd 0 dc 0 ac 1 sin(0 0.2 2Meg)
ep sp cm vd 0 0.5
en sn cm vd 0 -0.5

.include $ROOT/circuits/pf_filter.spice
.include $ROOT/benches/harness.inc
x1 sp sn outp outn code0 code1 code2 code3 code4 en vdd pf_bench

.include $ROOT/benches/trim.inc

* Start from the operating point at the trimmed code; the last four periods are analysed.
.control
save v(outp) v(outn)
tran 2n 3u 0 2n
let vdiff = v(outp)-v(outn)
let vcm = (v(outp)+v(outn))/2
set wr_singlescale
set wr_vecnames
wrdata thd.txt vdiff vcm
.endc
.end
