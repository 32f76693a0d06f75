Common-mode loop phase margin at nodes 1, 3 and 4

* supplies, reference and code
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

* filter with each common-mode loop opened by a probe
.include $ROOT/circuits/pf_filter.spice
xs iref code0 code1 code2 code3 code4 en hld hldb ha hab vfr vcf vcm vtail vpb vpc vnb vnc vicp vicn vfpr fc fcb pd pdb vdd 0 pf_support
xl inp inn outp outn v1p v1n v4p v4n cmc1 cmo1 cmc3 cmo3 cmc4 cmo4 srg1 sro1 srg3 sro3 srg4 sro4 hld hldb ha hab vfr vcf vcm vtail vpb vpc vnb vnc vicp vicn vfpr fc fcb pd pdb vdd 0 pf_ladder
cl1 outp 0 0.52p
cl2 outn 0 0.52p

* Tian probes: the voltage source closes the loop at DC, the current source injects into the amplifier side
vp1 cmc1 cmo1 dc 0 ac 0
ip1 0 cmo1 dc 0 ac 0
vp3 cmc3 cmo3 dc 0 ac 0
ip3 0 cmo3 dc 0 ac 0
vp4 cmc4 cmo4 dc 0 ac 0
ip4 0 cmo4 dc 0 ac 0
vs1 srg1 sro1 dc 0 ac 0
is1 0 sro1 dc 0 ac 0
vs3 srg3 sro3 dc 0 ac 0
is3 0 sro3 dc 0 ac 0
vs4 srg4 sro4 dc 0 ac 0
is4 0 sro4 dc 0 ac 0

* current kicks for the closed-loop check, one node at a time
ik1 0 cmo1 dc 0 pulse(0 2u 0.3u 1n 1n 20n 10)
ik3 0 cmo3 dc 0 pulse(0 2u 1.3u 1n 1n 20n 10)
ik4 0 cmo4 dc 0 pulse(0 2u 2.3u 1n 1n 20n 10)

* The margin is read at the unity-gain crossing against -180 degrees. Node 4's loop, opened with
* nodes 1 and 3 closed, has negative gain at low frequency, because the slices' common-mode
* transconductance couples the three nodes. The Nyquist margin alone cannot tell that case from a
* loop of the wrong sign, so a kick into each closed loop must also die away, or the node fails.
.control
set num_threads=1
op
setplot const
let worst = 180
foreach node 1 3 4
  * voltage injection
  alter vp$node acmag = 1
  ac dec 40 10k 2G
  let vy = v(cmc$node)
  set vplot = $curplot
  * current injection
  alter vp$node acmag = 0
  alter ip$node acmag = 1
  ac dec 40 10k 2G
  alter ip$node acmag = 0
  let ixy = -i(vp$node)
  let loop = 1/({$vplot}.vy + ixy) - 1
  let mag = abs(loop)
  let pm = 0
  meas ac fc when mag=1 fall=1
  let phase = 180/pi*ph(loop)
  meas ac phc find phase at=fc
  let pm = 180 - abs(phc)
  let dc_gain = real(loop[0])
  echo "node $node: unity at $&fc Hz, margin $&pm deg, low-frequency gain $&dc_gain"
  if pm < const.worst
    let const.worst = pm
  end
end

* Open each fold servo the same way, between its amplifier output SRO and the pull gate SRG
foreach node 1 3 4
  alter vs$node acmag = 1
  ac dec 40 1k 2G
  let vy = v(srg$node)
  set vplot = $curplot
  alter vs$node acmag = 0
  alter is$node acmag = 1
  ac dec 40 1k 2G
  alter is$node acmag = 0
  let ixy = -i(vs$node)
  let loop = 1/({$vplot}.vy + ixy) - 1
  let mag = abs(loop)
  let pm = 0
  meas ac fc when mag=1 fall=1
  let phase = 180/pi*ph(loop)
  meas ac phc find phase at=fc
  let pm = 180 - abs(phc)
  let dc_gain = real(loop[0])
  echo "servo $node: unity at $&fc Hz, margin $&pm deg, low-frequency gain $&dc_gain"
  if pm < const.worst
    let const.worst = pm
  end
end

* Kick each closed loop and require the disturbance to fall below a tenth of its peak.
tran 1n 3.3u 0 5n
foreach node 1 3 4
  if $node = 1
    set kick = 0.3u
  end
  if $node = 3
    set kick = 1.3u
  end
  if $node = 4
    set kick = 2.3u
  end
  meas tran base find v(cmc$node) at=$kick
  let dev = abs(v(cmc$node) - base)
  let kick_end = $kick + 0.3u
  let settle_at = $kick + 0.9u
  meas tran peak max dev from=$kick to=$&kick_end
  meas tran rest find dev at=$&settle_at
  let ratio = rest/peak
  echo "node $node: kick peak $&peak V, left after 0.9 us $&rest V"
  if ratio > 0.1
    echo "node $node: the closed loop does not settle"
    let const.worst = -180
  end
end
echo "pm_deg = $&const.worst"
.endc
.end
