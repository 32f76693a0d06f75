Active power at the trimmed code

* supplies, code and enable
vdd vdd 0 {vdd}
ven en 0 {vdd}
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 {vdd}

* input held at VCM
vcm cm 0 {0.58*vdd}
vd vd 0 dc 0 ac 1
ep sp cm vd 0 0.5
en sn cm vd 0 -0.5

.include $ROOT/circuits/pf_filter.spice
.include $ROOT/benches/harness.inc
x1 sp sn outp outn code0 code1 code2 code3 code4 en vdd pf_bench

.include $ROOT/benches/trim.inc

* Supply current comes from a transient at the trimmed code.
.control
save i(vdd)
tran 1n 1u 0 10n
let idd = -i(vdd)
meas tran idd_mean avg idd from=0.5u to=1u
let active_mw = idd_mean*$vsup*1e3
echo "active_mw = $&active_mw"
.endc
.end
