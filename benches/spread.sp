Mismatch spread of the slices and nodes at the trimmed code

* supplies, code and enable
vdd vdd 0 {vdd}
ven en 0 {vdd}
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 {vdd}

* tone of 200 mV peak differential at VCM
vcm cm 0 {0.58*vdd}
vd vd 0 dc 0 ac 1 sin(0 0.2 2Meg)
ep sp cm vd 0 0.5
en sn cm vd 0 -0.5

.include $ROOT/circuits/pf_filter.spice
.include $ROOT/benches/harness.inc
x1 sp sn outp outn code0 code1 code2 code3 code4 en vdd pf_bench

.include $ROOT/benches/trim.inc

.control
* Read the gain at 100 kHz at the chosen code
ac lin 1 100k 100k
let dc_gain_db = db(v(outp)-v(outn))
echo "dc_gain_db = $&dc_gain_db"
echo "code = $code"

* Read V_B of each slice and the common mode and offset of each node
op
let vb_a_mv = 1000*(v(x1.xf.xlad.xa.cr1) - v(x1.xf.xlad.xa.cr2))
let vb_b_mv = 1000*(v(x1.xf.xlad.xb.cr1) - v(x1.xf.xlad.xb.cr2))
let vb_c_mv = 1000*(v(x1.xf.xlad.xc.cr1) - v(x1.xf.xlad.xc.cr2))
let vb_d_mv = 1000*(v(x1.xf.xlad.xd.cr1) - v(x1.xf.xlad.xd.cr2))
let cm1_mv = 1000*((v(x1.xf.v1p) + v(x1.xf.v1n))/2 - v(x1.xf.vcm))
let cm4_mv = 1000*((v(x1.xf.v4p) + v(x1.xf.v4n))/2 - v(x1.xf.vcm))
let cm3_mv = 1000*((v(outp) + v(outn))/2 - v(x1.xf.vcm))
let os1_mv = 1000*(v(x1.xf.v1p) - v(x1.xf.v1n))
let os4_mv = 1000*(v(x1.xf.v4p) - v(x1.xf.v4n))
let os3_mv = 1000*(v(outp) - v(outn))
let cr2_a_mv = 1000*v(x1.xf.xlad.xa.cr2)
echo "vb_a_mv = $&vb_a_mv"
echo "vb_b_mv = $&vb_b_mv"
echo "vb_c_mv = $&vb_c_mv"
echo "vb_d_mv = $&vb_d_mv"
echo "cm1_mv = $&cm1_mv"
echo "cm4_mv = $&cm4_mv"
echo "cm3_mv = $&cm3_mv"
echo "os1_mv = $&os1_mv"
echo "os4_mv = $&os4_mv"
echo "os3_mv = $&os3_mv"
echo "cr2_a_mv = $&cr2_a_mv"

* Run the tone from the operating point and keep every node for the peaks
save v(outp) v(outn) v(x1.xf.v1p) v(x1.xf.v1n) v(x1.xf.v4p) v(x1.xf.v4n)
tran 2n 3u 0 2n
let vdiff = v(outp)-v(outn)
let v4diff = v(x1.xf.v4p)-v(x1.xf.v4n)
let v1diff = v(x1.xf.v1p)-v(x1.xf.v1n)
meas tran v4_max max v4diff from=2u to=3u
meas tran v4_min min v4diff from=2u to=3u
meas tran v1_max max v1diff from=2u to=3u
meas tran v1_min min v1diff from=2u to=3u
let v4_peak_mv = 1000*max(v4_max, -v4_min)
let v1_peak_mv = 1000*max(v1_max, -v1_min)
echo "v4_peak_mv = $&v4_peak_mv"
echo "v1_peak_mv = $&v1_peak_mv"
set wr_singlescale
set wr_vecnames
wrdata spread.txt vdiff
.endc
.end
