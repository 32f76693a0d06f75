* Differential-difference common-mode amplifier

.subckt pf_cmfb OUTP OUTN VCM CMC VNB VDD VSS

* pairs on OUTP and OUTN, each against VCM, degenerated for a range of 0.15 V
XT1A T1A VNB VSS VSS sky130_fd_pr__nfet_01v8 w=1.53 l=4 ad=0.44 as=0.44 pd=3.6 ps=3.6
XT1B T1B VNB VSS VSS sky130_fd_pr__nfet_01v8 w=1.53 l=4 ad=0.44 as=0.44 pd=3.6 ps=3.6
XT2A T2A VNB VSS VSS sky130_fd_pr__nfet_01v8 w=1.53 l=4 ad=0.44 as=0.44 pd=3.6 ps=3.6
XT2B T2B VNB VSS VSS sky130_fd_pr__nfet_01v8 w=1.53 l=4 ad=0.44 as=0.44 pd=3.6 ps=3.6
XR1 T1A T1B VSS sky130_fd_pr__res_high_po w=0.35 l=47
XR2 T2A T2B VSS sky130_fd_pr__res_high_po w=0.35 l=47
XM1 DP OUTP T1A VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
XM2 DN VCM T1B VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
XM3 DP OUTN T2A VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
XM4 DN VCM T2B VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6

* loads, wide for a low drop so that the pairs stay saturated at 1.7 V
XLP DP DP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
XLN DN DN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6

* output current into CMC, four times the DP branch
XO CMC DP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.3 as=2.3 pd=17 ps=17

.ends pf_cmfb
