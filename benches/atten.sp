Stopband attenuation at the trimmed code

* supplies, code and enable
vdd vdd 0 {vdd}
ven en 0 {vdd}
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 {vdd}

* differential input at VCM
vcm cm 0 {0.58*vdd}
vd vd 0 dc 0 ac 1
ep sp cm vd 0 0.5
en sn cm vd 0 -0.5

.include $ROOT/circuits/pf_filter.spice
.include $ROOT/benches/harness.inc
x1 sp sn outp outn code0 code1 code2 code3 code4 en vdd pf_bench

.include $ROOT/benches/trim.inc

.control
ac dec 100 100k 100Meg
let gain_rel = db(v(outp)-v(outn)) - db(v(outp)-v(outn))[0]
let start = 2.5*$fp_best*1e6
meas ac worst max gain_rel from=$&start to=100Meg
let min_db = -worst
echo "min_db = $&min_db"
set wr_singlescale
set wr_vecnames
wrdata response.txt gain_rel

* node peaks over the passband, against the input
let vin = v(x1.inp)-v(x1.inn)
let peak1 = abs(v(x1.xf.v1p)-v(x1.xf.v1n))/abs(vin)
let peak4 = abs(v(x1.xf.v4p)-v(x1.xf.v4n))/abs(vin)
let peak3 = abs(v(outp)-v(outn))/abs(vin)
let edge = $fp_best*1e6
meas ac node1_peak max peak1 from=100k to=$&edge
meas ac node4_peak max peak4 from=100k to=$&edge
meas ac node3_peak max peak3 from=100k to=$&edge
.endc
.end
