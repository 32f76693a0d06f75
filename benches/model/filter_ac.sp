Transistor filter response at the trimmed code

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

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
let gain_db = db(v(outp)-v(outn))
set wr_singlescale
set wr_vecnames
wrdata response.txt gain_db
echo "filter_trim $code $fp_best $fp_mid"
echo "filter_ac_done"
.endc
.end
