Distance of every CMC line from the rails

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
vd vd 0 0
ep sp cm vd 0 0.5
en sn cm vd 0 -0.5

.include $ROOT/circuits/pf_filter.spice
.include $ROOT/benches/harness.inc
x1 sp sn outp outn code0 code1 code2 code3 code4 en vdd pf_bench

* Levels come from a transient after the enable, because a failed operating point would pass silently.
.control
set num_threads=1
save v(x1.xf.cmc1) v(x1.xf.cmc3) v(x1.xf.cmc4) v(vdd)
tran 1n 1.5u 0 10n
let distance = 10
foreach line cmc1 cmc3 cmc4
  meas tran level find v(x1.xf.$line) at=1.5u
  let low_side = level
  let high_side = $&v(vdd)[0] - level
  if low_side < distance
    let distance = low_side
  end
  if high_side < distance
    let distance = high_side
  end
end
let cmc_rail_mv = 1000*distance
echo "cmc_rail_mv = $&cmc_rail_mv"
.endc
.end
