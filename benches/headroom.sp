Headroom of every stage with the 2 MHz tone at 200 mV peak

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

* Run with --schematic at ss_hot and ss_cold; each margin is Vds less Vdsat, least over the last two periods.
.control
save @m.x1.xf.xlad.xa.xvb.xt.msky130_fd_pr__nfet_01v8[vds] @m.x1.xf.xlad.xa.xvb.xt.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x1.xf.xlad.xb.xvb.xt.msky130_fd_pr__nfet_01v8[vds] @m.x1.xf.xlad.xb.xvb.xt.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x1.xf.xlad.xc.xvb.xt.msky130_fd_pr__nfet_01v8[vds] @m.x1.xf.xlad.xc.xvb.xt.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x1.xf.xlad.xd.xvb.xt.msky130_fd_pr__nfet_01v8[vds] @m.x1.xf.xlad.xd.xvb.xt.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x1.xf.xlad.xa.xvb.xin.msky130_fd_pr__nfet_01v8[vds] @m.x1.xf.xlad.xa.xvb.xin.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x1.xf.xlad.xb.xvb.xin.msky130_fd_pr__nfet_01v8[vds] @m.x1.xf.xlad.xb.xvb.xin.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x1.xf.xlad.xc.xvb.xin.msky130_fd_pr__nfet_01v8[vds] @m.x1.xf.xlad.xc.xvb.xin.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x1.xf.xlad.xd.xvb.xin.msky130_fd_pr__nfet_01v8[vds] @m.x1.xf.xlad.xd.xvb.xin.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x1.xf.xlad.xa.xota.xf1.msky130_fd_pr__pfet_01v8[vds] @m.x1.xf.xlad.xa.xota.xf1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.x1.xf.xlad.xb.xota.xf1.msky130_fd_pr__pfet_01v8[vds] @m.x1.xf.xlad.xb.xota.xf1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.x1.xf.xlad.xc.xota.xf1.msky130_fd_pr__pfet_01v8[vds] @m.x1.xf.xlad.xc.xota.xf1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.x1.xf.xlad.xd.xota.xf1.msky130_fd_pr__pfet_01v8[vds] @m.x1.xf.xlad.xd.xota.xf1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.x1.xf.xlad.xa.xota.xf2.msky130_fd_pr__pfet_01v8[vds] @m.x1.xf.xlad.xa.xota.xf2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.x1.xf.xlad.xb.xota.xf2.msky130_fd_pr__pfet_01v8[vds] @m.x1.xf.xlad.xb.xota.xf2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.x1.xf.xlad.xc.xota.xf2.msky130_fd_pr__pfet_01v8[vds] @m.x1.xf.xlad.xc.xota.xf2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.x1.xf.xlad.xd.xota.xf2.msky130_fd_pr__pfet_01v8[vds] @m.x1.xf.xlad.xd.xota.xf2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.x1.xf.xlad.xa.xota.xc1.msky130_fd_pr__pfet_01v8[vds] @m.x1.xf.xlad.xa.xota.xc1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.x1.xf.xlad.xb.xota.xc1.msky130_fd_pr__pfet_01v8[vds] @m.x1.xf.xlad.xb.xota.xc1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.x1.xf.xlad.xc.xota.xc1.msky130_fd_pr__pfet_01v8[vds] @m.x1.xf.xlad.xc.xota.xc1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.x1.xf.xlad.xd.xota.xc1.msky130_fd_pr__pfet_01v8[vds] @m.x1.xf.xlad.xd.xota.xc1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.x1.xf.xlad.xa.xota.xc2.msky130_fd_pr__pfet_01v8[vds] @m.x1.xf.xlad.xa.xota.xc2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.x1.xf.xlad.xb.xota.xc2.msky130_fd_pr__pfet_01v8[vds] @m.x1.xf.xlad.xb.xota.xc2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.x1.xf.xlad.xc.xota.xc2.msky130_fd_pr__pfet_01v8[vds] @m.x1.xf.xlad.xc.xota.xc2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.x1.xf.xlad.xd.xota.xc2.msky130_fd_pr__pfet_01v8[vds] @m.x1.xf.xlad.xd.xota.xc2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.x1.xf.xlad.xa.xota.xn1.msky130_fd_pr__nfet_01v8[vds] @m.x1.xf.xlad.xa.xota.xn1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x1.xf.xlad.xb.xota.xn1.msky130_fd_pr__nfet_01v8[vds] @m.x1.xf.xlad.xb.xota.xn1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x1.xf.xlad.xc.xota.xn1.msky130_fd_pr__nfet_01v8[vds] @m.x1.xf.xlad.xc.xota.xn1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x1.xf.xlad.xd.xota.xn1.msky130_fd_pr__nfet_01v8[vds] @m.x1.xf.xlad.xd.xota.xn1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x1.xf.xlad.xa.xota.xn2.msky130_fd_pr__nfet_01v8[vds] @m.x1.xf.xlad.xa.xota.xn2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x1.xf.xlad.xb.xota.xn2.msky130_fd_pr__nfet_01v8[vds] @m.x1.xf.xlad.xb.xota.xn2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x1.xf.xlad.xc.xota.xn2.msky130_fd_pr__nfet_01v8[vds] @m.x1.xf.xlad.xc.xota.xn2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x1.xf.xlad.xd.xota.xn2.msky130_fd_pr__nfet_01v8[vds] @m.x1.xf.xlad.xd.xota.xn2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x1.xf.xlad.xa.xota.xs1.msky130_fd_pr__nfet_01v8[vds] @m.x1.xf.xlad.xa.xota.xs1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x1.xf.xlad.xb.xota.xs1.msky130_fd_pr__nfet_01v8[vds] @m.x1.xf.xlad.xb.xota.xs1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x1.xf.xlad.xc.xota.xs1.msky130_fd_pr__nfet_01v8[vds] @m.x1.xf.xlad.xc.xota.xs1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x1.xf.xlad.xd.xota.xs1.msky130_fd_pr__nfet_01v8[vds] @m.x1.xf.xlad.xd.xota.xs1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x1.xf.xlad.xa.xota.xs2.msky130_fd_pr__nfet_01v8[vds] @m.x1.xf.xlad.xa.xota.xs2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x1.xf.xlad.xb.xota.xs2.msky130_fd_pr__nfet_01v8[vds] @m.x1.xf.xlad.xb.xota.xs2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x1.xf.xlad.xc.xota.xs2.msky130_fd_pr__nfet_01v8[vds] @m.x1.xf.xlad.xc.xota.xs2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x1.xf.xlad.xd.xota.xs2.msky130_fd_pr__nfet_01v8[vds] @m.x1.xf.xlad.xd.xota.xs2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x1.xf.xlad.xa.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x1.xf.xlad.xa.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.x1.xf.xlad.xb.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x1.xf.xlad.xb.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.x1.xf.xlad.xc.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x1.xf.xlad.xc.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.x1.xf.xlad.xd.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x1.xf.xlad.xd.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.x1.xf.xlad.xa.xota.xqa3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x1.xf.xlad.xa.xota.xqa3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.x1.xf.xlad.xb.xota.xqa3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x1.xf.xlad.xb.xota.xqa3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.x1.xf.xlad.xc.xota.xqa3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x1.xf.xlad.xc.xota.xqa3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.x1.xf.xlad.xd.xota.xqa3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x1.xf.xlad.xd.xota.xqa3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.x1.xf.xsup.xbias.xpbs.msky130_fd_pr__nfet_01v8[vds] @m.x1.xf.xsup.xbias.xpbs.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x1.xf.xsup.xbias.xnls.msky130_fd_pr__pfet_01v8[vds] @m.x1.xf.xsup.xbias.xnls.msky130_fd_pr__pfet_01v8[vdsat]
save @m.x1.xf.xsup.xbias.xpcs.msky130_fd_pr__nfet_01v8[vds] @m.x1.xf.xsup.xbias.xpcs.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x1.xf.xsup.xbias.xncs.msky130_fd_pr__pfet_01v8[vds] @m.x1.xf.xsup.xbias.xncs.msky130_fd_pr__pfet_01v8[vdsat]
save @m.x1.xf.xsup.xbias.xgas.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x1.xf.xsup.xbias.xgas.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.x1.xf.xsup.xbias.xgbs.msky130_fd_pr__nfet_01v8[vds] @m.x1.xf.xsup.xbias.xgbs.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x1.xf.xsup.xbias.xgac.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x1.xf.xsup.xbias.xgac.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.x1.xf.xsup.xbias.xgbc.msky130_fd_pr__nfet_01v8[vds] @m.x1.xf.xsup.xbias.xgbc.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x1.xf.xsup.xbias.xdtm.msky130_fd_pr__pfet_01v8[vds] @m.x1.xf.xsup.xbias.xdtm.msky130_fd_pr__pfet_01v8[vdsat]
save @m.x1.xf.xsup.xbias.xips.msky130_fd_pr__nfet_01v8[vds] @m.x1.xf.xsup.xbias.xips.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x1.xf.xsup.xbias.xrq.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x1.xf.xsup.xbias.xrq.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.x1.xf.xsup.xbias.xgip.msky130_fd_pr__pfet_01v8[vds] @m.x1.xf.xsup.xbias.xgip.msky130_fd_pr__pfet_01v8[vdsat]
save @m.x1.xf.xsup.xbias.xgin.msky130_fd_pr__nfet_01v8[vds] @m.x1.xf.xsup.xbias.xgin.msky130_fd_pr__nfet_01v8[vdsat]
tran 2n 3u 0 2n
* tail
let margin = 1
let m = abs(@m.x1.xf.xlad.xa.xvb.xt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xf.xlad.xa.xvb.xt.msky130_fd_pr__nfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xb.xvb.xt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xf.xlad.xb.xvb.xt.msky130_fd_pr__nfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xc.xvb.xt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xf.xlad.xc.xvb.xt.msky130_fd_pr__nfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xd.xvb.xt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xf.xlad.xd.xvb.xt.msky130_fd_pr__nfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let tail_margin_mv = 1000*margin
echo "tail_margin_mv = $&tail_margin_mv"
* icf sink
let margin = 1
let m = abs(@m.x1.xf.xlad.xa.xvb.xin.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xf.xlad.xa.xvb.xin.msky130_fd_pr__nfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xb.xvb.xin.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xf.xlad.xb.xvb.xin.msky130_fd_pr__nfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xc.xvb.xin.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xf.xlad.xc.xvb.xin.msky130_fd_pr__nfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xd.xvb.xin.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xf.xlad.xd.xvb.xin.msky130_fd_pr__nfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let icf_sink_margin_mv = 1000*margin
echo "icf_sink_margin_mv = $&icf_sink_margin_mv"
* fold
let margin = 1
let m = abs(@m.x1.xf.xlad.xa.xota.xf1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xf.xlad.xa.xota.xf1.msky130_fd_pr__pfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xb.xota.xf1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xf.xlad.xb.xota.xf1.msky130_fd_pr__pfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xc.xota.xf1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xf.xlad.xc.xota.xf1.msky130_fd_pr__pfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xd.xota.xf1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xf.xlad.xd.xota.xf1.msky130_fd_pr__pfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xa.xota.xf2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xf.xlad.xa.xota.xf2.msky130_fd_pr__pfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xb.xota.xf2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xf.xlad.xb.xota.xf2.msky130_fd_pr__pfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xc.xota.xf2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xf.xlad.xc.xota.xf2.msky130_fd_pr__pfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xd.xota.xf2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xf.xlad.xd.xota.xf2.msky130_fd_pr__pfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let fold_margin_mv = 1000*margin
echo "fold_margin_mv = $&fold_margin_mv"
* pcasc
let margin = 1
let m = abs(@m.x1.xf.xlad.xa.xota.xc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xf.xlad.xa.xota.xc1.msky130_fd_pr__pfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xb.xota.xc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xf.xlad.xb.xota.xc1.msky130_fd_pr__pfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xc.xota.xc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xf.xlad.xc.xota.xc1.msky130_fd_pr__pfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xd.xota.xc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xf.xlad.xd.xota.xc1.msky130_fd_pr__pfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xa.xota.xc2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xf.xlad.xa.xota.xc2.msky130_fd_pr__pfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xb.xota.xc2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xf.xlad.xb.xota.xc2.msky130_fd_pr__pfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xc.xota.xc2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xf.xlad.xc.xota.xc2.msky130_fd_pr__pfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xd.xota.xc2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xf.xlad.xd.xota.xc2.msky130_fd_pr__pfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let pcasc_margin_mv = 1000*margin
echo "pcasc_margin_mv = $&pcasc_margin_mv"
* ncasc
let margin = 1
let m = abs(@m.x1.xf.xlad.xa.xota.xn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xf.xlad.xa.xota.xn1.msky130_fd_pr__nfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xb.xota.xn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xf.xlad.xb.xota.xn1.msky130_fd_pr__nfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xc.xota.xn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xf.xlad.xc.xota.xn1.msky130_fd_pr__nfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xd.xota.xn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xf.xlad.xd.xota.xn1.msky130_fd_pr__nfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xa.xota.xn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xf.xlad.xa.xota.xn2.msky130_fd_pr__nfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xb.xota.xn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xf.xlad.xb.xota.xn2.msky130_fd_pr__nfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xc.xota.xn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xf.xlad.xc.xota.xn2.msky130_fd_pr__nfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xd.xota.xn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xf.xlad.xd.xota.xn2.msky130_fd_pr__nfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let ncasc_margin_mv = 1000*margin
echo "ncasc_margin_mv = $&ncasc_margin_mv"
* sink
let margin = 1
let m = abs(@m.x1.xf.xlad.xa.xota.xs1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xf.xlad.xa.xota.xs1.msky130_fd_pr__nfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xb.xota.xs1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xf.xlad.xb.xota.xs1.msky130_fd_pr__nfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xc.xota.xs1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xf.xlad.xc.xota.xs1.msky130_fd_pr__nfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xd.xota.xs1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xf.xlad.xd.xota.xs1.msky130_fd_pr__nfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xa.xota.xs2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xf.xlad.xa.xota.xs2.msky130_fd_pr__nfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xb.xota.xs2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xf.xlad.xb.xota.xs2.msky130_fd_pr__nfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xc.xota.xs2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xf.xlad.xc.xota.xs2.msky130_fd_pr__nfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xd.xota.xs2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xf.xlad.xd.xota.xs2.msky130_fd_pr__nfet_01v8[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let sink_margin_mv = 1000*margin
echo "sink_margin_mv = $&sink_margin_mv"
* quad
let margin = 1
let m = abs(@m.x1.xf.xlad.xa.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xf.xlad.xa.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xb.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xf.xlad.xb.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xc.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xf.xlad.xc.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xd.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xf.xlad.xd.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xa.xota.xqa3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xf.xlad.xa.xota.xqa3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xb.xota.xqa3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xf.xlad.xb.xota.xqa3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xc.xota.xqa3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xf.xlad.xc.xota.xqa3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let m = abs(@m.x1.xf.xlad.xd.xota.xqa3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xf.xlad.xd.xota.xqa3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas tran low min m from=1u to=3u
if low < margin
  let margin = low
end
let quad_margin_mv = 1000*margin
echo "quad_margin_mv = $&quad_margin_mv"
* bias devices
let margin = 1
let m = abs(@m.x1.xf.xsup.xbias.xpbs.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xf.xsup.xbias.xpbs.msky130_fd_pr__nfet_01v8[vdsat])
meas tran pbs_low min m from=1u to=3u
let pbs_mv = 1000*pbs_low
echo "pbs_mv = $&pbs_mv"
if pbs_low < margin
  let margin = pbs_low
end
let m = abs(@m.x1.xf.xsup.xbias.xnls.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xf.xsup.xbias.xnls.msky130_fd_pr__pfet_01v8[vdsat])
meas tran nls_low min m from=1u to=3u
let nls_mv = 1000*nls_low
echo "nls_mv = $&nls_mv"
if nls_low < margin
  let margin = nls_low
end
let m = abs(@m.x1.xf.xsup.xbias.xpcs.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xf.xsup.xbias.xpcs.msky130_fd_pr__nfet_01v8[vdsat])
meas tran pcs_low min m from=1u to=3u
let pcs_mv = 1000*pcs_low
echo "pcs_mv = $&pcs_mv"
if pcs_low < margin
  let margin = pcs_low
end
let m = abs(@m.x1.xf.xsup.xbias.xncs.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xf.xsup.xbias.xncs.msky130_fd_pr__pfet_01v8[vdsat])
meas tran ncs_low min m from=1u to=3u
let ncs_mv = 1000*ncs_low
echo "ncs_mv = $&ncs_mv"
if ncs_low < margin
  let margin = ncs_low
end
let m = abs(@m.x1.xf.xsup.xbias.xgas.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xf.xsup.xbias.xgas.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas tran gas_low min m from=1u to=3u
let gas_mv = 1000*gas_low
echo "gas_mv = $&gas_mv"
if gas_low < margin
  let margin = gas_low
end
let m = abs(@m.x1.xf.xsup.xbias.xgbs.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xf.xsup.xbias.xgbs.msky130_fd_pr__nfet_01v8[vdsat])
meas tran gbs_low min m from=1u to=3u
let gbs_mv = 1000*gbs_low
echo "gbs_mv = $&gbs_mv"
if gbs_low < margin
  let margin = gbs_low
end
let m = abs(@m.x1.xf.xsup.xbias.xgac.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xf.xsup.xbias.xgac.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas tran gac_low min m from=1u to=3u
let gac_mv = 1000*gac_low
echo "gac_mv = $&gac_mv"
if gac_low < margin
  let margin = gac_low
end
let m = abs(@m.x1.xf.xsup.xbias.xgbc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xf.xsup.xbias.xgbc.msky130_fd_pr__nfet_01v8[vdsat])
meas tran gbc_low min m from=1u to=3u
let gbc_mv = 1000*gbc_low
echo "gbc_mv = $&gbc_mv"
if gbc_low < margin
  let margin = gbc_low
end
let m = abs(@m.x1.xf.xsup.xbias.xdtm.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xf.xsup.xbias.xdtm.msky130_fd_pr__pfet_01v8[vdsat])
meas tran dtm_low min m from=1u to=3u
let dtm_mv = 1000*dtm_low
echo "dtm_mv = $&dtm_mv"
if dtm_low < margin
  let margin = dtm_low
end
let m = abs(@m.x1.xf.xsup.xbias.xips.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xf.xsup.xbias.xips.msky130_fd_pr__nfet_01v8[vdsat])
meas tran ips_low min m from=1u to=3u
let ips_mv = 1000*ips_low
echo "ips_mv = $&ips_mv"
if ips_low < margin
  let margin = ips_low
end
let m = abs(@m.x1.xf.xsup.xbias.xrq.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xf.xsup.xbias.xrq.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas tran rq_low min m from=1u to=3u
let rq_mv = 1000*rq_low
echo "rq_mv = $&rq_mv"
if rq_low < margin
  let margin = rq_low
end
let m = abs(@m.x1.xf.xsup.xbias.xgip.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xf.xsup.xbias.xgip.msky130_fd_pr__pfet_01v8[vdsat])
meas tran gip_low min m from=1u to=3u
let gip_mv = 1000*gip_low
echo "gip_mv = $&gip_mv"
if gip_low < margin
  let margin = gip_low
end
let m = abs(@m.x1.xf.xsup.xbias.xgin.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xf.xsup.xbias.xgin.msky130_fd_pr__nfet_01v8[vdsat])
meas tran gin_low min m from=1u to=3u
let gin_mv = 1000*gin_low
echo "gin_mv = $&gin_mv"
if gin_low < margin
  let margin = gin_low
end
let bias_margin_mv = 1000*margin
echo "bias_margin_mv = $&bias_margin_mv"
.endc
.end
