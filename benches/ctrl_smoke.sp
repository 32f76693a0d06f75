Control logic smoke test at transistor level

* Supply
vsupply vdd 0 {vdd}

* Input vectors, one every 20 ns
* EN    1     1     1     0     1     0
* CODE  10101 01010 11111 11111 00000 01010
ven en 0 pwl(0 {vdd} 60n {vdd} 61n 0 80n 0 81n {vdd} 100n {vdd} 101n 0)
vcode0 code0 0 pwl(0 {vdd} 20n {vdd} 21n 0 40n 0 41n {vdd} 80n {vdd} 81n 0)
vcode1 code1 0 pwl(0 0 20n 0 21n {vdd} 80n {vdd} 81n 0 100n 0 101n {vdd})
vcode2 code2 0 pwl(0 {vdd} 20n {vdd} 21n 0 40n 0 41n {vdd} 80n {vdd} 81n 0)
vcode3 code3 0 pwl(0 0 20n 0 21n {vdd} 80n {vdd} 81n 0 100n 0 101n {vdd})
vcode4 code4 0 pwl(0 {vdd} 20n {vdd} 21n 0 40n 0 41n {vdd} 80n {vdd} 81n 0)

* Logic under test
xctrl en code0 code1 code2 code3 code4 d0 d1 d2 d3 d4 db0 db1 db2 db3 db4 pd pdb vdd 0 pf_ctrl

* DAC switch gates
cd0 d0 0 20f
cd1 d1 0 20f
cd2 d2 0 20f
cd3 d3 0 20f
cd4 d4 0 20f
cdb0 db0 0 20f
cdb1 db1 0 20f
cdb2 db2 0 20f
cdb3 db3 0 20f
cdb4 db4 0 20f

* Clamp switch gates of the macro
cpd pd 0 0.3p
cpdb pdb 0 0.3p

.control
set num_threads=1
tran 0.1n 120n
linearize

* Set the decision levels from the supply
let supply = v(vdd)[0]
let middle = 0.5 * supply
let high = 0.9 * supply
let low = 0.1 * supply
let errors = 0

* Check every output 2 ns before the next vector
* The expected levels are taken from the inputs themselves, so the vectors above can change alone.
* A sample index that has drifted off its time counts as an error.
foreach sample 180 380 580 780 980 1180
  let errors = errors + (abs(time[$sample] - $sample * 0.1n) gt 1p)
  let enable = v(en)[$sample] gt middle
  foreach bit 0 1 2 3 4
    let want = enable * (v(code$bit)[$sample] gt middle)
    let level = v(d$bit)[$sample]
    let errors = errors + want * (level lt high) + (1 - want) * (level gt low)
    let level = v(db$bit)[$sample]
    let errors = errors + (1 - want) * (level lt high) + want * (level gt low)
  end
  let level = v(pd)[$sample]
  let errors = errors + (1 - enable) * (level lt high) + enable * (level gt low)
  let level = v(pdb)[$sample]
  let errors = errors + enable * (level lt high) + (1 - enable) * (level gt low)
end

echo ctrl_smoke_errors = $&errors
.endc

.end
