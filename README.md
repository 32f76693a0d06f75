# Phaseflat channel filter

The phaseflat channel filter is a hard macro for the baseband channel select of a duty-cycled SKY130 receiver. It is a fully differential third-order elliptic Gm-C lowpass with a 10 MHz passband edge, trimmed by a 5-bit code, and it powers down between packets. The ladder is the two-input OTA realisation of the doubly terminated RLC prototype, so four OTAs do the work of eight. Each OTA has the linear cross-coupled quad input stage with a floating source V_B between its two source nodes, so its transconductance is G = 2·k·V_B while every quad device conducts in strong inversion.

## Block diagram

```
            IREF   CODE[4:0]  EN
              |        |       |
              |     pf_ctrl ---+---- PD, PDB
              |        | D, DB
              |     pf_dac ---- I_CF = I_u (20 + code)
              |        |
           pf_bias ----+---- VCM, VTAIL, VPB, VPC, VNB, VNC, VICP, VICN
              |
   INP/INN -- A --+-- node 1 --+-- C -- node 4 -- D --+-- node 3 = OUTP/OUTN
             B ---+  (C1)      |        (C4)          |  (C3)
                  +----------- C2 --------------------+
```

Each of A, B, C and D is a pf_unit slice: pf_ota (two quads, PMOS folded cascode, degenerated sinks), pf_vb (the floating V_B = R_B·I_CF/2 source with its local loop, and the tail) and pf_cmfb (a differential-difference common-mode amplifier). The CMC lines of A and B are tied. The tail of every slice is a mirror of a replica half quad in pf_bias, held at a pair-A overdrive of 0.15 V, and each fold source carries half the tail plus the branch current, so the quad stays in square law at every code and corner.

| block | file | contents |
|---|---|---|
| pf_ota | circuits/pf_ota.spice | two quads on nfet_01v8_lvt with bodies on CR1 and CR2, fold line from the tail, PMOS folded cascode, sinks on res_high_po |
| pf_vb | circuits/pf_vb.spice | R_B on res_high_po, I_CF copies, pass device and PMOS-input loop amplifier, tail |
| pf_cmfb | circuits/pf_cmfb.spice | degenerated differential-difference amplifier with a current output |
| pf_unit | circuits/pf_unit.spice | the slice |
| pf_dac | circuits/pf_dac.spice | 20 always-on and 31 switched cascoded PMOS units of 1 uA |
| pf_bias | circuits/pf_bias.spice | IREF master, gate lines, overdrive reference, replica half quad, I_CF diode, VCM divider at 0.62 VDD, power-down clamps, fast-charge pulse and boosters |
| pf_ctrl | rtl/pf_ctrl.sv | CODE gated by EN with complements, PD and PDB buffered; synthesised to sky130_fd_sc_hd |
| pf_filter | circuits/pf_filter.spice | pf_ladder (four slices and the MIM capacitors) and pf_support (logic, DAC and bias), with the estimated wire loads |

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V, -40 to 85 C |
| INP, INN | analog in | differential input from 200 ohm per side at VCM (0.62 VDD) |
| OUTP, OUTN | analog out | differential output at VCM into 0.5 pF per side plus wiring |
| IREF | analog in | 10 uA sunk by the macro, present in power-down |
| CODE[4:0] | digital in | cutoff code, 0 gives the lowest passband edge |
| EN | digital in | high: active; low: powered down |

## Results

Every figure below is from the schematic with estimated wire loads, simulated by `signoff sim signoff/filter.toml BENCH` at the five locked corners (tt 1.8 V 27 C; ss 1.7 V and ff 1.9 V, each at -40 and 85 C). Mismatch figures are eight fixed-seed samples at tt. No layout has been drawn yet, so nothing here is extracted.

| row | bench | limit | tt | worst corner |
|---|---|---|---|---|
| gain at 2 MHz, code 16 | function | -1 to 1 dB | 0.02 dB | -0.46 dB (ss_hot) |
| 50 MHz below 2 MHz, code 16 | function | at least 24 dB | 32.7 dB | 32.5 dB (ss_cold) |
| passband edge error after trim | trim | at most 4% | 0.16% | 1.92% (ff_cold) |
| the same over mismatch | trim | at most 4% | 1.0% worst sample | |
| chosen code | trim | reported | 13 | 1 (ff_cold) to 31 (ss_hot) |
| untrimmed edge at code 16 | trim | reported | 10.75 MHz | 7.49 (ss_hot) to 15.52 MHz (ff_cold) |
| stopband from 2.5 fp to 100 MHz | atten | at least 24 dB | 32.7 dB | 31.9 dB (ss_hot) |
| THD, 2 MHz at 200 mV peak | thd | at most -40 dBc | -49.8 dBc | -42.4 dBc (ss_cold) |
| the same over mismatch | thd | at most -40 dBc | -40.7 dBc worst sample | |
| input noise, 0.1 to 10 MHz | noise | at most 300 uV | 243 uV | 291 uV (ff_hot) |
| wake-up | wake | at most 1 us | 0.6 us | 0.8 us (ss_cold, ss_hot) |
| wake-up, stretch | wake | 0.4 us | 0.6 us, missed | 0.8 us |
| powered-down VDD current | standby | at most 5 uA | 0.001 uA | 0.13 uA (ff_hot) |
| active power | power | at most 4 mW | 3.81 mW | |
| integrator phase error at 10 MHz, stretch | integrator | 1.5 deg | 0.77 deg | 1.03 deg (ss_hot) |
| common-mode loop phase margin | cmfb_loop | at least 45 deg | 71.8 deg | 67.7 deg (ff_hot) |
| V_B loop phase margin | vb_loop | at least 45 deg | 67.0 deg | 61.6 deg (ss_cold) |
| start from either rail, common mode | startup | at most 20 mV | below 0.001 mV | below 0.001 mV |
| start from either rail, tone amplitude | startup | at most 5% | below 0.001% | below 0.001% |

The model agreement, logic bench, reset test and flow rows are not built yet and stand in signoff/pending.

### Unit slice

One slice on the shared bias, from the review benches (`make review`), schematic, code 16.

| figure | bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| input noise 0.1 to 10 MHz, uV | ota_noise | 212 | 149 | 256 | 165 | 285 |
| quad share of the noise | ota_noise | 56% | 59% | 55% | 58% | 55% |
| fold-source share of the noise | ota_noise | 40% | 38% | 41% | 37% | 40% |
| HD3, both inputs at 200 mV peak, dBc | ota_hd3 | -53.1 | -25.4 | -45.1 | -37.6 | -42.8 |
| least quad overdrive at the peak, mV | ota_hd3 | 42 | 7 | 60 | 18 | 76 |
| pair-A overdrive without signal, mV | ota_hd3 | 151 | 114 | 168 | 128 | 184 |

The whole macro draws 2.12 mA from VDD at tt (power bench, schematic).

## Use

You need the sign-off command `signoff`, ngspice, Yosys with read_slang, the sky130A kit under $PDK_ROOT, and Python 3.11 with its venv module. The first `make sim` or `make test` creates a venv in .venv and installs numpy, scipy, matplotlib and pytest into it. Every Python step of the Makefile runs in that venv, including the post scripts of the benches that `signoff` starts from it. When you run `signoff sim` by hand, put .venv/bin first in your PATH. Delete .venv to build it again.

| command | what it does |
|---|---|
| `make venv` | creates the Python venv alone |
| `make sim` | synthesises pf_ctrl, runs the typical function, trim and AC benches, and writes doc/response.png |
| `make test` | runs the pytest tests, then `signoff run signoff/filter.toml` over every corner and the mismatch samples |
| `make review` | runs the design-review benches of doc/design_review.rst |

`signoff` judges every locked row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. While parts are missing the run ends SIGNOFF OPEN, which means that everything that failed is listed in signoff/pending with its reason.

![Response at the trimmed code](doc/response.png)

## Documents

- doc/design_review.rst: the failing cases found in the plan, their fixes and the runs that cover them.
- doc/failures.md: the design failures met on the way, with cause and fix.
- signoff/pending: every unmet row and every part not built yet.
