Unit integrator phase error at 10 MHz with 1 pF differential load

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

* one slice on the shared bias, input A driven, input B at VCM
.include $ROOT/circuits/pf_filter.spice
xs iref code0 code1 code2 code3 code4 en hld hldb ha hab vfr vcf vcm vtail vpb vpc vnb vnc vicp vicn vfpr fc fcb pd pdb vdd 0 pf_support
vd vd 0 dc 0 ac 1
ep inp vcm vd 0 0.5
en inn vcm vd 0 -0.5
xu inp inn vcm vcm outp outn cmc cmc srou srou vpfu vg vg vcm vtail vpb vpc vnb vnc vicp vicn vfpr ha hab pd pdb vdd 0 pf_unit

* 1 pF between the outputs
cl outp outn 1p

.control
set num_threads=1
ac dec 50 100k 100Meg
let phase = 180/pi*cph(v(outp)-v(outn))
meas ac phase10 find phase at=10Meg
let phase_err_deg = abs(phase10 + 90)
echo "phase_err_deg = $&phase_err_deg"
.endc
.end
