Wake-up after a short power-down from a settled active state

* supplies and mid code 16, enabled from the start
vdd vdd 0 {vdd}
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 {vdd}

* enable low for gap seconds from 1 us
.param gap=100n t_off=1u
ven en 0 pwl(0 {vdd} {t_off} {vdd} {t_off+1n} 0 {t_off+gap} 0 {t_off+gap+1n} {vdd})

* tone of 100 mV peak differential at VCM, present throughout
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
tran 1n 3.1u 0 1n
let vdiff = v(outp)-v(outn)
let vcm = (v(outp)+v(outn))/2
set wr_singlescale
set wr_vecnames
wrdata wake_gap.txt vdiff vcm
.endc
.end
