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
           pf_bias ----+---- VCM, VTAIL, VPB, VPC, VNB, VNC, VICP, VICN
              |
   INP/INN -- A --+-- node 1 --+-- C -- node 4 -- D --+-- node 3 = OUTP/OUTN
             B ---+  (C1)      |        (C4)          |  (C3)
                  +----------- C2 --------------------+
```

| block | contents |
|---|---|
| pf_unit (A to D) | pf_ota (two quads, PMOS folded cascode, degenerated sinks), pf_vb (floating V_B = R_B·I_CF/2 with its local loop) and pf_cmfb (differential-difference common-mode amplifier) |
| pf_dac | 12 always-on and 31 switched cascoded PMOS units of 1 uA |
| pf_bias | IREF master, gate lines, overdrive reference, replica half quad for the tails, VCM divider, power-down clamps and the fast-charge pulse |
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

Each figure comes from one `signoff run signoff/filter.toml` on the extracted slice (capacitance only, fingers merged), with pf_bias, pf_dac, pf_ctrl and the ladder wiring as schematic with estimated loads. The filter core around the slices is not drawn yet. The mismatch rows run eight fixed-seed samples at every corner. Rows marked "model" come from the Python model at that corner, with its parameters taken from the extracted slice in the same run.

| parameter | conditions | limit | tt | worst corner | margin |
|---|---|---|---|---|---|
| passband gain | 2 MHz, code 16 | -1 to 1 dB | 0.38 dB | 0.40 dB (ss_cold) | 0.60 dB |
| 50 MHz below 2 MHz | code 16 | at least 24 dB | 32.9 dB | 32.6 dB (ss_cold) | 8.6 dB |
| passband edge error | trimmed code | at most 4% | 0.21% | 1.13% (ss_hot) | 2.87% |
| passband edge error over mismatch | trimmed code, 8 samples | at most 4% | | 2.75% (ss_cold sample 1) | 1.25% |
| stopband attenuation | 2.5 fp to 100 MHz, trimmed code | at least 24 dB | 33.0 dB | 32.5 dB (ss_hot) | 8.5 dB |
| THD | 2 MHz, 200 mV peak differential | at most -40 dBc | -42.9 dBc | -40.6 dBc (ss_cold) | 0.6 dB |
| THD over mismatch | as above, 8 samples | at most -40 dBc | | -27.5 dBc (ss_cold sample 3), missed | -12.5 dB |
| input-referred noise | 0.1 to 10 MHz, from .noise | at most 300 uV | 244 uV | 278 uV (ff_hot) | 22 uV |
| wake-up time | EN to output CM within 20 mV and 5 MHz tone within 5% | at most 1 us | 0.81 us | 0.90 us (ff_cold) | 0.10 us |
| powered-down VDD current | EN low, IREF excluded | at most 5 uA | 0.001 uA | 0.13 uA (ff_hot) | 4.87 uA |
| active power | tt only | at most 4 mW | 3.76 mW | | 0.24 mW |
| common-mode loop phase margin | nodes 1, 3 and 4 | at least 45 deg | 68.1 deg | 62.8 deg (ff_hot) | 17.8 deg |
| V_B loop phase margin | loaded by the quads | at least 45 deg | 68.7 deg | 63.8 deg (ss_cold) | 18.8 deg |
| bias replica loop phase margin | loaded as in the filter | at least 45 deg | 67.7 deg | 67.2 deg (ff_cold) | 22.2 deg |
| start from either rail | output CM and tone amplitude against a normal wake-up | at most 20 mV and 5% | below 0.001 mV and 0.001% | below 0.001 mV and 0.001% | |
| model against transistors | passband edge at the trimmed code | at most 3% | 0.12% | 0.47% (ff_cold) | 2.53% |
| input-referred noise, model | as above | | 244 uV | 277 uV (ff_hot) | |
| THD, model | 2 MHz, 200 mV peak | | -47.1 dBc | -45.0 dBc (ff_cold) | |
| stopband attenuation, model | as above | | 32.8 dB | 32.3 dB (ss_hot) | |

The model's THD uses the DC third-order coefficients of the slice alone, so it reads 2 to 7 dB better than the transistor THD bench and does not stand in for it.

Two stretch goals are missed. The wake-up takes 0.78 to 0.90 us against 0.4 us, and the unit integrator's phase error at 10 MHz with a 1 pF load is 1.36 deg at tt and 1.91 deg at ss_hot against 1.5 deg.

The THD over mismatch is missed. 14 of the 40 samples exceed -40 dBc, and the worst is -27.5 dBc at ss_cold. The failing samples compress at the tone peaks, because each slice's V_B spreads by about 7% within a sample and the node offsets reach 20 to 45 mV, which takes the quad devices near cut-off at the cold corners. Another draw of the eight samples (`signoff sim signoff/filter.toml thd --samples 8 --seed 2`) gave 16 of 40 outside, the worst -27.3 dBc at ss_cold. Three design changes have been tried, and the row stays open.

The control logic meets its bench and flow rows: no failures of the self-checking bench over all 64 input combinations, no unknown outputs while EN is low, no routing or DRC violations in the stock OpenROAD flow, and 3.86 ns of setup slack (slow corner) and 4.44 ns of hold slack (fast corner) against a 10 ns virtual clock with a 5% derate.

### Passband gain over mismatch

The thd bench prints the output amplitude of its 2 MHz tone of 200 mV peak at the trimmed code as thd.tone_mv. The table gives the eight mismatch samples of one `signoff run signoff/filter.toml` (in .ci/run on a clean clone) on the extracted slice, each corner against its own nominal run. The lowest, 162.0 mV at ff_cold sample 6, has -43.1 dBc of THD, so it is a spread of the gain between slices and not compression; the samples that fail the THD row read high or near nominal (ff_cold sample 3: 213.1 mV at -32.7 dBc).

| corner | nominal | lowest and highest sample | spread |
|---|---|---|---|
| tt | 197.0 mV | 184.1 to 207.9 mV | -0.59 to +0.47 dB |
| ss_cold | 197.1 mV | 179.3 to 206.3 mV | -0.82 to +0.40 dB |
| ss_hot | 197.3 mV | 181.3 to 206.4 mV | -0.73 to +0.39 dB |
| ff_cold | 194.2 mV | 162.0 to 213.1 mV | -1.58 to +0.81 dB |
| ff_hot | 196.5 mV | 181.6 to 211.2 mV | -0.68 to +0.62 dB |

## Trim

The trim code that puts the passband edge nearest 10 MHz differs by corner, because the transconductance follows mobility. Your production test must find the code once per part, for example by measuring the edge at code 16 and stepping from the code that (12 + code) proportionality predicts, as the trim bench does.

| corner | untrimmed edge at code 16 | chosen code | edge error | codes chosen over the 8 mismatch samples |
|---|---|---|---|---|
| tt | 11.34 MHz | 12 | 0.21% | 10 to 16 |
| ss_cold | 13.77 MHz | 7 | 0.40% | 5 to 11 |
| ss_hot | 9.30 MHz | 19 | 1.13% | 16 to 24 |
| ff_cold | 13.01 MHz | 7 | 0.58% | 4 to 18 |
| ff_hot | 9.85 MHz | 17 | 1.10% | 14 to 24 |

The untrimmed edge at code 16 spreads from 9.30 to 13.77 MHz over the corners. Every corner and every sample chooses a code with at least four codes to spare at each end of the range. The model gives the edge at every code (`make sweep`, from the model).

![Passband edge against code, from the model](sweep.png)

## Power-down and wake-up

While EN is low, pf_ctrl holds every D bit low and PD high. pf_bias then clamps the NMOS gate lines to VSS and the PMOS gate lines to VDD, cuts the VCM divider and clamps each common-mode control line, so no gate floats and no branch conducts. The VDD pin draws 0.13 uA at most (ff_hot). The IREF master keeps its current, which comes from your reference and is not counted in the VDD pin, so IREF must stay on.

When EN rises, the clamps open and a self-timed fast-charge pulse, designed for about 150 ns, drives each gate line from a strong replica, then hands over to the normal mirrors. The V_B loops and the common-mode loops then settle, and the filter is within 20 mV of its output common mode and within 5% of its settled amplitude after 0.81 us at tt and 0.90 us at most. You should gate the receiver's sampling for 1 us after EN rises.

![Wake-up at tt](wake.png)

## Curves

Every curve from a transistor bench below comes from the extracted slice at the trimmed code of its corner, and was made by `make datasheet-plots`. The THD against amplitude comes from the model (`make sweep`), and stops at 250 mV peak because the model's third-order coefficients are fitted to DC transfers of ±0.25 V.

![Response at each corner](response_corners.png)

![THD against amplitude, from the model](thd_amplitude.png)

![Input-referred noise density at tt](noise_density.png)

## Layout

The slice pf_unit is 128.8 by 119.0 um, drawn by a Magic script from the kit's device generators, with common-centroid quads in isolated p-wells. `signoff run signoff/pf_unit.toml` gives zero DRC errors and an LVS match. The core around the four slices (the MIM capacitors, pf_bias, pf_dac, pf_ctrl and the ladder wiring) is not drawn yet.

![Slice layout](pf_unit.png)
