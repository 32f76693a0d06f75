* Floating V_B source and tail

.subckt pf_vb CR1 CR2 VTAIL VGO VGI VPB VICP VICN PD VDD VSS

* V_B = R_B * I_CF / 2, with half of I_CF fed into CR1 and taken out at Q
* R_B sets 10 MHz near code 11 at tt; res_high_po tracks the DAC reference
* The sink at Q is wide for 0.1 V of Vdsat, because Q sits with CR2 near 0.2 V at ss_hot.
* Both I_CF copies are long, because their output conductance gives the OTA common-mode transconductance.
XIP CR1 VICP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=17 ps=17
XRB CR1 Q VSS sky130_fd_pr__res_high_po w=1 l=37.2
XIN Q VICN VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=2 nf=4 ad=14 as=14 pd=100 ps=100

* pass device carries the pair-A current; wide so that it stays strong at small V_B
XVB CR1 VGI CR2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42 ps=42

* local loop amplifier holds CR2 at Q
* PMOS inputs because Q and CR2 sit 0.2 to 0.4 V above VSS
* The 18 uA tail keeps the source low in impedance at twice the tone frequency, where the
* quads' square-law current flows through the pass device; at 5 uA THD was 5 dB worse.
XAT AS VPB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=17 ps=17
XA1 AD Q AS AS sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=4.6 as=4.6 pd=33 ps=33
XA2 VGO CR2 AS AS sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=4.6 as=4.6 pd=33 ps=33
XAL1 AD AD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XAL2 VGO AD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
* The zero of R_Z and C_G takes back the phase of the poles at CR1 and CR2, which fell with the
* gate capacitance of the larger quads; a larger C_G cost 1.4 dB of THD at ss_cold instead.
XCG ZC VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRZ VGO ZC VSS sky130_fd_pr__res_high_po w=0.35 l=4
XVGC VGO PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* tail from the replica line, 80 fingers of 5 um for a low Vdsat at CR2
XT CR2 VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=400 l=1 nf=80 ad=116 as=116 pd=870 ps=870

.ends pf_vb
