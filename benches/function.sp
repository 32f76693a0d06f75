Whole macro at mid code after an enable edge, 2 MHz and 50 MHz tones

* supplies
vdd vdd 0 {vdd}

* mid code 16 and enable, with real edges
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 pwl(0 0 10n 0 11n {vdd})
ven en 0 pwl(0 0 100n 0 101n {vdd})

* two tones of 100 mV peak differential at VCM
.param tone=0.1
vcm cm 0 {0.58*vdd}
vd vd 0 dc 0 sin(0 {tone} 2Meg) 
vh vh vd sin(0 {tone} 50Meg)
ep sp cm vh 0 0.5
en sn cm vh 0 -0.5

.include $ROOT/circuits/pf_filter.spice
.include $ROOT/benches/harness.inc
x1 sp sn outp outn code0 code1 code2 code3 code4 en vdd pf_bench

.control
set num_threads=1
save v(outp) v(outn) v(sp) v(sn)
tran 0.5n 2.5u 0 0.5n
let vout = v(outp)-v(outn)
let vsource = v(sp)-v(sn)

* Correlate the last microsecond with each tone.
let s_low = sin(2*pi*2e6*time)
let c_low = cos(2*pi*2e6*time)
let s_high = sin(2*pi*50e6*time)
let c_high = cos(2*pi*50e6*time)
let p1 = vout*s_low
let p2 = vout*c_low
let p3 = vout*s_high
let p4 = vout*c_high
meas tran a1 integ p1 from=1.5u to=2.5u
meas tran a2 integ p2 from=1.5u to=2.5u
meas tran a3 integ p3 from=1.5u to=2.5u
meas tran a4 integ p4 from=1.5u to=2.5u
let p5 = vsource*s_low
let p6 = vsource*c_low
meas tran a5 integ p5 from=1.5u to=2.5u
meas tran a6 integ p6 from=1.5u to=2.5u
let amp_low = 2*sqrt(a1^2 + a2^2)/1u
let amp_high = 2*sqrt(a3^2 + a4^2)/1u
let amp_source = 2*sqrt(a5^2 + a6^2)/1u
let gain_db = 20*log10(amp_low/amp_source)
let reject_db = 20*log10(amp_low/amp_high)
echo "gain_db = $&gain_db"
echo "reject_db = $&reject_db"
.endc
.end
