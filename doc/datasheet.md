# Phaseflat channel filter datasheet

The phaseflat channel filter is a hard macro for the baseband channel select of a duty-cycled SKY130 receiver. It is a fully differential third-order elliptic Gm-C lowpass with a 10 MHz passband edge, which you trim with a 5-bit code, and it draws almost no current while EN is low. Four identical two-input OTA slices (pf_unit) and four pairs of MIM capacitors make the ladder. Each slice has a linear cross-coupled quad input stage whose floating bias source V_B is set by the code, so the transconductance, and with it the passband edge, is linear in (12 + code).

## Block diagram

```
            IREF   CODE[4:0]  EN
              |        |       |
              |     pf_ctrl ---+---- PD, PDB
              |        | D, DB
              |     pf_dac ---- I_CF = I_u (12 + code)
              |        |
           pf_bias ----+---- VCM, VTAIL, VPB, VPC, VNB, VNC, VICP, VICN, VFPR, FC, FCB
              |
   INP/INN -- A --+-- node 1 --+-- C -- node 4 -- D --+-- node 3 = OUTP/OUTN
             B ---+  (C1)      |        (C4)          |  (C3)
                  +----------- C2 --------------------+
```

| block | contents |
|---|---|
| pf_unit (A to D) | pf_ota (two quads, PMOS folded cascode, degenerated sinks), pf_vb (floating V_B = R_B·I_CF/2 with its local loop), pf_cmfb (differential-difference common-mode amplifier) and pf_srv (fold servo, which holds the node common mode at VCM and the branch current at its nominal value) |
| pf_dac | 12 always-on and 31 switched cascoded PMOS units of 1 uA |
| pf_bias | IREF master, gate lines, overdrive reference, replica half quad for the tails, VCM divider, power-down clamps, the fast-charge pulse and the servo preset line |
| pf_ctrl | CODE gated by EN with complements, and the PD and PDB drivers, in sky130_fd_sc_hd cells |

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| INP, INN | analog in | differential input, DC coupled at the internal VCM (0.58 VDD) |
| OUTP, OUTN | analog out | differential output at VCM |
| IREF | analog in | 10 uA reference current sunk by the macro |
| CODE[4:0] | digital in | cutoff code; 0 gives the lowest passband edge |
| EN | digital in | high for active, low for power-down |

## Operating conditions

| condition | value |
|---|---|
| supply VDD | 1.7 to 1.9 V |
| temperature | -40 to 85 C |
| reference current IREF | 10 uA, present also in power-down |
| signal source | 200 ohm per side |
| load | 0.5 pF per side plus wiring |
| CODE and EN | CMOS levels of VDD, from a sky130_fd_sc_hd inverter or stronger |

The figures below hold at five corners: tt (1.8 V, 27 C), ss at 1.7 V with res and cap high and ff at 1.9 V with res and cap low, each at -40 C (cold) and 85 C (hot).

## Electrical characteristics

Each figure comes from `signoff sim signoff/filter.toml` runs of every row on the extracted slice (capacitance only, fingers merged), with pf_bias, pf_dac, pf_ctrl and the ladder wiring as schematic with estimated loads, the benches and netlists that `make test` signs off. The filter core around the slices is not drawn yet. The mismatch rows run the CI's eight fixed-seed samples at every corner. Rows marked "model" come from the Python model at that corner, with its parameters taken from the extracted slice in the same run.

| parameter | conditions | limit | tt | worst corner | margin |
|---|---|---|---|---|---|
| passband gain | 2 MHz and 50 MHz tones of 100 mV peak each, code 16 | -1 to 1 dB | 0.21 dB | 0.29 dB (ss_hot) | 0.71 dB |
| 50 MHz below 2 MHz | code 16 | at least 24 dB | 33.7 dB | 32.9 dB (ss_cold) | 8.9 dB |
| passband edge error | 0.25 dB edge, trimmed code | at most 4% | 0.72% | 2.07% (ss_cold) | 1.93% |
| passband edge error over mismatch | 0.25 dB edge, trimmed code, 8 samples | at most 4% | | 1.90% (ff_cold sample 7) | 2.10% |
| stopband attenuation | 2.5 fp to 100 MHz, trimmed code | at least 24 dB | 33.4 dB | 32.8 dB (ss_hot) | 8.8 dB |
| THD | 2 MHz, 200 mV peak differential | at most -40 dBc | -49.3 dBc | -46.8 dBc (ss_cold) | 6.8 dB |
| THD over mismatch | as above, 8 samples | at most -40 dBc | -47.5 dBc | -41.7 dBc (ss_cold sample 2) | 1.7 dB |
| input-referred noise | 0.1 to 10 MHz, from .noise | at most 300 uV | 247 uV | 282 uV (ff_hot) | 18 uV |
| wake-up time | EN to output CM within 20 mV and 5 MHz tone within 5% | at most 1 us | 0.51 us | 0.74 us (ss_hot) | 0.26 us |
| wake-up after 100 ns of power-down | as above, from a settled active state, code 16 | at most 1 us | 0.64 us | 0.75 us (ss_hot) | 0.25 us |
| powered-down VDD current | EN low, IREF excluded | at most 5 uA | 0.89 uA | 1.30 uA (ff_hot) | 3.70 uA |
| active power | tt only | at most 4 mW | 3.85 mW | | 0.15 mW |
| common-mode loop phase margin | nodes 1, 3 and 4, fast loops and servos | at least 45 deg | 55.9 deg | 46.6 deg (ss_cold) | 1.6 deg |
| V_B loop phase margin | loaded by the quads | at least 45 deg | 57.9 deg | 55.9 deg (ss_cold) | 10.9 deg |
| bias replica loop phase margin | loaded as in the filter | at least 45 deg | 66.4 deg | 65.8 deg (ff_cold) | 20.8 deg |
| start from either rail | output CM and tone amplitude against a normal wake-up | at most 20 mV and 5% | below 0.001 mV and 0.001% | 0.52 mV and 0.010% (ss_cold) | 19.5 mV |
| model against transistors | 0.25 dB passband edge at the trimmed code | at most 3% | 0.25% | 0.26% (ff_cold) | 2.74% |
| input-referred noise, model | as above | | 246 uV | 281 uV (ff_hot) | |
| THD, model | 2 MHz, 200 mV peak | | -48.3 dBc | -46.1 dBc (ff_hot) | |
| stopband attenuation, model | as above | | 33.2 dB | 32.6 dB (ss_hot) | |

The model's THD uses the DC third-order coefficients of the slice alone, and reads between 0.5 dB better and 3.8 dB worse than the transistor THD bench, so it does not stand in for it.

Two stretch goals are missed. The wake-up takes 0.47 to 0.74 us against 0.4 us, and the unit integrator's phase error at 10 MHz with a 1 pF load is 1.55 deg at tt and 1.90 deg at ss_hot against 1.5 deg.

The THD over mismatch holds at every corner with 1.7 dB to spare in the worst of the CI's 40 samples (ss_cold sample 2). Over the CI's draw and three further named draws, 32 samples a corner, its mean plus three standard deviations is at most -40.9 dBc (ss_cold) and no sample of 160 is above -40 dBc. The quads are 9 by 2 um, four times the area of the first design, so their threshold offset no longer sets the worst samples. Each slice's fold servo holds its node's common mode within a few millivolts of VCM and keeps the branch current at its nominal value whatever the mismatch of the fold line. The worst samples are now set by the spread of the shared bias (the tail line, the replica half quad and the overdrive reference) at ss_cold, where the pair-A overdrive is lowest. The design review, doc/design_review.rst, gives the population and the runs outside the sign-off.

The control logic meets its bench and flow rows: no failures of the self-checking bench over all 64 input combinations, no unknown outputs while EN is low, no routing or DRC violations in the stock OpenROAD flow, and 3.86 ns of setup slack (slow corner) and 4.44 ns of hold slack (fast corner) against a 10 ns virtual clock with a 5% derate.

### Passband gain over mismatch

The thd bench prints the output amplitude of its 2 MHz tone of 200 mV peak at the trimmed code as thd.tone_mv. The table gives the CI's eight mismatch samples, each corner against its own nominal run. The gain spread comes from the slices' own spread of G and of the node capacitors. The sample with the most distortion (ss_cold sample 2, -41.7 dBc) has the highest amplitude at ss_cold (203.4 mV), because its nodes swing further than most.

| corner | nominal | lowest and highest sample | spread |
|---|---|---|---|
| tt | 197.5 mV | 190.9 to 201.6 mV | -0.30 to +0.17 dB |
| ss_cold | 197.9 mV | 190.3 to 203.4 mV | -0.34 to +0.24 dB |
| ss_hot | 198.0 mV | 192.5 to 200.9 mV | -0.24 to +0.13 dB |
| ff_cold | 196.9 mV | 188.6 to 202.7 mV | -0.37 to +0.25 dB |
| ff_hot | 197.2 mV | 191.2 to 200.4 mV | -0.27 to +0.14 dB |

## Trim

The passband edge is the last frequency below the transmission zero at which the gain is 0.25 dB below its DC gain. The -3 dB frequency lies above it.

The trim code that puts the passband edge nearest 10 MHz differs by corner, because the transconductance, and with it the edge at a fixed code, follows mobility. At code 16 the edge falls from 12.96 MHz at ff_cold to 8.11 MHz at ff_hot (table below), so a code found at one temperature leaves the edge tens of percent from 10 MHz at either end of the temperature range. The code must be found at the operating temperature and supply, and found again whenever either moves. For example, measure the edge at code 16 and step from the code that (12 + code) proportionality predicts, as the trim bench does.

| corner | untrimmed edge at code 16 | chosen code | edge error | codes chosen over the 8 mismatch samples |
|---|---|---|---|---|
| tt | 9.93 MHz | 16 | 0.72% | 15 to 17 |
| ss_cold | 12.72 MHz | 9 | 2.07% | 8 to 10 |
| ss_hot | 7.91 MHz | 25 | 1.04% | 23 to 26 |
| ff_cold | 12.96 MHz | 9 | 0.93% | 8 to 10 |
| ff_hot | 8.11 MHz | 24 | 0.31% | 21 to 25 |

The untrimmed edge at code 16 spreads from 7.91 to 12.96 MHz over the corners. At ss_cold the codes lie about 4% apart, so the nearest code can leave an error of 2%. Every corner and every sample chooses a code with at least three codes to spare at each end of the range. The model gives the edge at every code (`make sweep`, from the model).

![Passband edge against code, from the model](sweep.png)

The code sweep and the THD against amplitude below were drawn by `make sweep` on the design before the 2 um quads and were not drawn again for this one; the response, noise and wake-up curves are from the present design.

## Power-down and wake-up

While EN is low, pf_ctrl holds every D bit low and PD high. pf_bias clamps the NMOS gate lines to VSS and the PMOS gate lines to VDD and cuts the main VCM divider. A standby divider of 1.9 Mohm stays on and keeps VCM at 0.58 VDD, and transmission gates tie the six ladder nodes to it, so the filter waits at its own common mode rather than at VSS. The IREF master keeps its current, which comes from your reference and is not counted in the VDD pin, so IREF must stay on. The VDD pin draws 1.30 uA at most (ff_hot), most of it in the standby divider.

When EN rises, a pulse FC of about 200 ns, timed by the IREF master, switches in boosters on the PMOS, DAC, I_CF and cascode lines and a start current into the overdrive reference. A hold signal keeps the ladder nodes tied to a 2.4 kohm line at VCM, the fold gate lines tied to a replica of a slice's fold line, and the servos at their preset, until about 120 ns after FC falls. The lines then settle on their own mirrors before the filter is released. The filter is within 20 mV of its output common mode and within 5% of its settled amplitude after 0.51 us at tt and 0.74 us at most (ss_hot), and after 100 ns of power-down from an active state it wakes in 0.75 us at most. The table is from the sign-off run on the extracted slice. You should gate the receiver's sampling for 1 us after EN rises.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| wake-up (us) | 0.51 | 0.57 | 0.74 | 0.47 | 0.64 |
| wake-up after 100 ns of power-down (us) | 0.64 | 0.57 | 0.75 | 0.66 | 0.47 |
| powered-down VDD current (uA) | 0.89 | 0.78 | 0.74 | 1.09 | 1.30 |

![Wake-up at tt](wake.png)

## Curves

Every curve from a transistor bench below comes from the extracted slice at the trimmed code of its corner, and was made by `make datasheet-plots`. The THD against amplitude comes from the model (`make sweep`), and stops at 250 mV peak because the model's third-order coefficients are fitted to DC transfers of ±0.25 V.

![Response at each corner](response_corners.png)

![THD against amplitude, from the model](thd_amplitude.png)

![Input-referred noise density at tt](noise_density.png)

## Layout

The slice pf_unit is 128.8 by 119.0 um, drawn by a Magic script from the kit's device generators, with common-centroid quads of two fingers a device in isolated p-wells and the fold servo above the V_B source. `signoff run signoff/pf_unit.toml` gives zero DRC errors and an LVS match. The core around the four slices (the MIM capacitors, pf_bias, pf_dac, pf_ctrl and the ladder wiring) is not drawn yet.

![Slice layout](pf_unit.png)
