Slice admittances against the cutoff code

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/pf_filter.spice
.include $ROOT/benches/harness.inc

* supplies, code and enable through the logic drivers
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 10u
vdrv vdrv 0 {vdd}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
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

* slice with input A driven and its outputs held
vda vda 0 dc 0 ac 1
eap ap hold vda 0 0.5
ean an hold vda 0 -0.5
viap ap iap 0
vian an ian 0
xa iap ian hold hold oap oan cmca cmca srga sroa vpfa vga vga vcm vtail vpb vpc vnb vnc vicp vicn vfpr ha hab pd pdb vdd 0 pf_unit
voap oap hold 0
voan oan hold 0
* bench servo: SRG is set so that the held outputs carry no common-mode current, as the
* slice's own servo sets it in the filter; a 1 M, 1 pF lowpass keeps it slow like that servo
ba srgxa 0 v = 0.9 - 1e6*(i(voap)+i(voan))
ra srgxa srga 1e6
ca srga 0 1p

* slice with input B driven and its outputs held
vdb vdb 0 dc 0 ac 1
ebp bp hold vdb 0 0.5
ebn bn hold vdb 0 -0.5
vibp bp ibp 0
vibn bn ibn 0
xb hold hold ibp ibn obp obn cmcb cmcb srgb srob vpfb vgb vgb vcm vtail vpb vpc vnb vnc vicp vicn vfpr ha hab pd pdb vdd 0 pf_unit
vobp obp hold 0
vobn obn hold 0
* bench servo: SRG is set so that the held outputs carry no common-mode current, as the
* slice's own servo sets it in the filter; a 1 M, 1 pF lowpass keeps it slow like that servo
bb srgxb 0 v = 0.9 - 1e6*(i(vobp)+i(vobn))
rb srgxb srgb 1e6
cb srgb 0 1p

* slice with its outputs driven and its inputs held
vdo vdo 0 dc 0 ac 1
eop op hold vdo 0 0.5
eon on hold vdo 0 -0.5
vxp op xp 0
vxn on xn 0
xo hold hold hold hold xp xn cmco cmco srgo sroo vpfo vgo vgo vcm vtail vpb vpc vnb vnc vicp vicn vfpr ha hab pd pdb vdd 0 pf_unit
* bench servo: SRG is set so that the held outputs carry no common-mode current, as the
* slice's own servo sets it in the filter; a 1 M, 1 pF lowpass keeps it slow like that servo
bo srgxo 0 v = 0.9 + 1e6*(i(vxp)+i(vxn))
ro srgxo srgo 1e6
co srgo 0 1p

.control
set num_threads=1
foreach code $CODES
  let code_value = $code
  let level0 = $VDD*(code_value - 2*floor(code_value/2))
  let level1 = $VDD*(floor(code_value/2) - 2*floor(code_value/4))
  let level2 = $VDD*(floor(code_value/4) - 2*floor(code_value/8))
  let level3 = $VDD*(floor(code_value/8) - 2*floor(code_value/16))
  let level4 = $VDD*floor(code_value/16)
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2
  alter vc3 dc = $&level3
  alter vc4 dc = $&level4
  ac dec 1 100k 10Meg

  * differential currents out of each output pair and into each input pair
  let ya_out = i(voap) - i(voan)
  let ya_in = i(viap) - i(vian)
  let yb_out = i(vobp) - i(vobn)
  let yb_in = i(vibp) - i(vibn)
  let yo = i(vxp) - i(vxn)
  let r0 = real(ya_out[0])
  let r1 = real(ya_out[2])
  let r2 = imag(ya_out[2])
  let r3 = real(ya_in[2])
  let r4 = imag(ya_in[2])
  let r5 = real(yb_out[0])
  let r6 = real(yb_out[2])
  let r7 = imag(yb_out[2])
  let r8 = real(yb_in[2])
  let r9 = imag(yb_in[2])
  let r10 = real(yo[0])
  let r11 = real(yo[2])
  let r12 = imag(yo[2])
  echo "slice_ac $code $&r0 $&r1 $&r2 $&r3 $&r4 $&r5 $&r6 $&r7 $&r8 $&r9 $&r10 $&r11 $&r12"
  destroy all
end
echo "slice_ac_done"
.endc
.end
