# Design failures

Each entry is a failure met while the first cut was brought up on the schematic, with its cause and the fix now in the circuit.

## Bias lines at zero volts

The first operating point had every NMOS gate line at 0 V. The IREF port of pf_bias was not connected to the master diode, which sat on its own net. The master diode now takes IREF directly.

## Overdrive reference too high

The first overdrive reference gave a = 0.215 V instead of 0.18 V, because R_A was sized from a 5 uA current that also flowed into the diode node. The tail servo of that version then ran its gate to the rail. R_A was shortened and a matched sink now takes the R_A current out of the diode node.

## Branch current starved by the fold-line copy

The first fold line copied the tail with fingers of 5 um against tail fingers of 10 um, and its diode against fold fingers of a different width. The branch current came out at 3 to 20 uA instead of 40 uA. Every copy now repeats the finger width of the device it mirrors.

## Fold sources out of saturation

At 1.8 V the fold node sat 0.36 V below VDD with 0.33 V of fold overdrive, because the PMOS cascodes had body effect and the cascode gate line was high. The cascodes now sit in their own n-wells on the fold node and the VPC diode is narrower.

## Node 3 inputs left floating

The first ladder netlist wired OTA C and D to nets V3P and V3N that did not reach the outputs, and the DC gain came out at 45 dB. The ladder now names node 3 OUTP and OUTN throughout.

## Common-mode oscillation at 7.5 MHz

The first filter oscillated in common mode at 7.5 MHz with 1 V of swing on the CMC lines, while every single common-mode loop showed 70 degrees or more. The tail was servoed on CR1 against a sense device whose gate sat on VCM, so the tail followed the input common mode up to several MHz, and the fold line lagged the tail through the VPF pole. Each OTA then had up to 330 uS of common-mode transconductance from input to output, more than its own common-mode loop, and the ladder closed a common-mode loop through the other nodes. The servo was replaced by a replica half quad in pf_bias that sets the tail of every slice as a plain mirror, and the OTA common-mode transconductance fell to 27 uS with no rise at high frequency.

## THD of -36 dBc from the top of the output swing

With VCM at 0.67 VDD and the output common mode 40 to 65 mV above VCM, the PMOS cascodes left saturation at the tone peaks. The common-mode loop had too little gain to hold the outputs and the nominal sink current was below the branch current. VCM moved to 0.62 VDD, the sinks were matched to the branch, and the common-mode amplifier gain was doubled. THD went to -48 dBc at tt.

## Replica devices in triode

The first replica half quad had its drains on a PMOS diode at 0.49 V, so the lvt replica devices had 0.1 V across them and the tail came out too small at large V_B. The replica drains now go to VDD and the tail line is built from copies of the replica sinks.

## Passband edge out of reach at ss_hot

At ss_hot the edge reached only 9.1 MHz at code 29 and the row missed by 8.6%. V_B grew only 1.29 times for 1.5 times the I_CF, because the I_CF sink at Q sat with CR2 at 0.12 V and left saturation. The sinks at Q, their replica and the DAC diode are now wide devices with 0.1 V of Vdsat, and the tail was widened to 64 fingers.

## Noise of 328 uV at ff_hot

The first sized filter had 328 uV of input noise at ff_hot against the 300 uV limit, with 38% from the fold sources and 58% from the quads. The quad overdrive was lowered from 0.18 to 0.15 V, which cuts the tail and fold current, and G and every node capacitor were raised by 24% within the power limit. The noise is now 291 uV at ff_hot and the power 3.81 mW at tt, so both margins are small.

## Latch after a wake-up at ss_cold

At ss_cold the wake-up ended with node 1 and node 3 near 0.45 V and node 4 near 1.5 V, and the function bench read 13 dB of gain. Two mechanisms were found. The fold currents came up with the bias while the quads were still off with their inputs near VSS, so the folds drove the outputs high. The fold line now passes through four small devices on the OTA inputs and collapses with the quads. After that fix a second state remained, in which one quad of a slice took the whole tail while its other input sat far from VCM, and the fixed part of the branch sinks kept the node low. The whole sink now follows CMC with 2.5 times its nominal current of range, and the common-mode amplifier is degenerated so that its loop gain stays where it was.

## Fast-charge boost on the VPB line

A booster on the VPB line loaded VNB, which is fed only by IREF, and slowed the whole start-up. The wake-up at ss_cold grew to 1.2 us. VPB has no booster now.

## Fold-line gating at pair-B density

To cut the slice's common-mode transconductance, the gating devices of the fold line were narrowed to pair-B current density, so that the tail copy sat at the tail's own drain voltage. The transconductance fell from 20 to 15 uS, but at ss_cold the copy then left saturation and THD fell to -39.3 dBc. The gating devices are back at 1 um, and the common-mode margin bench checks the coupled loops with a kick instead.

## Simulation options lost in hand reruns

A run folder rerun by hand with plain ngspice gave operating points that differed from the sign-off run. The sign-off run reads a .spiceinit with `ngbehavior=hsa`, which the kit's models need, and the rerun had none. Hand reruns now copy that file with the netlist.

## Branch current below the signal current

With the branch current cut to 32 uA to save power, THD at ss_hot fell to -28 dBc, because the signal current at the 2 MHz tone peak is about 25 uA and the sinks left saturation. The branch current stays at 40 uA or more.

## Tail without headroom at VCM 0.58 VDD

VCM was lowered from 0.62 to 0.58 VDD for the PMOS cascodes at ss_hot. With quads of 4.1 um, CR2 then fell to 0.10 V at ss_cold and the tail left saturation. The quads are now 5.13 um wide and the tail has 80 fingers.

## V_B loop margin of 11 degrees

Enlarging the V_B amplifier pair to 16/1 um and its mirror to 4/2 um for a lower offset added a pole at the mirror, and the V_B loop phase margin fell to 11 degrees. The compensation capacitor at VGO is now 10 by 10 um, which gives 64 degrees.

## Wake-up of 1.62 us from the VPC line

Fold sources of 160/2 um, tried for a lower fold offset, quadrupled the gate capacitance on VPF, and with the wide-swing fold diode the fold gate took until 0.6 us to settle. When the folds started, their drains coupled the cascode gate line VPC up to 2.08 V through the cascodes' gate capacitance. The 8 uA VPC line then needed 0.3 us to pull it back, the cascodes stayed off, and the outputs sat at 0 V. The wake-up at ff_cold was 1.62 us. The fold sources are back at 80/1 um and the VPC line carries 16 uA, which gives 0.77 us at ff_cold.

## DRC errors in the first slice layout

The first drawing of pf_ota and pf_vb was LVS clean but failed DRC. The fold-source n-wells were drawn per device and left gaps below the well spacing, the gate bars were too narrow to hold their vias, the clamp vias sat on their gates, the MIM top-plate via3 sat closer than 1.34 um to the capacitor plate, and a lone gate contact was under the metal1 minimum area. The fold wells are now merged, the gate bars are wider, the vias are moved, and the lone contact is widened.

## Deep n-well left floating

The first extracted slice had one net, the deep n-well under the quads, that reached only capacitors: 43 fF to VSS and the couplings to the inputs. The well ring's tap came up to metal2, but the metal3 line to VDD had no via2 at its foot. LVS matched, because a well is no device, but every filter operating point needed gmin stepping, and the THD runs at ss_cold took four to six times as long. The via is drawn now, and `make floating` scans the extracted slice for nets that reach only capacitors.

## Filter benches 2.7 times slower on the extracted slice

Magic's extraction writes every finger as a device of its own, so a slice of 45 devices became 207, and the 80-finger tail alone 80. The THD bench at tt took 217 s against 80 s on the schematic, and a whole sign-off run would have passed 30 minutes. `make extracted` now merges the parallel fingers of each device into one device with nf fingers, with the drain and source areas added on their own nets, and every bench simulates that netlist. The THD bench then takes 43 s and gives the same THD as the unmerged netlist to 0.001 dB.

## Model edge 12% low at ff_hot

The first ladder model took each slice's transconductance as a real number, and its passband edge came out 12% below the transistor filter at ff_hot. The slice's transadmittance at 10 MHz has an imaginary part that amounts to an excess delay of about 0.5 ns, or 2 degrees of extra phase, and that phase raises the Q of the ladder. The model now takes the delay of each input from the slice AC deck, and the edge agrees within 0.5% at every corner.

## Noise density not written

The first version of the noise bench that wrote its density asked for the plot noise1, which ngspice had not made under that name after the trim search's AC runs, so the run failed. The bench now steps back from the totals to the previous plot, which holds the spectrum.

## Fold headroom mended at the cost of noise

The fold sources had -5 mV of Vds over Vdsat at the ff_cold tone peaks and the PMOS cascodes 22 mV at ss_hot, because the VPC line's resistor drop came from a flat current and followed the res_high_po corner. Three changes to the line's current were simulated, and two of them mended the headroom (`headroom --schematic`, least margin at the peaks):

| VPC line current | XPCR | fold sources, least | PMOS cascodes at ss_hot |
|---|---|---|---|
| flat, as drawn | 76 um | -5 mV (ff_cold) | 22 mV |
| flat and two copies of the V_GS/R_X current | 87 um | 26 mV (ff_hot) | 31 mV |
| flat and one copy | 83 um | -1 mV (ff_cold) | 35 mV |
| half flat, half (VDD - V_GS)/R | 87 um | 23 mV (ss_cold) | 41 mV |

But the fold sources then lost less signal current, so the slice transconductance rose where their margin rose (at ss_cold and code 7 from 175.7 to 178.5 uS, and the output conductance fell from 0.627 to 0.543 uS, in the `model` bench for the first change). The trim then chose lower codes, hence a lower V_B, and the input-referred noise rose at ff_hot (at a fixed code the last change was 3 uV quieter than the drawn circuit): with the first change the trim chose code 16 in place of 17 and the noise was 287 uV, and with the last one code 15, an untrimmed edge of 10.19 against 9.87 MHz at code 16, and 294 uV, against 278 uV as drawn and a limit of 300 uV. Every binding row but THD over mismatch, which fails as drawn too, held in a whole run of the last change (`make signoff`). Neither change was kept, and the fold headroom stays listed as review_R7 with these three attempts.

THD over mismatch could not judge the changes. Adding devices to the netlist changed the mismatch draws, so the eight samples were new parts. Two idle devices added to the drawn circuit, which left the nominal THD at every corner as it was, took the THD failures over seeds 1 and 2 (80 samples) from 30 to 44, while the first change gave 53 and the last 52. With four idle devices in place of the last change's four, ss_cold matched the last change within 1 dB per sample.

## Branch current lost to the fold line's error

Over 32 mismatch samples 13 at tt and 27 at ss_cold missed -40 dBc of THD. In tt sample 4 (-29 dBc, every device nominally saturated) the fold node of OTA A swung 150 mV at the tone frequency and fell 400 mV at the peaks. The fold line copies 1/32 of the tail into a 5 um diode, and its error of about 5.7 uA rms a side (1.9% of XTC, 2.1% of XFD) went straight into the branch current, because the common-mode loop absorbed it in the sinks. OTA A needs 31 uA a side of signal current at tt and 35 uA at the slow corners, against a branch of 39 uA. The fold servo (pf_srv) now trims the fold line so that the node common mode sits at VCM, which leaves the sinks at their nominal current whatever the copy's error. The fold gates of the two slices on node 1 are tied, because one servo there saw only the sum of their errors.

## Servo pairs that switched off with the tone

The first servo amplifier had undegenerated pairs of 8/2 um in weak inversion on the outputs. At the tone peaks one device of each pair turned off, and the changing gate capacitance on the outputs cost 1.6 dB of THD at tt. The pairs are now 4/2 um with 100 k between their sources.

## Servo output below its amplifier's range

With a 4/2 um pull device the servo node settled at 0.55 V at ff_hot, below the sources of the servo pairs, which then left saturation. The servo's gain collapsed and the node common mode sat 20 mV above VCM. The pull device is now 0.42/8 um, so that its gate sits at 0.9 to 1.1 V at every corner.

## Wake-up lost to the servo preset

The first preset connected every servo capacitor to VNB during the fast-charge pulse. VNB is fed by IREF alone, so it took 0.6 us to come up and the wake-up failed at every corner. A replica line in pf_bias now presets the servos, fed 40 uA during the pulse. Through an NMOS switch alone that preset stopped near 0.95 V at ss_hot with 1.7 V of supply, where the pull needs 1.2 V, so the switch is a transmission gate. The pulse was lengthened by half, because at 150 ns it ended before the VPB line that feeds the replica had settled.

## Servo winding up during a wake-up

Released at the end of the pulse, the servo saw the outputs still at VSS and drove its pull to the top, and the node common mode overshot by 0.25 V. The servo's tails now return through two devices on the outputs, so it stops until the outputs have risen. A fixed pull of about 0.8 uA carries part of the branch, so that a start from VSS without a pulse still starts the filter; without it the common mode was 27 mV off at 2.1 us at ss_hot.

## Extracted slice 1.9 dB worse in THD

The extracted slice read -42.9 dBc at tt against -44.6 dBc on the schematic. Deleting the extracted capacitors of the V_B loop's nodes (VGO, VGI, Q and the amplifier's internal nodes) gave back 1.5 dB, and no other group of nets more than 0.4 dB. The floating source carries the quads' square-law current at twice the tone frequency, and its loop had little gain to spare there. The V_B amplifier now runs at 18 uA in place of 5 uA, which gave 2.5 to 4.5 dB of THD at every corner on the schematic and 5 dB on the extracted slice of the previous design.

## Supply changes that cost THD or wake-up

Several changes that saved current at tt were simulated and not kept:

| change | saved | cost |
|---|---|---|
| I_CF halved, R_B doubled | 48 uA | 0.85 dB of THD at tt |
| V_B amplifier tail halved | 11 uA | 3 dB of THD at every corner |
| tail line at half current | 18 uA | 1.4 dB of THD at ff_cold |
| VPB line at half current | 5 uA | wake-up past 1 us, VPB settled after the pulse |
| fold line at 1:32 | 27 uA | outputs rose 0.2 us later after a wake-up |
| overdrive replica at 4 um | none | wake-up past 1 us, from the gate capacitance on EG |

## Overdrive reference left off

With its start-up trickle XRU lengthened from 8 to 20 um, to lower the overdrive at ff_hot, the overdrive reference found its off state at ss with low passives at -40 C. XRK then sinks 0.3 uA more than XRS brings through R_A, and the trickle no longer covers it. The tails fell to 70 uA and THD to -20 dBc. XRU is back at 8 um.

## Servo leak with the nodes held at VCM

The first hold of the ladder nodes at VCM in power-down raised the powered-down current to 61 uA at ff_hot. With the outputs at VCM and the servo capacitor clamped to VSS, each servo conducted from its mirror diode through the VCM-side pair, the 100 kohm degeneration and the output-side pair in reverse into the clamp. The servo clamp is gone from the slice, and the pull gate SRG is cut from the servo output SRO at the ladder and clamped to VSS there, so that the pull device draws nothing from the clamped fold line. A later version still leaked 1 uA through the preset line while the preset gate was closed in power-down; the presets now run on HA, which is HOLD outside power-down.

## Fold preset replica left on

The replica that presets the fold gate lines had its supply switch on PD, so it drew 50 uA for the whole active time and the active power at tt rose to 4.10 mW. Its switch now follows HA.

## PMOS booster switches on the low side

The VPC booster diode had its PMOS switch between the diode and the line. With the line near 0.4 V the switch had 0.4 V of gate drive and barely conducted, so VPC sat 0.35 V low while FC was high. Every PMOS booster switch now sits between VDD and its diode.

## Trim code moved by the hold gates

Transmission gates of 2 um and 4 um on the six ladder nodes lowered the edge at code 16 by 0.14%, which moved the trim at tt from code 16 to code 17 and the active power to 4.01 mW. The gates hold only against a 2.4 kohm line, so 0.42 um and 0.84 um are enough, and the trim is back at code 16.

## Start from a rail without the pulse

The fast-charge timer first ran from VDD down, so a start with EN already high and every node at VSS never saw the pulse. The servos then started from VSS without their preset, and the start from VSS at ss_hot ended 26 mV from the normal wake-up against 20 mV. The timer capacitor now charges up from VSS, so the pulse fires on every start from an unarmed state, and the start from VSS reads 0.2 mV at ss_hot.

## Boosters that overshoot at the hand-over

Several boosters left their line away from its value when FC fell, and the filter then had a second transient. A start current of 2.5 uA into the overdrive reference node EG drove it 70 mV above its value and the tail line 14% high, and the wake-up at tt was 0.67 us against 0.56 us with 1.25 uA (before the reference pair was enlarged, which took the current back to 2.5 uA). The fold gate lines, preset only while FC was high, fell to 0.2 V when released, because the tail line was still high, and the nodes rose to 1.5 V. The presets now hold for about 120 ns after FC falls, while the lines settle without their boosters.

## THD over mismatch lost to a new draw

The wake-up devices added to pf_bias and removed from the slice changed the fixed-seed mismatch draw of every later device, and the CI's eight samples then read -38.97 dBc at ss_cold sample 7 and -39.22 dBc at ff_cold sample 7. The circuit itself was not worse: with the ladder put first in the netlist, so that both designs drew the same slices, the new design read within 0.5 dB of the old one or better in seven of eight samples at ss_cold. Switching the mismatch off by group (review/mismatch_off.py) gave 6.2 dB back in sample 7 for pf_bias alone, 3.9 dB of it from the overdrive reference pair XRP and XRQ, whose offset goes straight into the overdrive a of every tail. The pair is now four times its area at the same W/L (3.8 by 4 um), which moved a at tt, and R_A is lengthened from 57.2 to 64 um to set the tail back. Sample 7 now reads -40.7 dBc at ss_cold, and the active power at tt fell from 3.950 to 3.927 mW. Two other attempts are kept only here: the pair at 4 um long with its copies XGAS and XGAC too (3.25 mW, THD -41.4 dBc at ss_cold), and the pair at twice its width at 2 um (3.62 mW, -45.5 dBc at ss_cold nominal and -36.6 dBc over the samples).

## V_B loop margin lost to the larger quads

At four times their area, the quads put four times the gate capacitance on CR1 and CR2, and the V_B loop's phase margin fell from 48.7 to 43.1 degrees at ss_cold (schematic, code 16). A larger compensation capacitor restored it (50.6 degrees at 12 by 12 um, 57.4 at 14 by 14 um), but the lower loop bandwidth raised the floating source's impedance at twice the tone frequency, and the nominal THD at ss_cold fell from -47.5 to -46.1 and -44.6 dBc. A resistor R_Z in series with the 10 by 10 um capacitor gives a zero that takes the phase back at the same bandwidth. At 0.35 by 4 um the margin is 59.2 degrees at ss_cold and the THD is unchanged (-47.5 dBc); 0.35 by 2 um gave 53.6 and 0.35 by 7 um 64.8 degrees.

## Unit OTA clipping at mid code at ss_cold

With the 2 um quads, the unit distortion bench (ota_hd3, both inputs at 200 mV peak, code 16) read HD3 -34.0 dBc at ss_cold against -44.6 dBc before, on the first schematic with single-finger quads, and -38.9 dBc on the finished design. The quads were not the cause: their least overdrive rose from 22.5 to 26.8 mV (28.1 mV finished). At code 16, ss_cold needs only code 9 in the filter, so G is about 30% above its trimmed value, and on the first schematic the output current of 40 uA peak a side took the PMOS cascode of the branch from 1.8 uA to 0.04 uA at the peaks (44 uA at rest). In the filter, slice A runs at the trimmed code and peaks near 32 uA a side. The bench is kept at code 16 as before, and its reading at ss_cold is recorded as clipping of the branch, not as distortion of the quads.

## Active power past its limit with the drawn quads

The first extracted run of the 2 um quads read 4.04 mW at tt, over the 4 mW limit, and the trim chose code 17 there. The schematic had the quads as single 9 um fingers, while the slice draws each as two 4.5 um fingers. The kit's models are binned by finger width, so the schematic's quads were about 4.5% stronger than the drawn ones, and the untrimmed edge at code 16 was 10.45 MHz on the schematic against 9.80 MHz extracted. The replica half quad, one finger of 1.9 um, runs at a higher density than the drawn quads, and the pair-A overdrive at tt had risen from 153 to 163 mV, which costs tail current at every code. The schematic now gives the quads and the fold-line copies the fingers that the slice draws, and the tail line is set to 0.914 of the replica ratio (XDTM 7.31 um, was 7.72 um). The pair-A overdrive at tt is back at 156 mV, the trim chooses code 16 and the active power is 3.85 mW. Shrinking the node capacitors by 2.5% also brought the code back to 16 (3.95 mW), but it raised the noise at ff_hot to 292 to 295 uV, and was not kept.

## Node 4 common-mode loop at ss_cold

On the first extracted slice with the 2 um quads, node 4's fast common-mode loop had 43.9 degrees at ss_cold (48.6 before), at a crossing of 9.9 MHz against 8.7 MHz. The node capacitors are smaller by the added gate load, and that gate load is partly bootstrapped for the common mode, so the common-mode capacitance of each node fell. Two attempts were not kept. The output mirror of pf_cmfb at 6 um in place of 8 um gave 47.5 degrees, but it lowered the sinks' current, the servo then cut the fold, and the noise at ff_hot rose to 292 uV (300 uV at 5.5 um). More degeneration in pf_cmfb (47 um resistors at 62 and 72 um) lowered the gain and made the margin worse (43.6 and 42.8 degrees). The tail line at 0.914 of the replica ratio, taken for the power, gives 46.6 degrees at ss_cold.

## Fold preset cut off by the VPC release

With the 2 um quads the wake-up at tt on the extracted slice took 0.66 us against 0.58 us before. When FC fell, the VPC line rose to 1.02 V for about 50 ns as its booster let go. The fold preset replica's cascode had its gate on VPC, so the replica was cut off, VFR fell to 0.36 V against the 0.52 V that the fold gates settle to, and the held fold lines followed it. The folds then drove every node to 1.35 V before the hold ended. Three attempts that left the replica's cascode on VPC did not help: the replica's lvt device at the 2 um length of the fold-line copies (0.73 us), the same with its tail copy cut from 50 to 40, 34 and 28 um (0.69 to 0.71 us), and the tail line 5% lower (0.66 us). The replica's cascode gate is now tied to VSS, and the wake-up reads 0.51 us at tt and 0.47 to 0.74 us over the corners.
