Powered-down current into the VDD pin

* supplies and mid code 16
vdd vdd 0 {vdd}
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 pwl(0 0 10n 0 11n {vdd})
ven en 0 0

* input held at VCM
vcm cm 0 {0.58*vdd}
vd vd 0 0
ep sp cm vd 0 0.5
en sn cm vd 0 -0.5

.include $ROOT/circuits/pf_filter.spice
.include $ROOT/benches/harness.inc
x1 sp sn outp outn code0 code1 code2 code3 code4 en vdd pf_bench

* Idle current comes from a transient, because a failed operating point would pass silently.
.control
set num_threads=1
save i(vdd)
tran 1n 2u 0 10n
let idd = -i(vdd)
meas tran idd_mean avg idd from=1u to=2u
let idd_ua = idd_mean*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
