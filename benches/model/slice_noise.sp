Slice input noise density of each input at one code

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

* slice with input A driven, into noiseless 1 kohm loads
vda vda 0 dc 0 ac 1
eap ap hold vda 0 0.5
ean an hold vda 0 -0.5
xa ap an hold hold oap oan cmca cmca srga sroa vpfa vga vga vcm vtail vpb vpc vnb vnc vicp vicn vfpr ha hab pd pdb vdd 0 pf_unit
gap oap hold oap hold 1m
gan oan hold oan hold 1m
* bench servo: SRG is set so that the held outputs carry no common-mode current, as the
* slice's own servo sets it in the filter; a 1 M, 1 pF lowpass keeps it slow like that servo
ba srgxa 0 v = 0.9 - 1e6*((v(oap)+v(oan)-2*v(hold))/1e3)
ra srgxa srga 1e6
ca srga 0 1p

* slice with input B driven, into noiseless 1 kohm loads
vdb vdb 0 dc 0 ac 1
ebp bp hold vdb 0 0.5
ebn bn hold vdb 0 -0.5
xb hold hold bp bn obp obn cmcb cmcb srgb srob vpfb vgb vgb vcm vtail vpb vpc vnb vnc vicp vicn vfpr ha hab pd pdb vdd 0 pf_unit
gbp obp hold obp hold 1m
gbn obn hold obn hold 1m
* bench servo: SRG is set so that the held outputs carry no common-mode current, as the
* slice's own servo sets it in the filter; a 1 M, 1 pF lowpass keeps it slow like that servo
bb srgxb 0 v = 0.9 - 1e6*((v(obp)+v(obn)-2*v(hold))/1e3)
rb srgxb srgb 1e6
cb srgb 0 1p

* The default sparse solver is kept, because KLU breaks .noise.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(oap,oan) vda dec 20 100k 10Meg
setplot noise1
wrdata noise_a.txt inoise_spectrum
noise v(obp,obn) vdb dec 20 100k 10Meg
setplot noise3
wrdata noise_b.txt inoise_spectrum
echo "slice_noise_done"
.endc
.end
