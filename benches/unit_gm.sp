Slice transconductance at code 14 with the outputs held at VCM

* supplies, code 14 and enable
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 10u
vc0 c0 0 0
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 {vdd}
vc4 c4 0 0
ven e 0 {vdd}
.include $ROOT/benches/harness.inc
vdrv vdrv 0 {vdd}
xd0 c0 code0 vdrv bench_drive
xd1 c1 code1 vdrv bench_drive
xd2 c2 code2 vdrv bench_drive
xd3 c3 code3 vdrv bench_drive
xd4 c4 code4 vdrv bench_drive
xde e en vdrv bench_drive

* one slice on the shared bias, input A driven, input B at VCM
.include $ROOT/circuits/pf_filter.spice
xs iref code0 code1 code2 code3 code4 en hld hldb ha hab vfr vcf vcm vtail vpb vpc vnb vnc vicp vicn vfpr fc fcb pd pdb vdd 0 pf_support
vd vd 0 dc 0 ac 1
ep inp vcm vd 0 0.5
en inn vcm vd 0 -0.5
xu inp inn vcm vcm outp outn cmc cmc srgu srou vpfu vg vg vcm vtail vpb vpc vnb vnc vicp vicn vfpr ha hab pd pdb vdd 0 pf_unit

* outputs held at VCM by buffered copies, so that the divider carries no output current
eh hold 0 vcm 0 1
vop outp hold 0
von outn hold 0

* bench servo: SRG is set so that the held outputs carry no common-mode current, as the
* slice's own servo sets it in the filter; a 1 M, 1 pF lowpass keeps it slow like that servo
bu srgxu 0 v = 0.9 - 1e6*(i(vop)+i(von))
ru srgxu srgu 1e6
cu srgu 0 1p

.control
set num_threads=1
ac lin 1 100k 100k
* differential output current, out of OUTP less out of OUTN, over the input
let gm = real(i(vop) - i(von))
let gm_us = gm*1e6
echo "gm_us = $&gm_us"
.endc
.end
