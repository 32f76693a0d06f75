Mismatch spread of the nodes and slices, and the quads' range, at the trimmed code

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

* Run with --schematic, because the overdrive is read from the quad devices' own vgs and vth.
.control
* Read the gain at 100 kHz at the chosen code
ac lin 1 100k 100k
let dc_gain_db = db(v(outp)-v(outn))
echo "dc_gain_db = $&dc_gain_db"
echo "code = $code"

* Read V_B of each slice and the common mode and offset of each node
op
let cm1_mv = 1000*((v(x1.xf.v1p) + v(x1.xf.v1n))/2 - v(x1.xf.vcm))
let cm4_mv = 1000*((v(x1.xf.v4p) + v(x1.xf.v4n))/2 - v(x1.xf.vcm))
let cm3_mv = 1000*((v(outp) + v(outn))/2 - v(x1.xf.vcm))
let os1_mv = 1000*(v(x1.xf.v1p) - v(x1.xf.v1n))
let os4_mv = 1000*(v(x1.xf.v4p) - v(x1.xf.v4n))
let os3_mv = 1000*(v(outp) - v(outn))
echo "cm1_mv = $&cm1_mv"
echo "cm4_mv = $&cm4_mv"
echo "cm3_mv = $&cm3_mv"
echo "os1_mv = $&os1_mv"
echo "os4_mv = $&os4_mv"
echo "os3_mv = $&os3_mv"
let vb_a_mv = 1000*(v(x1.xf.xlad.xa.cr1) - v(x1.xf.xlad.xa.cr2))
echo "vb_a_mv = $&vb_a_mv"
let vb_b_mv = 1000*(v(x1.xf.xlad.xb.cr1) - v(x1.xf.xlad.xb.cr2))
echo "vb_b_mv = $&vb_b_mv"
let vb_c_mv = 1000*(v(x1.xf.xlad.xc.cr1) - v(x1.xf.xlad.xc.cr2))
echo "vb_c_mv = $&vb_c_mv"
let vb_d_mv = 1000*(v(x1.xf.xlad.xd.cr1) - v(x1.xf.xlad.xd.cr2))
echo "vb_d_mv = $&vb_d_mv"

* Keep the pair-A devices of both quads of every slice, on CR1
save @m.x1.xf.xlad.xa.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.x1.xf.xlad.xa.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.x1.xf.xlad.xa.xota.xqa2.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.x1.xf.xlad.xa.xota.xqa2.msky130_fd_pr__nfet_01v8_lvt[vth] @m.x1.xf.xlad.xa.xota.xqb1.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.x1.xf.xlad.xa.xota.xqb1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.x1.xf.xlad.xa.xota.xqb2.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.x1.xf.xlad.xa.xota.xqb2.msky130_fd_pr__nfet_01v8_lvt[vth]
save @m.x1.xf.xlad.xb.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.x1.xf.xlad.xb.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.x1.xf.xlad.xb.xota.xqa2.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.x1.xf.xlad.xb.xota.xqa2.msky130_fd_pr__nfet_01v8_lvt[vth] @m.x1.xf.xlad.xb.xota.xqb1.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.x1.xf.xlad.xb.xota.xqb1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.x1.xf.xlad.xb.xota.xqb2.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.x1.xf.xlad.xb.xota.xqb2.msky130_fd_pr__nfet_01v8_lvt[vth]
save @m.x1.xf.xlad.xc.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.x1.xf.xlad.xc.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.x1.xf.xlad.xc.xota.xqa2.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.x1.xf.xlad.xc.xota.xqa2.msky130_fd_pr__nfet_01v8_lvt[vth] @m.x1.xf.xlad.xc.xota.xqb1.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.x1.xf.xlad.xc.xota.xqb1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.x1.xf.xlad.xc.xota.xqb2.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.x1.xf.xlad.xc.xota.xqb2.msky130_fd_pr__nfet_01v8_lvt[vth]
save @m.x1.xf.xlad.xd.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.x1.xf.xlad.xd.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.x1.xf.xlad.xd.xota.xqa2.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.x1.xf.xlad.xd.xota.xqa2.msky130_fd_pr__nfet_01v8_lvt[vth] @m.x1.xf.xlad.xd.xota.xqb1.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.x1.xf.xlad.xd.xota.xqb1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.x1.xf.xlad.xd.xota.xqb2.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.x1.xf.xlad.xd.xota.xqb2.msky130_fd_pr__nfet_01v8_lvt[vth]
save v(outp) v(outn)

* Run the tone from the operating point
tran 2n 3u 0 2n

* Take each slice's least pair-A overdrive over the last microsecond, and its mean there
let ov_a0 = @m.x1.xf.xlad.xa.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.x1.xf.xlad.xa.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vth]
meas tran ovmin_a0 min ov_a0 from=2u to=3u
meas tran ovavg_a0 avg ov_a0 from=2u to=3u
let ov_a1 = @m.x1.xf.xlad.xa.xota.xqa2.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.x1.xf.xlad.xa.xota.xqa2.msky130_fd_pr__nfet_01v8_lvt[vth]
meas tran ovmin_a1 min ov_a1 from=2u to=3u
meas tran ovavg_a1 avg ov_a1 from=2u to=3u
let ov_a2 = @m.x1.xf.xlad.xa.xota.xqb1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.x1.xf.xlad.xa.xota.xqb1.msky130_fd_pr__nfet_01v8_lvt[vth]
meas tran ovmin_a2 min ov_a2 from=2u to=3u
meas tran ovavg_a2 avg ov_a2 from=2u to=3u
let ov_a3 = @m.x1.xf.xlad.xa.xota.xqb2.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.x1.xf.xlad.xa.xota.xqb2.msky130_fd_pr__nfet_01v8_lvt[vth]
meas tran ovmin_a3 min ov_a3 from=2u to=3u
meas tran ovavg_a3 avg ov_a3 from=2u to=3u
let least_ov_a_mv = 1000*min(min(ovmin_a0, ovmin_a1), min(ovmin_a2, ovmin_a3))
let ov_a_mv = 250*(ovavg_a0 + ovavg_a1 + ovavg_a2 + ovavg_a3)
echo "least_ov_a_mv = $&least_ov_a_mv"
echo "ov_a_mv = $&ov_a_mv"
let ov_b0 = @m.x1.xf.xlad.xb.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.x1.xf.xlad.xb.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vth]
meas tran ovmin_b0 min ov_b0 from=2u to=3u
meas tran ovavg_b0 avg ov_b0 from=2u to=3u
let ov_b1 = @m.x1.xf.xlad.xb.xota.xqa2.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.x1.xf.xlad.xb.xota.xqa2.msky130_fd_pr__nfet_01v8_lvt[vth]
meas tran ovmin_b1 min ov_b1 from=2u to=3u
meas tran ovavg_b1 avg ov_b1 from=2u to=3u
let ov_b2 = @m.x1.xf.xlad.xb.xota.xqb1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.x1.xf.xlad.xb.xota.xqb1.msky130_fd_pr__nfet_01v8_lvt[vth]
meas tran ovmin_b2 min ov_b2 from=2u to=3u
meas tran ovavg_b2 avg ov_b2 from=2u to=3u
let ov_b3 = @m.x1.xf.xlad.xb.xota.xqb2.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.x1.xf.xlad.xb.xota.xqb2.msky130_fd_pr__nfet_01v8_lvt[vth]
meas tran ovmin_b3 min ov_b3 from=2u to=3u
meas tran ovavg_b3 avg ov_b3 from=2u to=3u
let least_ov_b_mv = 1000*min(min(ovmin_b0, ovmin_b1), min(ovmin_b2, ovmin_b3))
let ov_b_mv = 250*(ovavg_b0 + ovavg_b1 + ovavg_b2 + ovavg_b3)
echo "least_ov_b_mv = $&least_ov_b_mv"
echo "ov_b_mv = $&ov_b_mv"
let ov_c0 = @m.x1.xf.xlad.xc.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.x1.xf.xlad.xc.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vth]
meas tran ovmin_c0 min ov_c0 from=2u to=3u
meas tran ovavg_c0 avg ov_c0 from=2u to=3u
let ov_c1 = @m.x1.xf.xlad.xc.xota.xqa2.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.x1.xf.xlad.xc.xota.xqa2.msky130_fd_pr__nfet_01v8_lvt[vth]
meas tran ovmin_c1 min ov_c1 from=2u to=3u
meas tran ovavg_c1 avg ov_c1 from=2u to=3u
let ov_c2 = @m.x1.xf.xlad.xc.xota.xqb1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.x1.xf.xlad.xc.xota.xqb1.msky130_fd_pr__nfet_01v8_lvt[vth]
meas tran ovmin_c2 min ov_c2 from=2u to=3u
meas tran ovavg_c2 avg ov_c2 from=2u to=3u
let ov_c3 = @m.x1.xf.xlad.xc.xota.xqb2.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.x1.xf.xlad.xc.xota.xqb2.msky130_fd_pr__nfet_01v8_lvt[vth]
meas tran ovmin_c3 min ov_c3 from=2u to=3u
meas tran ovavg_c3 avg ov_c3 from=2u to=3u
let least_ov_c_mv = 1000*min(min(ovmin_c0, ovmin_c1), min(ovmin_c2, ovmin_c3))
let ov_c_mv = 250*(ovavg_c0 + ovavg_c1 + ovavg_c2 + ovavg_c3)
echo "least_ov_c_mv = $&least_ov_c_mv"
echo "ov_c_mv = $&ov_c_mv"
let ov_d0 = @m.x1.xf.xlad.xd.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.x1.xf.xlad.xd.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vth]
meas tran ovmin_d0 min ov_d0 from=2u to=3u
meas tran ovavg_d0 avg ov_d0 from=2u to=3u
let ov_d1 = @m.x1.xf.xlad.xd.xota.xqa2.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.x1.xf.xlad.xd.xota.xqa2.msky130_fd_pr__nfet_01v8_lvt[vth]
meas tran ovmin_d1 min ov_d1 from=2u to=3u
meas tran ovavg_d1 avg ov_d1 from=2u to=3u
let ov_d2 = @m.x1.xf.xlad.xd.xota.xqb1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.x1.xf.xlad.xd.xota.xqb1.msky130_fd_pr__nfet_01v8_lvt[vth]
meas tran ovmin_d2 min ov_d2 from=2u to=3u
meas tran ovavg_d2 avg ov_d2 from=2u to=3u
let ov_d3 = @m.x1.xf.xlad.xd.xota.xqb2.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.x1.xf.xlad.xd.xota.xqb2.msky130_fd_pr__nfet_01v8_lvt[vth]
meas tran ovmin_d3 min ov_d3 from=2u to=3u
meas tran ovavg_d3 avg ov_d3 from=2u to=3u
let least_ov_d_mv = 1000*min(min(ovmin_d0, ovmin_d1), min(ovmin_d2, ovmin_d3))
let ov_d_mv = 250*(ovavg_d0 + ovavg_d1 + ovavg_d2 + ovavg_d3)
echo "least_ov_d_mv = $&least_ov_d_mv"
echo "ov_d_mv = $&ov_d_mv"
let least_ov_mv = min(min(least_ov_a_mv, least_ov_b_mv), min(least_ov_c_mv, least_ov_d_mv))
echo "least_ov_mv = $&least_ov_mv"

let vdiff = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata spread.txt vdiff
.endc
.end
