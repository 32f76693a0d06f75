DAC linearity, headroom and power-down leakage

* power the DAC through a current sense
vdd vdd 0 {vdd}
vss vss 0 0
vsense vdd vdd_dac 0

* build VPB from four unit stacks with their cascode drains on VPB
XR1 rmid1 vpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 rmid2 vpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3 rmid3 vpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR4 rmid4 vpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR5 vpb vpc rmid1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR6 vpb vpc rmid2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR7 vpb vpc rmid3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR8 vpb vpc rmid4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref_pb vpb 0 4u

* build VPC from one long diode
XR9 vpc vpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
iref_pc vpc 0 1u

* hold the bias clamps open until the power-down step
rclamp_pb vpb vdd 1e12
rclamp_pc vpc vdd 1e12

* drive the code and PD
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vdb0 db0 0 {vdd}
vdb1 db1 0 {vdd}
vdb2 db2 0 {vdd}
vdb3 db3 0 {vdd}
vdb4 db4 0 {vdd}
vpd pd 0 0

xdac d0 d1 d2 d3 d4 db0 db1 db2 db3 db4 pd vpb vpc iout vdd_dac vss pf_dac

* load IOUT with a diode near 0.7 V at 26 uA
vout iout load 0
XL1 load load 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* force IOUT to 0.95 V for the headroom step only
rforce load force 1e12
vforce force 0 0.95

.control
set num_threads=1

* preset every result to a value no working run can give
* Each op opens a new plot. A result is read there into the shell variable
* reading, the plot is destroyed, and only then is it written into the
* constant plot, because an indexed let in the op plot makes a new vector.
setplot const
let iout = vector(32)*0 - 999
let hi = -999
let min_sat = -9999
let pd_alone = -1e9
let pd_leak = -1e9

* read the supply level
op
let result = v(vdd)
set reading = "$&result"
destroy all
let hi = $reading
unset reading

* sweep every code
echo "sweeping 32 codes"
let code = 0
while code < 32
  let bit = 0
  while bit < 5
    let level = floor(code/2^bit) - 2*floor(code/2^(bit+1))
    let dlevel = hi*level
    let dblevel = hi*(1 - level)
    set b = "$&bit"
    alter vd{$b} dc = dlevel
    alter vdb{$b} dc = dblevel
    let bit = bit + 1
  end
  op
  let result = i(vout)*1e6
  set reading = "$&result"
  destroy all
  let iout[code] = $reading
  unset reading
  let code = code + 1
end

* compare with the line through codes 0 and 31
let lsb = (iout[31] - iout[0])/31
let ideal = iout[0] + lsb*vector(32)
let inl = maximum(abs(iout - ideal))/lsb
let steps = vector(31)
let k = 0
while k < 31
  let steps[k] = (iout[k+1] - iout[k])/lsb - 1
  let k = k + 1
end
let dnl = maximum(abs(steps))
let msb_error = abs((iout[16] - iout[0])/lsb - 16)

* check saturation at code 31 with IOUT forced to 0.95 V
echo "checking headroom"
alter rforce = 1e-3
op
let margins = vector(102)*0 - 9.999
let unit = 1
while unit <= 51
  * skip the numbers of the always-on units that the DAC no longer has
  if unit = 13
    while unit < 21
      let margins[2*unit-2] = 9.999
      let margins[2*unit-1] = 9.999
      let unit = unit + 1
    end
  end
  let cascode = unit + 100
  set u = "$&unit"
  set c = "$&cascode"
  set source = "@m.xdac.xm{$u}.msky130_fd_pr__pfet_01v8"
  set cas = "@m.xdac.xm{$c}.msky130_fd_pr__pfet_01v8"
  set source_vds = "{$source}[vds]"
  set source_vdsat = "{$source}[vdsat]"
  set cas_vds = "{$cas}[vds]"
  set cas_vdsat = "{$cas}[vdsat]"
  let margins[2*unit-2] = abs($source_vds) - abs($source_vdsat)
  let margins[2*unit-1] = abs($cas_vds) - abs($cas_vdsat)
  let unit = unit + 1
end
let result = minimum(margins)*1e3
set reading = "$&result"
destroy all
let min_sat = $reading
unset reading
alter rforce = 1e12

* raise PD alone with the bias still running
echo "checking power-down"
alter vpd dc = hi
op
let result = (i(vout) + i(vss))*1e9
set reading = "$&result"
destroy all
let pd_alone = $reading
unset reading

* clamp VPB and VPC to VDD as the bias block does
alter iref_pb dc = 0
alter iref_pc dc = 0
alter rclamp_pb = 1e-3
alter rclamp_pc = 1e-3
op
let result = i(vsense)*1e9
set reading = "$&result"
destroy all
let pd_leak = $reading
unset reading

* report
let code0 = iout[0]
let code14 = iout[14]
let code31 = iout[31]
echo "iout_code0_ua = $&code0"
echo "iout_code14_ua = $&code14"
echo "iout_code31_ua = $&code31"
echo "inl_lsb = $&inl"
echo "dnl_lsb = $&dnl"
echo "msb_error_lsb = $&msb_error"
echo "pd_leak_na = $&pd_leak"
echo "pd_alone_na = $&pd_alone"
echo "min_sat_mv = $&min_sat"
.endc

.end
