Floating V_B source loop phase margin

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

* one slice on the shared bias, inputs at VCM, outputs on the node-1 capacitance
.include $ROOT/circuits/pf_filter.spice
xs iref code0 code1 code2 code3 code4 en hld hldb ha hab vfr vcf vcm vtail vpb vpc vnb vnc vicp vicn vfpr fc fcb pd pdb vdd 0 pf_support
xu vcm vcm vcm vcm outp outn cmc cmc srou srou vpfu vgo vgi vcm vtail vpb vpc vnb vnc vicp vicn vfpr ha hab pd pdb vdd 0 pf_unit
xcp outp 0 sky130_fd_pr__cap_mim_m3_1 w=38.8 l=38.8
xcn outn 0 sky130_fd_pr__cap_mim_m3_1 w=38.8 l=38.8

* Tian probe between the amplifier output and the pass-device gate
vp vgi vgo dc 0 ac 0
ip 0 vgo dc 0 ac 0

.control
set num_threads=1
op
alter vp acmag = 1
ac dec 40 10k 2G
let vy = v(vgi)
set vplot = $curplot
alter vp acmag = 0
alter ip acmag = 1
ac dec 40 10k 2G
let ixy = -i(vp)
let loop = 1/({$vplot}.vy + ixy) - 1
let mag = abs(loop)
let phase = 180/pi*cph(loop)
meas ac fc when mag=1 fall=1
meas ac phc find phase at=fc
let pm_deg = 180 + phc

* A loop whose gain is negative at low frequency has positive feedback, so it fails.
if real(loop[0]) < 0
  echo "loop gain is negative at low frequency"
  let pm_deg = -180
end
let dc_gain_db = db(loop[0])
echo "pm_deg = $&pm_deg"
.endc
.end
