Unit OTA noise with its device summary

* supplies, mid code 16 and enable
vdd vdd 0 {vdd}
ven en 0 {vdd}
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 {vdd}
vref vref 0 {vdd}
iref vref iref 10u

.include $ROOT/circuits/pf_filter.spice
xs iref code0 code1 code2 code3 code4 en hld hldb ha hab vfr vcf vcm vtail vpb vpc vnb vnc vicp vicn vfpr fc fcb pd pdb vdd 0 pf_support

* input A driven, input B at VCM
vd vd 0 dc 0 ac 1
ep inp vcm vd 0 0.5
en inn vcm vd 0 -0.5
xu inp inn vcm vcm outp outn cmc cmc srgu srou vpfu vg vg vcm vtail vpb vpc vnb vnc vicp vicn vfpr ha hab pd pdb vdd 0 pf_unit

* noiseless 1 kohm loads to a copy of VCM turn the output current into a voltage
ecopy vcmb 0 vcm 0 1
gp outp vcmb outp vcmb 1m
gn outn vcmb outn vcmb 1m

* bench servo: SRG is set so that the held outputs carry no common-mode current, as the
* slice's own servo sets it in the filter; a 1 M, 1 pF lowpass keeps it slow like that servo
bu srgxu 0 v = 0.9 - 1e6*((v(outp)+v(outn)-2*v(vcmb))/1e3)
ru srgxu srgu 1e6
cu srgu 0 1p

* Run with --schematic, because the device names are read.
.control
set num_threads=1
noise v(outp,outn) vd dec 20 100k 10Meg 1000
let vin_uvrms = inoise_total*1e6
echo "vin_uvrms = $&vin_uvrms"
let total = onoise_total^2
let quad = onoise_total.m.xu.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xu.xota.xqa2.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xu.xota.xqa3.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xu.xota.xqa4.msky130_fd_pr__nfet_01v8_lvt^2
let quad = quad + onoise_total.m.xu.xota.xqb1.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xu.xota.xqb2.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xu.xota.xqb3.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xu.xota.xqb4.msky130_fd_pr__nfet_01v8_lvt^2
let fold = onoise_total.m.xu.xota.xf1.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xu.xota.xf2.msky130_fd_pr__pfet_01v8^2
let sink = onoise_total.m.xu.xota.xs1.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xu.xota.xs2.msky130_fd_pr__nfet_01v8^2
let quad_pct = 100*quad/total
let fold_pct = 100*fold/total
let sink_pct = 100*sink/total
let other_pct = 100 - quad_pct - fold_pct - sink_pct
echo "quad_pct = $&quad_pct"
echo "fold_pct = $&fold_pct"
echo "sink_pct = $&sink_pct"
echo "other_pct = $&other_pct"
.endc
.end
