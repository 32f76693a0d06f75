Input-referred noise from 0.1 to 10 MHz at the trimmed code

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

* The default sparse solver is kept, because KLU breaks .noise.
.control
noise v(outp,outn) vd dec 20 100k 10Meg
* The integrated totals are the current plot now.
let vin_uvrms = inoise_total*1e6
let vout_uvrms = onoise_total*1e6
echo "vin_uvrms = $&vin_uvrms"
echo "vout_uvrms = $&vout_uvrms"

* Write the input-referred density for the datasheet
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt inoise_spectrum
.endc
.end
