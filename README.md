# Phaseflat channel filter

The phaseflat channel filter is a hard macro for the baseband channel select of a duty-cycled SKY130 receiver. It is a fully differential third-order elliptic Gm-C lowpass with a 10 MHz passband edge, trimmed by a 5-bit code, and it powers down between packets. The ladder is the two-input OTA realisation of the doubly terminated RLC prototype, so four OTAs do the work of eight. Each OTA has the linear cross-coupled quad input stage with a floating source V_B between its two source nodes, so its transconductance is G = 2·k·V_B while every quad device conducts in strong inversion.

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

Each of A, B, C and D is a pf_unit slice: pf_ota (two quads, PMOS folded cascode, degenerated sinks), pf_vb (the floating V_B = R_B·I_CF/2 source with its local loop, and the tail) pf_cmfb (a differential-difference common-mode amplifier) and pf_srv (the fold servo). The common-mode amplifier drives the sinks and holds each node quickly. The fold servo integrates the same node's common mode slowly and trims the fold line, so that the node sits at VCM and the branch keeps its nominal current whatever the fold line's mismatch. The CMC lines, the servos and the fold gate lines of A and B are tied. The tail of every slice is a mirror of a replica half quad in pf_bias, held at a pair-A overdrive set by a V_GS/R_X reference, and each fold source carries half the tail plus the branch current, so the quad stays in square law at every code and corner.

| block | file | contents |
|---|---|---|
| pf_ota | circuits/pf_ota.spice | two quads on nfet_01v8_lvt with bodies on CR1 and CR2, fold line from the tail, PMOS folded cascode, sinks on res_high_po |
| pf_vb | circuits/pf_vb.spice | R_B on res_high_po, I_CF copies, pass device and PMOS-input loop amplifier with its R_Z and C_G compensation, tail |
| pf_cmfb | circuits/pf_cmfb.spice | degenerated differential-difference amplifier with a current output |
| pf_srv | circuits/pf_srv.spice | fold servo: degenerated differential-difference integrator on 0.31 pF, gated by the outputs, preset from VFPR during a wake-up |
| pf_unit | circuits/pf_unit.spice | the slice |
| pf_dac | circuits/pf_dac.spice | 12 always-on and 31 switched cascoded PMOS units of 1 uA |
| pf_bias | circuits/pf_bias.spice | IREF master, gate lines, overdrive reference, replica half quad, I_CF diode, VCM divider at 0.58 VDD with a standby divider, power-down clamps, fast-charge pulse and boosters, hold timing, node hold line, fold gate and servo preset lines |
| pf_ctrl | rtl/pf_ctrl.sv | CODE gated by EN with complements, PD and PDB buffered; synthesised to sky130_fd_sc_hd |
| pf_filter | circuits/pf_filter.spice | pf_ladder (four slices, the MIM capacitors, the node hold gates and the preset gates) and pf_support (logic, DAC and bias), with the estimated wire loads |

## Layout

The slice pf_unit is drawn by layout/pf_unit.tcl, one batch Magic script that places the kit's own device generators with the schematic's sizes and wires them. `make layout` writes build/layout/pf_unit.gds. The script holds one set of helpers (paint and vias, the device generator wrapper put and its transistor, resistor and MIM forms mos, res and mim, the device-relative wiring helpers, and the metal2 channel with tap), then one section per block, pf_ota, pf_vb, pf_cmfb and pf_srv, and the pf_unit top that places the blocks and wires them. The slice is 128.8 by 119.0 um. pf_ota sits on the right, with both quads as common-centroid rows on shared source strips, each device in two fingers set mirror-wise about its row's centre (dummy, QA1, QB1, QB2, QA2, QA2, QB2, QB1, QA1, dummy in the CR1 row). The CR1 row, the CR2 row and the fold-line gating devices each sit in an isolated p-well inside one deep n-well tied to VDD, with each well tapped to its own source net. pf_vb sits on the left, flipped so that CR2 crosses to the OTA as one straight metal2 bar, and pf_cmfb sits above the OTA between the mirrored output runs. pf_srv sits above pf_vb, with its shared tracks (VSS, VNB, OUTP, OUTN, VCM and VDD) at the heights of those of pf_cmfb, so that they join straight across. Its pairs and tails sit in one row under its channel, its two 100 um resistors are interleaved above the channel, and the mirror and the MIM capacitor sit in a second row below. Every port is labelled on metal in the top cell, and metal5 is left free.

signoff/pf_unit.toml checks the slice alone (DRC in KLayout and Magic, LVS in Netgen, capacitance extraction) and runs the slice transconductance row on the extracted netlist. Every filter bench simulates the extracted slice, capacitance only, while the bias, DAC, logic and ladder wiring are still schematic with estimated loads.

![Slice layout](doc/pf_unit.png)

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V, -40 to 85 C |
| INP, INN | analog in | differential input from 200 ohm per side at VCM (0.58 VDD) |
| OUTP, OUTN | analog out | differential output at VCM into 0.5 pF per side plus wiring |
| IREF | analog in | 10 uA sunk by the macro, present in power-down |
| CODE[4:0] | digital in | cutoff code, 0 gives the lowest passband edge |
| EN | digital in | high: active; low: powered down |

## Results

The datasheet, doc/datasheet.md, gives every row with its margin, the trim, the power-down sequence and the main curves.

Every figure below is from `signoff sim signoff/filter.toml` runs of every row at the five locked corners (tt 1.8 V 27 C; ss 1.7 V and ff 1.9 V, each at -40 and 85 C), with the CI's eight fixed-seed mismatch samples at every corner for the two mismatch rows, on the extracted slice (capacitance only, fingers merged), while the bias, DAC, logic and ladder wiring stay schematic with estimated loads. These are the benches and netlists that `make test` signs off. The last column gives the sign-off run of the previous design, before the quads were enlarged to 9 by 2 um.

| row | bench | limit | tt | worst corner | previous design, worst |
|---|---|---|---|---|---|
| gain at 2 MHz with 2 MHz and 50 MHz tones of 100 mV peak each, code 16 | function | -1 to 1 dB | 0.21 dB | 0.29 dB (ss_hot) | 0.36 dB |
| 50 MHz below 2 MHz, code 16 | function | at least 24 dB | 33.7 dB | 32.9 dB (ss_cold) | 32.9 dB |
| 0.25 dB passband edge error after trim | trim | at most 4% | 0.72% | 2.07% (ss_cold) | 1.04% |
| the same over mismatch | trim | at most 4% | | 1.90% (ff_cold sample 7) | 2.22% |
| chosen code | trim | reported | 16 | 9 (ss_cold, ff_cold) to 25 (ss_hot) | 9 to 25 |
| untrimmed 0.25 dB edge at code 16 | trim | reported | 9.93 MHz | 7.91 (ss_hot) to 12.96 MHz (ff_cold) | 7.89 to 12.70 MHz |
| stopband from 2.5 fp to 100 MHz | atten | at least 24 dB | 33.4 dB | 32.8 dB (ss_hot) | 32.8 dB |
| THD, 2 MHz at 200 mV peak | thd | at most -40 dBc | -49.3 dBc | -46.8 dBc (ss_cold) | -46.9 dBc |
| the same over mismatch | thd | at most -40 dBc | | -41.7 dBc (ss_cold sample 2) | -40.7 dBc (ss_cold sample 7) |
| input noise, 0.1 to 10 MHz | noise | at most 300 uV | 247 uV | 282 uV (ff_hot) | 281 uV |
| wake-up | wake | at most 1 us | 0.51 us | 0.74 us (ss_hot) | 0.72 us |
| wake-up, stretch | wake | 0.4 us | 0.51 us, missed | 0.74 us | 0.72 us |
| wake-up after 100 ns of power-down | wake_gap | at most 1 us | 0.64 us | 0.75 us (ss_hot) | 0.75 us |
| powered-down VDD current | standby | at most 5 uA | 0.89 uA | 1.30 uA (ff_hot) | 1.30 uA |
| active power | power | at most 4 mW | 3.85 mW | | 3.93 mW |
| integrator phase error at 10 MHz, stretch | integrator | 1.5 deg | 1.55 deg, missed | 1.90 deg (ss_hot), missed | 1.72 deg |
| common-mode loop phase margin, servos included | cmfb_loop | at least 45 deg | 55.9 deg | 46.6 deg (ss_cold) | 48.6 deg |
| V_B loop phase margin | vb_loop | at least 45 deg | 57.9 deg | 55.9 deg (ss_cold) | 48.6 deg |
| bias replica loop phase margin | bias_loop | at least 45 deg | 66.4 deg | 65.8 deg (ff_cold) | 67.5 deg |
| model against transistors, 0.25 dB passband edge | model | at most 3% | 0.25% | 0.26% (ff_cold) | 0.24% |
| start from either rail, common mode | startup | at most 20 mV | below 0.001 mV | 0.52 mV (ss_cold) | 3.3 mV |
| start from either rail, tone amplitude | startup | at most 5% | below 0.001% | 0.010% (ss_cold) | 0.31% |

Every row of the specification is met. The thinnest margins are the common-mode loop at ss_cold (1.6 deg), the THD over mismatch at ss_cold and the passband edge error at ss_cold, where the codes lie 4% apart. Over the CI's draw and the project's three named draws (`make population`, 32 samples a corner), the THD's mean plus three standard deviations is at most -40.91 dBc (ss_cold), no sample of 160 is above -40 dBc, and 3 are above -43 dBc. The wake-up after power-downs of other lengths, over mismatch and at the crossings of review/crossings.toml, and the population record, are in the design review, doc/design_review.rst.

### Unit slice

One slice on the shared bias, from the review benches (`make review`), schematic, code 16, and the transconductance row on the extracted slice.

| figure | bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| input noise 0.1 to 10 MHz, uV | ota_noise | 224 | 161 | 252 | 190 | 301 |
| quad share of the noise | ota_noise | 56% | 59% | 54% | 60% | 55% |
| fold-source share of the noise | ota_noise | 38% | 36% | 40% | 34% | 38% |
| HD3, both inputs at 200 mV peak, dBc | ota_hd3 | -49.2 | -38.9 | -47.6 | -48.8 | -46.5 |
| least quad overdrive at the peak, mV | ota_hd3 | 47 | 28 | 43 | 48 | 61 |
| pair-A overdrive without signal, mV | ota_hd3 | 156 | 137 | 152 | 158 | 170 |
| transconductance at code 14, uS | unit_gm | 151 | 211 | 132 | 180 | 113 |

At ss_cold, code 16 puts G about 30% above the value that the trim chooses there (code 9), and with both inputs at 200 mV peak the branch's PMOS cascode nearly cuts off at the tone peaks, which sets the HD3 of that column (doc/failures.md, "Unit OTA clipping at mid code at ss_cold").

The transconductance row runs from signoff/pf_unit.toml on the extracted slice, where it must lie between 100 and 285 uS, the range in which a code from 2 to 29 reaches 10 MHz. The single-slice benches hold the slice's outputs, so they set its servo's pull gate through a slow bench loop that leaves the held outputs with no common-mode current, as the servo does in the filter.

## Control logic

pf_ctrl (rtl/pf_ctrl.sv) is combinational, and `make ctrl` synthesises it with Yosys into build/ctrl/pf_ctrl.v, where PD gets a clkinv_4 and PDB a buf_4.

| output | function |
|---|---|
| D[4:0] | CODE gated by EN |
| DB[4:0] | complement of D, all high while EN is low |
| PD | inverse of EN, high in power-down |
| PDB | EN |

Two command benches in signoff/filter.toml judge it. Their rows sit at the tt corner alone, because neither bench takes a corner from `signoff`.

The logic bench (scripts/logic_bench.sh) compiles benches/logic/pf_ctrl_tb.sv with Icarus (`-g2012`) around the RTL and the gate netlist side by side. The gate netlist is simulated with the kit's functional cell models (`FUNCTIONAL`, `UNIT_DELAY=#1`). The testbench first holds EN low with CODE unknown, then steps all 32 codes with EN low, and counts every output bit of either view that is X or Z (reset_unknowns). It then drives all 64 combinations of EN and CODE and counts every output bit of either view that differs from its own reference (failures). The script fails when a file or tool is missing, Icarus does not compile, or either figure is not printed exactly once.

The flow bench (scripts/ctrl_flow.sh) takes the RTL through the stock OpenROAD flow in $FLOW_HOME on sky130hd, with flow/pf_ctrl/config.mk and flow/pf_ctrl/pf_ctrl.sdc, and writes everything under the run folder of `signoff`. The die is 50 by 50 um. The flow repairs at a slow corner (ss, 1.6 V, 100 C) and a fast one (ff, 1.95 V, -40 C), because the kit has no 1.7 V view. The constraints time every input-to-output path against a 10 ns virtual clock with 2 ns of input and output delay, a 5% derate (0.95 early, 1.05 late), 0.05 pF on D and DB and 0.3 pF on PD and PDB. After the flow, the final database is timed again with its extracted parasitics and one Liberty view at a time, the slow view for setup and the fast one for hold. scripts/flow_figures.py then reads the DRC errors and antenna nets of the detailed route and the worst slack of each report, and fails on a missing or unreadable report. Note that the flow synthesises and buffers the RTL itself (it adds a buffer on every port), so its cells are not those of build/ctrl/pf_ctrl.v.

| row | figure | limit | result |
|---|---|---|---|
| logic_bench | logic.failures | 0 | 0 |
| logic_reset | logic.reset_unknowns | 0 | 0 |
| flow_violations | flow.route_violations | 0 | 0 |
| flow_setup_slack | flow.setup_slack_ns | at least 0 ns | 3.862 ns |
| flow_hold_slack | flow.hold_slack_ns | at least 0 ns | 4.437 ns |

These figures are from `signoff sim signoff/filter.toml logic` and `signoff sim signoff/filter.toml flow`, which took about 1 s and 50 s (the flow on two threads). The parser of the flow reports has its own tests in tests/test_flow_figures.py.

The planted fault tests/faults/ctrl_db_ungated.patch takes DB from CODE instead of D. `signoff run signoff/filter.toml --only faults` reported it caught by logic_bench with 160 failing outputs.

## Model

The package model/ is a numpy and scipy model of the ladder. It writes the node equations of the input node, nodes 1, 4 and 3 and the floating C2 as C dx/dt + G x = b vs, with the four slices and their crossed inputs as in the ladder diagram. It gives the AC response and the passband edge with the definition of the trim bench, the input-referred noise from 0.1 to 10 MHz as the noise bench integrates it, THD at 2 MHz and 200 mV peak by harmonic balance, and the stopband attenuation from 2.5 times the edge to 100 MHz.

The model takes every number from parameter benches that it runs at the same corner on the same netlists as the transistor benches, with the extracted slice on the shared bias. No number is read back from an earlier run.

| parameter | deck in benches/model | how it is taken |
|---|---|---|
| G of input A and of input B, each code | slice_ac.sp | differential output current over input voltage at 100 kHz, outputs held at VCM |
| excess delay of G | slice_ac.sp | imaginary part of the transadmittance at 10 MHz |
| input capacitance and conductance of each input | slice_ac.sp | input admittance at 10 MHz |
| output conductance and capacitance | slice_ac.sp | output admittance at 100 kHz and 10 MHz, inputs held |
| third-order coefficients | slice_dc.sp | fit of i = g1 v + g3 v³ + g5 v⁵ to four DC transfers (A alone, B alone, both, B inverted), which also give the two cross terms |
| input noise density of each input | slice_noise.sp | .noise from 0.1 to 10 MHz, 20 points a decade |
| node capacitors and source resistance | node_caps.sp | every MIM device and wire load of pf_ladder and the load of the testbench harness, with the sizes of circuits/pf_filter.spice, each on its own probe |
| trimmed code and transistor response | filter_ac.sp | the trim search of benches/trim.inc, then an AC run at 100 points a decade |

The excess delay is needed. It is about 0.5 ns (2 degrees at 10 MHz), and without it the model's edge came out 12% below the transistor filter at ff_hot, because the added phase raises the Q of the ladder. From the same ff_hot parameter runs, leaving out the slice capacitances moves the edge by 9% and leaving out the output conductance by 0.6%.

The bench `model` of signoff/filter.toml runs all of this at one corner in about 40 to 100 CPU-seconds, two ngspice runs at a time with one thread each, and prints model.fp_err_pct, the distance of the model's edge from the transistor filter's at the trimmed code. You run it at one corner with

    PATH=$PWD/.venv/bin:$PATH signoff sim signoff/filter.toml model --corner tt --samples 0

and the whole code range at the five corners with `make sweep`, which writes doc/sweep.csv and doc/sweep.png, and the model's THD against amplitude at the trimmed code of each corner into doc/thd_amplitude.csv and doc/thd_amplitude.png. A corner at which no code lands within 4% of 10 MHz is marked so in both.

Figures from the model, from the `model` bench of the same runs on the extracted slice (capacitance only, fingers merged), with pf_dac, pf_bias and pf_ctrl as schematic:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| trimmed code | 16 | 9 | 25 | 9 | 24 |
| transistor edge, MHz | 9.928 | 9.776 | 10.104 | 10.093 | 10.031 |
| model edge, MHz | 9.904 | 9.754 | 10.091 | 10.067 | 10.011 |
| model against transistor (limit 3%) | 0.25% | 0.23% | 0.13% | 0.26% | 0.21% |
| input noise, 0.1 to 10 MHz, uV | 245.9 | 217.7 | 230.6 | 253.9 | 281.3 |
| THD, dBc | -48.3 | -47.3 | -48.5 | -47.5 | -46.1 |
| stopband, dB | 33.2 | 32.9 | 32.6 | 33.9 | 33.7 |

The model's noise lies within 0.5% of the noise bench at every corner. Its THD comes from DC coefficients alone and reads between 0.5 dB better (ss_cold) and 3.8 dB worse (ff_hot) than the thd bench, so the model does not stand in for the thd bench. The tests of the model are in tests/test_model.py and run with `make pytest`.

The sweep plot was drawn by `make sweep` on the design before the 2 um quads and was not drawn again for this one.

![Passband edge against code](doc/sweep.png)

## Use

You need the sign-off command `signoff`, ngspice, Yosys with read_slang, Icarus Verilog, OpenROAD with its flow scripts in $FLOW_HOME, Magic, Netgen, KLayout, the sky130A kit under $PDK_ROOT, and Python 3.11 with its venv module. The first `make sim` or `make test` creates a venv in .venv and installs numpy, scipy, matplotlib and pytest into it. Every Python step of the Makefile runs in that venv, including the post scripts of the benches that `signoff` starts from it. When you run `signoff sim` by hand, put .venv/bin first in your PATH. Delete .venv to build it again.

| command | what it does |
|---|---|
| `make venv` | creates the Python venv alone |
| `make sim` | synthesises pf_ctrl, draws the slice, runs the typical function, trim and AC benches, and writes doc/response.png |
| `make test` | runs the pytest tests, then `signoff run signoff/filter.toml` over every corner and the mismatch samples, and `signoff run signoff/pf_unit.toml` on the drawn slice |
| `make review` | runs the design-review benches of doc/design_review.rst, with the spread bench over 32 samples at tt and ss_cold |
| `make population` | runs thd and trim over the CI's mismatch draw and the three named draws (seeds 5, 6 and 7), and prints the population of each corner with review/population.py |
| `make sweep` | runs the model's parameter benches at the five corners and writes doc/sweep.csv, doc/sweep.png, doc/thd_amplitude.csv and doc/thd_amplitude.png |
| `make datasheet-plots` | runs the response at each corner, the noise density and the wake-up at tt, and writes their PNGs into doc/ |
| `make layout` | draws the slice into build/layout/pf_unit.gds |
| `make floating` | extracts the slice and fails on any net that reaches only capacitors |
| `make layout-plot` | writes doc/pf_unit.png from that GDS, with a Python that has the klayout module ($PYTHON_EXE) |

`signoff` judges every locked row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. While parts are missing the run ends SIGNOFF OPEN, which means that everything that failed is listed in signoff/pending with its reason.

![Response at the trimmed code](doc/response.png)

## Documents

- doc/datasheet.md: the release document, with every figure, its margin and the run that made it.
- doc/design_review.rst: the failing cases found in the plan, their fixes and the runs that cover them.
- doc/failures.md: the design failures met on the way, with cause and fix.
- signoff/pending: every unmet row and every part not built yet.
