* two cells of an OTA slice, for the mismatch switch edits

.subckt pf_ota INP INN OUTP OUTN VB VDD VSS
XQ1 OUTN INP T VSS sky130_fd_pr__nfet_01v8_lvt w=5.13 l=1 ad=1.5 as=1.5 pd=10.8 ps=10.8
XQ2 OUTP INN T VSS sky130_fd_pr__nfet_01v8_lvt w=5.13 l=1 ad=1.5 as=1.5 pd=10.8 ps=10.8
XF1 OUTN VB VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=23 as=23 pd=170 ps=170
XF2 OUTP VB VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=23 as=23 pd=170 ps=170
XT T VB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=22 ps=22
XR1 OUTP VSS VSS sky130_fd_pr__res_high_po w=1 l=17.8
XC1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends pf_ota

.subckt pf_vb CR1 CR2 VDD VSS
+ PD
XIP CR1 CR2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=17 ps=17
XF1 CR2 CR2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
.ends pf_vb

.subckt pf_unit INP INN OUTP OUTN VB VDD VSS
XOTA INP INN OUTP OUTN VB VDD VSS pf_ota
XVB VB T VDD VSS 0 pf_vb
.ends pf_unit
