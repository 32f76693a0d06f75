Bias replica loop margin and overdrive reference loop gain

* supplies, reference and code 16
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 10u
ven en 0 {vdd}
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 {vdd}

* input from 200 ohm per side at VCM
vcm cm 0 {0.58*vdd}
rsp cm inp 200
rsn cm inn 200

* support and ladder as in the filter, common-mode loops closed
.include $ROOT/circuits/pf_filter.spice
xs iref code0 code1 code2 code3 code4 en hld hldb ha hab vfr vcf vcm vtail vpb vpc vnb vnc vicp vicn vfpr fc fcb pd pdb vdd 0 pf_support
xl inp inn outp outn v1p v1n v4p v4n cmc1 cmc1 cmc3 cmc3 cmc4 cmc4 srg1 sro1 srg3 sro3 srg4 sro4 hld hldb ha hab vfr vcf vcm vtail vpb vpc vnb vnc vicp vicn vfpr fc fcb pd pdb vdd 0 pf_ladder
cl1 outp 0 0.52p
cl2 outn 0 0.52p

* Tian probes, current halves at the driving side of each tie
* The voltage halves are the ties v.xs.vgrt and v.xs.vpat inside pf_support.
ipg 0 xs.vgro dc 0 ac 0
ipa 0 xs.vpao dc 0 ac 0

.control
set num_threads=1
save xs.vgri xs.vpai v.xs.vgrt#branch v.xs.vpat#branch
op

* drive the replica loop tie
alter v.xs.vgrt acmag = 1
ac dec 40 100 2G
alter v.xs.vgrt acmag = 0
let vy = v(xs.vgri)
set vplot = $curplot

* inject at the amplifier output
alter ipg acmag = 1
ac dec 40 100 2G
alter ipg acmag = 0
let ixy = -i(v.xs.vgrt)
let loop = 1/({$vplot}.vy + ixy) - 1
let mag = abs(loop)
let phase = 180/pi*cph(loop)

* Preset the crossing and the margin, because a measure that finds nothing keeps the old value.
let fc = 0
let pm_deg = -180
meas ac fc when mag=1 fall=1
if fc > 0
  meas ac phc find phase at=fc
  let pm_deg = 180 + phc
else
  echo "replica loop gain never falls through one"
end

* A loop whose gain is negative at low frequency has positive feedback, so it fails.
let dc_gain = real(loop[0])
if dc_gain < 0
  echo "replica loop gain is negative at low frequency"
  let pm_deg = -180
end
let dc_gain_db = db(loop[0])
echo "replica loop: unity at $&fc Hz, low-frequency gain $&dc_gain_db dB"
echo "pm_deg = $&pm_deg"

* drive the reference loop tie
alter v.xs.vpat acmag = 1
ac dec 10 1 1G
alter v.xs.vpat acmag = 0
let vy = v(xs.vpai)
set rplot = $curplot

* inject at the reference diode
alter ipa acmag = 1
ac dec 10 1 1G
alter ipa acmag = 0
let ixy = -i(v.xs.vpat)
let loop = 1/({$rplot}.vy + ixy) - 1

* The reference loop is positive feedback by design. Its gain must stay below one at DC, or the
* reference latches, so the magnitude is printed whatever its sign.
let ref_dc = real(loop[0])
let ref_peak = vecmax(abs(loop))
let ref_loop_gain = abs(loop[0])
echo "reference loop: gain $&ref_dc at 1 Hz, largest magnitude $&ref_peak"
echo "ref_loop_gain = $&ref_loop_gain"
.endc
.end
