Slice DC transfer of its two inputs at one code

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/pf_filter.spice
.include $ROOT/benches/harness.inc

* supplies, code and enable through the logic drivers
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 10u
vdrv vdrv 0 {vdd}
vc0 c0 0 $LEVEL0
vc1 c1 0 $LEVEL1
vc2 c2 0 $LEVEL2
vc3 c3 0 $LEVEL3
vc4 c4 0 $LEVEL4
ven e 0 {vdd}
xd0 c0 code0 vdrv bench_drive
xd1 c1 code1 vdrv bench_drive
xd2 c2 code2 vdrv bench_drive
xd3 c3 code3 vdrv bench_drive
xd4 c4 code4 vdrv bench_drive
xde e en vdrv bench_drive
xs iref code0 code1 code2 code3 code4 en hld hldb ha hab vfr vcf vcm vtail vpb vpc vnb vnc vicp vicn vfpr fc fcb pd pdb vdd 0 pf_support

* buffered copy of VCM that holds every undriven port
eh hold 0 vcm 0 1

* one sweep source for four slices
vd vd 0 dc 0

* input A on the sweep, input B held, outputs held
eaap aap hold vd 0 0.5
eaan aan hold vd 0 -0.5
xa aap aan hold hold aop aon cmca cmca srga sroa vpfa vga vga vcm vtail vpb vpc vnb vnc vicp vicn vfpr ha hab pd pdb vdd 0 pf_unit
vaop aop hold 0
vaon aon hold 0
* bench servo: SRG is set so that the held outputs carry no common-mode current, as the
* slice's own servo sets it in the filter; a 1 M, 1 pF lowpass keeps it slow like that servo
ba srgxa 0 v = 0.9 - 1e6*(i(vaop)+i(vaon))
ra srgxa srga 1e6
ca srga 0 1p

* input B on the sweep, input A held, outputs held
ebbp bbp hold vd 0 0.5
ebbn bbn hold vd 0 -0.5
xb hold hold bbp bbn bop bon cmcb cmcb srgb srob vpfb vgb vgb vcm vtail vpb vpc vnb vnc vicp vicn vfpr ha hab pd pdb vdd 0 pf_unit
vbop bop hold 0
vbon bon hold 0
* bench servo: SRG is set so that the held outputs carry no common-mode current, as the
* slice's own servo sets it in the filter; a 1 M, 1 pF lowpass keeps it slow like that servo
bb srgxb 0 v = 0.9 - 1e6*(i(vbop)+i(vbon))
rb srgxb srgb 1e6
cb srgb 0 1p

* both inputs on the sweep, outputs held
esumap sumap hold vd 0 0.5
esuman suman hold vd 0 -0.5
esumbp sumbp hold vd 0 0.5
esumbn sumbn hold vd 0 -0.5
xsum sumap suman sumbp sumbn sumop sumon cmcsum cmcsum srgsum srosum vpfsum vgsum vgsum vcm vtail vpb vpc vnb vnc vicp vicn vfpr ha hab pd pdb vdd 0 pf_unit
vsumop sumop hold 0
vsumon sumon hold 0
* bench servo: SRG is set so that the held outputs carry no common-mode current, as the
* slice's own servo sets it in the filter; a 1 M, 1 pF lowpass keeps it slow like that servo
bsum srgxsum 0 v = 0.9 - 1e6*(i(vsumop)+i(vsumon))
rsum srgxsum srgsum 1e6
csum srgsum 0 1p

* input B on the inverted sweep, outputs held
edifferenceap differenceap hold vd 0 0.5
edifferencean differencean hold vd 0 -0.5
edifferencebp differencebp hold vd 0 -0.5
edifferencebn differencebn hold vd 0 0.5
xdifference differenceap differencean differencebp differencebn differenceop differenceon cmcdifference cmcdifference srgdifference srodifference vpfdifference vgdifference vgdifference vcm vtail vpb vpc vnb vnc vicp vicn vfpr ha hab pd pdb vdd 0 pf_unit
vdifferenceop differenceop hold 0
vdifferenceon differenceon hold 0
* bench servo: SRG is set so that the held outputs carry no common-mode current, as the
* slice's own servo sets it in the filter; a 1 M, 1 pF lowpass keeps it slow like that servo
bdifference srgxdifference 0 v = 0.9 - 1e6*(i(vdifferenceop)+i(vdifferenceon))
rdifference srgxdifference srgdifference 1e6
cdifference srgdifference 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vd -$SPAN $SPAN $STEP
let vin = v(vd)
let i_a = i(vaop) - i(vaon)
let i_b = i(vbop) - i(vbon)
let i_sum = i(vsumop) - i(vsumon)
let i_difference = i(vdifferenceop) - i(vdifferenceon)
wrdata transfer.txt vin i_a i_b i_sum i_difference
echo "slice_dc_done"
.endc
.end
