* Third-order elliptic Gm-C lowpass

* Ladder of four slices and the node capacitors

.subckt pf_ladder INP INN OUTP OUTN V1P V1N V4P V4N CMC1 CMO1 CMC3 CMO3 CMC4 CMO4 SRG1 SRO1 SRG3 SRO3 SRG4 SRO4 HOLD HOLDB HA HAB VFR VCF VCM VTAIL VPB VPC VNB VNC VICP VICN VFPR FC FCB PD PDB VDD VSS
.param cw_signal=20f

* slices: A and B share node 1, its CMC line, its servo and their fold gate line
XA INP INN INP INN V1P V1N CMC1 CMO1 SRG1 SRO1 VPF1 VGA VGA VCM VTAIL VPB VPC VNB VNC VICP VICN VFPR HA HAB PD PDB VDD VSS pf_unit
XB V1N V1P V4N V4P V1P V1N CMC1 CMO1 SRG1 SRO1 VPF1 VGB VGB VCM VTAIL VPB VPC VNB VNC VICP VICN VFPR HA HAB PD PDB VDD VSS pf_unit
XC V1P V1N OUTN OUTP V4P V4N CMC4 CMO4 SRG4 SRO4 VPFC VGC VGC VCM VTAIL VPB VPC VNB VNC VICP VICN VFPR HA HAB PD PDB VDD VSS pf_unit
XD V4P V4N OUTN OUTP OUTP OUTN CMC3 CMO3 SRG3 SRO3 VPFD VGD VGD VCM VTAIL VPB VPC VNB VNC VICP VICN VFPR HA HAB PD PDB VDD VSS pf_unit

* node capacitors, per side, less the OTA, wire and load capacitance they absorb
* C1 = C3 = 3.28 pF, C4 = 2.84 pF and C2 = 0.35 pF in all, for G = 173 uS at 10 MHz
* absorbed: about 80 fF an OTA output, 220 fF an OTA input, 20 fF of wire, 0.52 pF of load at node 3,
* and the drawn slice's wiring and junctions, which lowered the untrimmed edge by 1.1% at tt
XC1P V1P VSS sky130_fd_pr__cap_mim_m3_1 w=36.32 l=36.32
XC1N V1N VSS sky130_fd_pr__cap_mim_m3_1 w=36.32 l=36.32
XC4P V4P VSS sky130_fd_pr__cap_mim_m3_1 w=33.79 l=33.79
XC4N V4N VSS sky130_fd_pr__cap_mim_m3_1 w=33.79 l=33.79
XC3P OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=33.11 l=33.11
XC3N OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=33.11 l=33.11
XC2P V1P OUTP sky130_fd_pr__cap_mim_m3_1 w=13.13 l=13.13
XC2N V1N OUTN sky130_fd_pr__cap_mim_m3_1 w=13.13 l=13.13

* wire loads
CW1P V1P VSS {cw_signal}
CW1N V1N VSS {cw_signal}
CW4P V4P VSS {cw_signal}
CW4N V4N VSS {cw_signal}
CW3P OUTP VSS {cw_signal}
CW3N OUTN VSS {cw_signal}
CWIP INP VSS {cw_signal}
CWIN INN VSS {cw_signal}
CWC1 CMC1 VSS {cw_signal}
CWC3 CMC3 VSS {cw_signal}
CWC4 CMC4 VSS {cw_signal}

* ladder nodes tied to VCF while HOLD is high
XH1P V1P HOLD VCF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XH1Q V1P HOLDB VCF VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XH1N V1N HOLD VCF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XH1M V1N HOLDB VCF VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XH4P V4P HOLD VCF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XH4Q V4P HOLDB VCF VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XH4N V4N HOLD VCF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XH4M V4N HOLDB VCF VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XH3P OUTP HOLD VCF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XH3Q OUTP HOLDB VCF VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XH3N OUTN HOLD VCF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XH3M OUTN HOLDB VCF VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3

* servo pull gates, cut from the servo and held low in power-down
XS1N SRG1 PDB SRO1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XS1P SRG1 PD SRO1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XS1C SRG1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XS3N SRG3 PDB SRO3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XS3P SRG3 PD SRO3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XS3C SRG3 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XS4N SRG4 PDB SRO4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XS4P SRG4 PD SRO4 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XS4C SRG4 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* fold gate lines tied to the preset VFR while HA is high
XP1N VPF1 HA VFR VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XP1P VPF1 HAB VFR VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.2 as=1.2 pd=8.6 ps=8.6
XPCN VPFC HA VFR VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XPCP VPFC HAB VFR VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.2 as=1.2 pd=8.6 ps=8.6
XPDN VPFD HA VFR VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XPDP VPFD HAB VFR VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.2 as=1.2 pd=8.6 ps=8.6

.ends pf_ladder

* Control, DAC and bias with their wire loads

.subckt pf_support IREF CODE0 CODE1 CODE2 CODE3 CODE4 EN HOLD HOLDB HA HAB VFR VCF VCM VTAIL VPB VPC VNB VNC VICP VICN VFPR FC FCB PD PDB VDD VSS

* estimated wire loads, per net and side
.param cw_bias=50f cw_logic=10f

* control logic, DAC and bias
XCTRL EN CODE0 CODE1 CODE2 CODE3 CODE4 D0 D1 D2 D3 D4 DB0 DB1 DB2 DB3 DB4 PD PDB VDD VSS pf_ctrl
XDAC D0 D1 D2 D3 D4 DB0 DB1 DB2 DB3 DB4 PD VPBD VPCD ICF VDD VSS pf_dac
XBIAS IREF ICF PD PDB FC FCB HOLD HOLDB HA HAB VFPR VFR VCF VNB VNL VNC VPB VPC VTAIL VICP VICN VCM VPBD VPCD VGRO VGRI VPAO VPAI VDD VSS pf_bias

* close the replica loop and the overdrive reference loop
* The ties are zero-volt sources because bias_loop uses them as its probes. Treat them as shorts in LVS.
VGRT VGRI VGRO 0
VPAT VPAI VPAO 0

* wire loads
CWVCM VCM VSS {cw_bias}
CWVTL VTAIL VSS {cw_bias}
CWVPB VPB VSS {cw_bias}
CWVPC VPC VSS {cw_bias}
CWVNB VNB VSS {cw_bias}
CWVNC VNC VSS {cw_bias}
CWICP VICP VSS {cw_bias}
CWICN VICN VSS {cw_bias}
CWPD PD VSS {cw_bias}
CWPDB PDB VSS {cw_bias}
CWFC FC VSS {cw_bias}
CWFCB FCB VSS {cw_bias}
CWFPR VFPR VSS {cw_bias}
CWICF ICF VSS {cw_logic}
CWD0 D0 VSS {cw_logic}
CWD1 D1 VSS {cw_logic}
CWD2 D2 VSS {cw_logic}
CWD3 D3 VSS {cw_logic}
CWD4 D4 VSS {cw_logic}
CWB0 DB0 VSS {cw_logic}
CWB1 DB1 VSS {cw_logic}
CWB2 DB2 VSS {cw_logic}
CWB3 DB3 VSS {cw_logic}
CWB4 DB4 VSS {cw_logic}

.ends pf_support

* Filter top level

.subckt pf_filter INP INN OUTP OUTN IREF CODE0 CODE1 CODE2 CODE3 CODE4 EN VDD VSS
XSUP IREF CODE0 CODE1 CODE2 CODE3 CODE4 EN HOLD HOLDB HA HAB VFR VCF VCM VTAIL VPB VPC VNB VNC VICP VICN VFPR FC FCB PD PDB VDD VSS pf_support

* ladder, with each common-mode loop closed
XLAD INP INN OUTP OUTN V1P V1N V4P V4N CMC1 CMC1 CMC3 CMC3 CMC4 CMC4 SRG1 SRO1 SRG3 SRO3 SRG4 SRO4 HOLD HOLDB HA HAB VFR VCF VCM VTAIL VPB VPC VNB VNC VICP VICN VFPR FC FCB PD PDB VDD VSS pf_ladder
.ends pf_filter
