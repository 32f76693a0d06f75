Unit OTA distortion and least quad overdrive, both inputs at 200 mV peak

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

* both inputs driven with the 2 MHz tone, as in OTA A
vd vd 0 dc 0 sin(0 0.2 2Meg)
ep inp vcm vd 0 0.5
en inn vcm vd 0 -0.5
xu inp inn inp inn outp outn cmc cmc srgu srou vpfu vg vg vcm vtail vpb vpc vnb vnc vicp vicn vfpr ha hab pd pdb vdd 0 pf_unit

* outputs held at VCM to read the output current
ecopy vcmb 0 vcm 0 1
vop vcmb outp 0
von vcmb outn 0

* bench servo: SRG is set so that the held outputs carry no common-mode current, as the
* slice's own servo sets it in the filter; a 1 M, 1 pF lowpass keeps it slow like that servo
bu srgxu 0 v = 0.9 + 1e6*(i(vop)+i(von))
ru srgxu srgu 1e6
cu srgu 0 1p

* Run with --schematic, because the device probes need the schematic names.
.control
set num_threads=1
save i(vop) i(von) v(xu.cr1) v(vcm)
save @m.xu.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xu.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vth]
save @m.xu.xota.xqa2.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xu.xota.xqa2.msky130_fd_pr__nfet_01v8_lvt[vth]
tran 2n 2u 0 2n
let ov1 = @m.xu.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xu.xota.xqa1.msky130_fd_pr__nfet_01v8_lvt[vth]
let ov2 = @m.xu.xota.xqa2.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xu.xota.xqa2.msky130_fd_pr__nfet_01v8_lvt[vth]
meas tran ov1_min min ov1 from=1u to=2u
meas tran ov2_min min ov2 from=1u to=2u
meas tran ov_rest avg ov1 from=1u to=2u
let least_ov_mv = 1000*min(ov1_min, ov2_min)
let pair_a_ov_mv = 1000*ov_rest
echo "least_ov_mv = $&least_ov_mv"
echo "pair_a_ov_mv = $&pair_a_ov_mv"

* Scale the output current to mA so that the spectrum script reads it as a column.
let iout = 1000*(i(vop)-i(von))
set wr_singlescale
set wr_vecnames
wrdata hd.txt iout
.endc
.end
