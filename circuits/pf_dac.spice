* Tuning current DAC

.subckt pf_dac D0 D1 D2 D3 D4 DB0 DB1 DB2 DB3 DB4 PD VPB VPC IOUT VDD VSS

* The bias block must make VPB with four copies of the unit stack below
* (source w=1 l=4, cascode w=2 l=0.5 on VPC) whose cascode drains are tied
* to VPB, fed 4 uA, and VPC with one diode-connected pfet_01v8 w=1 l=10 fed
* 1 uA. A plain diode of four sources reads about 1.3% low, because its
* sources see the full Vsg instead of the cascoded drain voltage.

* always-on units, 12 uA to IOUT
* Source l=4 sets a 1.7% unit sigma, so the 16-unit bit stays within
* 0.2 LSB at 3 sigma; w=1 halves the area of w=2 at the same sigma and
* keeps Vdsat near 0.3 V.
XM1 mid1 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Cascode w=2 l=0.5 runs at Vdsat near 0.1 V, so source and cascode both
* keep about 0.1 V of margin at IOUT = 0.95 V and VDD = 1.7 V.
XM101 IOUT VPC mid1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 mid2 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM102 IOUT VPC mid2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 mid3 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM103 IOUT VPC mid3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 mid4 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM104 IOUT VPC mid4 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 mid5 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM105 IOUT VPC mid5 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 mid6 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM106 IOUT VPC mid6 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7 mid7 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM107 IOUT VPC mid7 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 mid8 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM108 IOUT VPC mid8 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9 mid9 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM109 IOUT VPC mid9 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10 mid10 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM110 IOUT VPC mid10 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM11 mid11 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM111 IOUT VPC mid11 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM12 mid12 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM112 IOUT VPC mid12 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 0 units, 1 uA
XM21 mid21 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM121 bit0 VPC mid21 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 1 units, 2 uA
XM22 mid22 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM122 bit1 VPC mid22 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM23 mid23 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM123 bit1 VPC mid23 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 2 units, 4 uA
XM24 mid24 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM124 bit2 VPC mid24 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM25 mid25 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM125 bit2 VPC mid25 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM26 mid26 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM126 bit2 VPC mid26 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM27 mid27 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM127 bit2 VPC mid27 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 3 units, 8 uA
XM28 mid28 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM128 bit3 VPC mid28 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM29 mid29 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM129 bit3 VPC mid29 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM30 mid30 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM130 bit3 VPC mid30 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM31 mid31 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM131 bit3 VPC mid31 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM32 mid32 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM132 bit3 VPC mid32 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM33 mid33 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM133 bit3 VPC mid33 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM34 mid34 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM134 bit3 VPC mid34 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM35 mid35 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM135 bit3 VPC mid35 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 4 units, 16 uA
XM36 mid36 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM136 bit4 VPC mid36 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM37 mid37 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM137 bit4 VPC mid37 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM38 mid38 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM138 bit4 VPC mid38 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM39 mid39 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM139 bit4 VPC mid39 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM40 mid40 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM140 bit4 VPC mid40 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM41 mid41 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM141 bit4 VPC mid41 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM42 mid42 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM142 bit4 VPC mid42 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM43 mid43 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM143 bit4 VPC mid43 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM44 mid44 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM144 bit4 VPC mid44 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM45 mid45 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM145 bit4 VPC mid45 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM46 mid46 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM146 bit4 VPC mid46 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM47 mid47 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM147 bit4 VPC mid47 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM48 mid48 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM148 bit4 VPC mid48 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM49 mid49 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM149 bit4 VPC mid49 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM50 mid50 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM150 bit4 VPC mid50 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM51 mid51 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM151 bit4 VPC mid51 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steering pairs
* Each pair gets w=1 per unit at minimum length, so every bit node sits at
* the same voltage (about 1.1 V when cold, set by the switch threshold).
* The IOUT side is gated by DB and the dump side by D.
XM201 IOUT DB0 bit0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM202 VSS D0 bit0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM203 IOUT DB1 bit1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM204 VSS D1 bit1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM205 IOUT DB2 bit2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM206 VSS D2 bit2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM207 IOUT DB3 bit3 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM208 VSS D3 bit3 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM209 IOUT DB4 bit4 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM210 VSS D4 bit4 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* power-down pull-up on VPB
* PD pulls VPB to VDD locally, so every source turns off even while the bias
* block still drives VPB and no current reaches IOUT or the dump. This costs
* no headroom, unlike a series switch. The inverter only drives one gate and
* is minimum size; the pull-up uses l=0.5 to keep its off leakage into VPB
* in the picoamp range.
XM301 pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM302 pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM303 VPB pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pf_dac
