* Bias distribution with power-down clamps

.subckt pf_bias IREF ICF PD PDB FC FCB HOLD HOLDB HA HAB VFPR VFR VCF VNB VNL VNC VPB VPC VTAIL VICP VICN VCM VPBD VPCD VGRO VGRI VPAO VPAI VDD VSS

* IREF master, four 2.5 uA units; it keeps its current in power-down
XM IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.2 as=1.2 pd=9.2 ps=9.2

* VNB line through a pass switch, clamped low in power-down
XNBP IREF PDB VNB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XNBC VNB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* VPB line, PMOS unit of 10 uA
* The sinks of the PMOS lines hang on the IREF master, which stays biased in power-down, so
* that they pull from the moment EN rises; series switches open them in power-down.
XPBS PBS IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.2 as=1.2 pd=9.2 ps=9.2
XPBW VPB PDB PBS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
* VPB booster while FC is high, four times the feed and the diode
XPBSB BPB1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=4.6 as=4.6 pd=37 ps=37
XPBS2 VPB FC BPB1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.2 as=1.2 pd=8.6 ps=8.6
XPBDB VPB VPB BPB2 VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=4.6 as=4.6 pd=35 ps=35
XPBD2 BPB2 FCB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.2 as=1.2 pd=8.6 ps=8.6
XPBD VPB VPB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XPBC VPB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* VNL line, 5 uA into a wide diode for sinks with 0.1 V of Vdsat
XNLS VNL VPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
XNLD VNL VNL VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.3 as=2.3 pd=17 ps=17
XNLC VNL PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* VPC line, fold cascode gate a diode and a resistor drop below VDD
* The line carries 16 uA, so that it takes back within 100 ns the charge that the cascode gates
* couple in when the fold sources start after a wake-up; at 8 uA the outputs started 0.2 us later.
XPCS VPC VNL VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=9.3 as=9.3 pd=70 ps=70
XPCD PCA PCA VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=84 ps=84
XPCR PCA VPC VSS sky130_fd_pr__res_high_po w=2 l=76
XPCC VPC PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* VNC line, 5 uA into an NMOS cascode replica on 0.6 V of res_high_po
XNCS VNC VPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
XNCD VNC VNC NCR VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XNCR NCR VSS VSS sky130_fd_pr__res_high_po w=0.35 l=92
XNCC VNC PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* current of the overdrive reference, V_GS/R_X: a flat 10 uA less the current of a diode that
* shares it with R_X, made once in XDX and copied to both ends of R_A
XCF CD VPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
XCD CD CD VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=23 as=23 pd=170 ps=170
XCR CD VSS VSS sky130_fd_pr__res_high_po w=0.35 l=180
* clamps, so that a short power-down restarts the reference from the same state
XCDC CD PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XCS CX CD VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=23 as=23 pd=170 ps=170
XCF2 CX VPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
XDX CX CX VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.2 as=1.2 pd=8.6 ps=8.6
XCXC CX PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XDX2 CP CX VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.2 as=1.2 pd=8.6 ps=8.6
XCP CP CP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.2 as=1.2 pd=8.6 ps=8.6

* overdrive reference: equal lvt devices whose gates differ by a = R_A * 5 uA
* The pair is four times the area of its copies on EG, because its offset went straight into a
* and cost 6 dB of THD in the worst mismatch sample at ss_cold; R_A sets the tail back at tt.
* With I_q = 4 I_p the overdrive of XRP equals a, and EG sinks I_a = k a^2.
XRS GQ CP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.2 as=1.2 pd=8.6 ps=8.6
XRA GQ EG VSS sky130_fd_pr__res_high_po w=0.35 l=64
XRK EG CX VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.2 as=1.2 pd=8.6 ps=8.6
XRP EG EG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.8 l=4 ad=1.1 as=1.1 pd=7.7 ps=7.7
XRQ VPAO GQ VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.8 l=4 ad=1.1 as=1.1 pd=7.7 ps=7.7
XRD VPAO VPAO VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.3 as=2.3 pd=17 ps=17
XRM EG VPAI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XRU EG VPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4
XRC VPAO PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XREC EG PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* replica half quad: pair-A device at overdrive a on RS1, pair-B device V_B lower on RS2
* Their sum, scaled to the quads, is the tail of every slice, so a holds at every corner and code.
* The drains go to VDD and the currents are copied from the sinks, so the replica stays saturated.
XGA VDD VCM RS1 RS1 sky130_fd_pr__nfet_01v8_lvt w=1.9 l=2 ad=0.55 as=0.55 pd=4.4 ps=4.4
XGAS RS1 EG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.9 l=2 ad=0.55 as=0.55 pd=4.4 ps=4.4
XGB VDD VCM RS2 RS2 sky130_fd_pr__nfet_01v8_lvt w=1.9 l=2 ad=0.55 as=0.55 pd=4.4 ps=4.4
XGBS RS2 VGRI VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=9.3 as=9.3 pd=66 ps=66

* replica V_B, as in the slices
XGIP RS1 VICP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=17 ps=17
XGRB RS1 QR VSS sky130_fd_pr__res_high_po w=1 l=37.2
XGIN QR VICN VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=2 nf=4 ad=14 as=14 pd=100 ps=100

* loop holding RS2 at QR by the pair-B sink
XGT GS VPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
XG1 VGRO QR GS GS sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.3 as=2.3 pd=17 ps=17
XG2 GD RS2 GS GS sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.3 as=2.3 pd=17 ps=17
XGL1 GD GD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XGL2 VGRO GD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XGC VGRO VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XGRC VGRO PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* tail line: copies of both replica sinks, times 0.914, into four fingers of the tail
* The one-finger replica devices run denser than the quads' 4.5 um fingers at 2 um, so the line is
* set below the area ratio; at 0.965 the pair-A overdrive was 163 mV at tt and the power 4.04 mW.
* The quads are 4.74 times the replica devices, so the slice tail of 80 fingers is 19 replica currents.
XGAC DT EG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.9 l=2 ad=0.55 as=0.55 pd=4.4 ps=4.4
XGBC DK VGRI VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=9.3 as=9.3 pd=66 ps=66
XDT DT DT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.3 as=2.3 pd=17 ps=17
XDTM VTAIL DT VDD VDD sky130_fd_pr__pfet_01v8 w=7.31 l=1 nf=2 ad=2.2 as=2.2 pd=17 ps=17
XDK DT VNL DK VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=23 as=23 pd=166 ps=166
XTD TDK VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=44 ps=44
XTDK VTAIL VNL TDK VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=23 as=23 pd=166 ps=166
XDTC DT PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XTLC VTAIL PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* I_CF diode for the DAC output, twice the sinks at Q, and the PMOS line at a quarter of it
XICD ICF ICF VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=2 nf=8 ad=28 as=28 pd=200 ps=200
* I_CF booster while FC is high, feed from VPB into a diode twice XICD
XICBS BIC1 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2 nf=4 ad=7 as=7 pd=52 ps=52
XICB2 ICF FCB BIC1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.2 as=1.2 pd=8.6 ps=8.6
XICDB BIC2 ICF VSS VSS sky130_fd_pr__nfet_01v8 w=104 l=1 nf=8 ad=30 as=30 pd=215 ps=215
XICD2 ICF FC BIC2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.2 as=1.2 pd=8.6 ps=8.6
XICR ICF PDB VICN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XICC VICN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XIPS VICP VICN VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=2 nf=2 ad=7 as=7 pd=50 ps=50
XIPD VICP VICP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.2 as=1.2 pd=8.6 ps=8.6
XIPC VICP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
* VICP booster while FC is high, three times the feed and the diode
XIPSB BIP1 VICN VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=2 nf=6 ad=21 as=21 pd=150 ps=150
XIPS2 VICP FC BIP1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XIPD2 BIP2 FCB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XIPDB VICP VICP BIP2 VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=2 ad=3.5 as=3.5 pd=26 ps=26

* DAC source line, four cascoded unit stacks of the DAC fed 4 uA, so that code 0 gives 12 unit currents
XDBS DBS IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.46 as=0.46 pd=3.8 ps=3.8
XDBW VPBD PDB DBS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
* DAC line boosters while FC is high, eight times the feed and the diode
XDBSB BDB1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=12.8 l=2 nf=4 ad=3.7 as=3.7 pd=30 ps=30
XDBS2 VPBD FC BDB1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XDBDB VPBD VPBD BDB2 VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=4.6 as=4.6 pd=35 ps=35
XDBD2 BDB2 FCB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XDB1 DBM1 VPBD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XDC1 VPBD VPCD DBM1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XDB2 DBM2 VPBD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XDC2 VPBD VPCD DBM2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XDB3 DBM3 VPBD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XDC3 VPBD VPCD DBM3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XDB4 DBM4 VPBD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XDC4 VPBD VPCD DBM4 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XDBC VPBD PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* DAC cascode line, long diode fed 1 uA
XDCS DCS IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.7 ps=1.7
XDCW VPCD PDB DCS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XDCSB BDC1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=2 ad=1 as=1 pd=7.4 ps=7.4
XDCS2 VPCD FC BDC1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XDCDB VPCD VPCD BDC2 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=2 ad=0.46 as=0.46 pd=3.8 ps=3.8
XDCD2 BDC2 FCB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XDCD VPCD VPCD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.6 ps=2.6
XDCC VPCD PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* fast-charge pulse FC, high from EN until TU has risen to the inverter threshold
* TU is held at VSS in power-down and rises on 4.75 uA into 0.72 pF. Because the pulse fires
* whenever TU starts low, a start with EN already high and every node at VSS gets it too.
XFTS FTS IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.9 l=2 ad=0.46 as=0.46 pd=3.8 ps=3.8
XFTN FTG PDB FTS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XFTD FTG FTG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XFTP TU FTG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XFTR TU PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XFTC TU VSS sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XFI1P TUN TU VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XFI1N TUN TU VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=2 ps=2
XFI3P TDN TUN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XFI3N TDN TUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=2 ps=2
XFN1P FCM TDN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XFN2P FC PD FCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XFN1N FC TDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=2 ps=2
XFN2N FC PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=2 ps=2
XFI2P FCB FC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XFI2N FCB FC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* fast-charge boosters: each line's feed and diode scaled up, switched in while FC is high
* The VPC booster is fed from the IREF master at 120 uA, so that the cascode gates settle before
* the folds start and couple into them.
XNLSB BNL1 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=4.6 as=4.6 pd=35 ps=35
XNLS2 VNL FCB BNL1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XNLDB BNL2 VNL VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=2 nf=16 ad=18.6 as=18.6 pd=140 ps=140
XNLD2 VNL FC BNL2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XPCSB BPC1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=2 nf=8 ad=14 as=14 pd=100 ps=100
XPCS2 VPC FC BPC1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XPCDB BPCA BPCA BPCS VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=24 ad=87 as=87 pd=620 ps=620
XPCRB BPCA VPC VSS sky130_fd_pr__res_high_po w=2 l=10.3
XPCD2 BPCS FCB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.3 as=2.3 pd=17 ps=17
XNCSB BNC1 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=4.6 as=4.6 pd=35 ps=35
XNCS2 VNC FCB BNC1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XNCDB BNC2 VNC BNCR VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.6 as=4.6 pd=35 ps=35
XNCD2 VNC FC BNC2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XNCR1 BNCR VSS VSS sky130_fd_pr__res_high_po w=0.35 l=46
XNCR2 BNCR VSS VSS sky130_fd_pr__res_high_po w=0.35 l=46
XNCR3 BNCR VSS VSS sky130_fd_pr__res_high_po w=0.35 l=46
XNCR4 BNCR VSS VSS sky130_fd_pr__res_high_po w=0.35 l=46
XTLSB BTL1 DT VDD VDD sky130_fd_pr__pfet_01v8 w=34.4 l=1 nf=8 ad=10 as=10 pd=75 ps=75
XTLS2 VTAIL FCB BTL1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.2 as=1.2 pd=8.6 ps=8.6
XTDB BTL2 VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=23 as=23 pd=170 ps=170
XTD2 VTAIL FC BTL2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.2 as=1.2 pd=8.6 ps=8.6

* servo preset line: 20 times the slices' pull device, fed 35 uA while HA is high
* The 1.75 uA a unit sits between the pulls' settled need at tt and at ss_hot.
XFRS FRS VPB VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=2 nf=2 ad=2.4 as=2.4 pd=19 ps=19
XFRW VFPR HAB FRS VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.2 as=1.2 pd=8.6 ps=8.6
XFRD VFPR VFPR VSS VSS sky130_fd_pr__nfet_01v8 w=8.4 l=8 nf=2 ad=1.2 as=2.4 pd=9.6 ps=19

* VCM at 0.58 VDD from res_high_po, the main divider cut at both ends in power-down
* Set low for the PMOS cascodes at the top of the output swing at ss_hot.
XVTW VTT PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.2 as=1.2 pd=8.6 ps=8.6
XVT VTT VCM VSS sky130_fd_pr__res_high_po w=1 l=236.9
XVB VCM VCB VSS sky130_fd_pr__res_high_po w=1 l=327.1
XVS VCB PDB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.2 as=1.2 pd=8.6 ps=8.6
XVC VCM VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* node hold level VCF, about 2.4 kohm while HOLD is high and PD low
XVFT VDD VFA VSS sky130_fd_pr__res_high_po w=2 l=16
XVFS VFA HOLDB VFS VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.3 as=2.3 pd=17 ps=17
XVFP VFS PD VCF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.3 as=2.3 pd=17 ps=17
XVFW VCF HOLD VFW VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.2 as=1.2 pd=8.6 ps=8.6
XVFV VFW PDB VFB VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.2 as=1.2 pd=8.6 ps=8.6
XVFR VFB VSS VSS sky130_fd_pr__res_high_po w=2 l=22
* standby divider of 1.9 Mohm, on in power-down too, so that VCM and the held nodes keep their level
XVTS VDD VCM VSS sky130_fd_pr__res_high_po w=0.35 l=859
XVBS VCM VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1187

* HOLD while PD or FC is high and for about 120 ns after FC falls
XTHP TH FCB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XTHQ TH PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XTHN TH PDB THS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XTHS THS IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.6 ps=2.6
XTHC TH VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XHI0 HOLDB TH VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XHI3 HOLDB TH VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=2 ps=2
XHI1 HOLD HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XHI2 HOLD HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* HA, HOLD outside power-down, for the presets; VCF follows VCM while HA is low
XHA1 HAP HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XHA2 HA PD HAP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XHA3 HA HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=2 ps=2
XHA4 HA PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=2 ps=2
XHA5 HAB HA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XHA6 HAB HA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XHVN VCF HAB VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XHVP VCF HA VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6

* fold gate preset VFR while HA is high: a slice's fold line four times over
* XFRG keeps the 1 um length of the earlier fold-line copies; at 2 um like the slices' XTG the
* preset sat lower and the wake-up at tt took 0.73 us, measured with the cascode gate still on VPC.
* The replica's cascode gate sits at VSS, not at VPC, because VPC rises by about 0.6 V when its
* booster lets go; that cut the replica off and left VFR 0.2 V below the need as the hold ended.
XFRT FRT HAB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.3 as=2.3 pd=17 ps=17
XFRP FRK VFR FRT VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=44 ps=44
XFRK VFR VSS FRK FRK sky130_fd_pr__pfet_01v8 w=140 l=0.5 nf=16 ad=40 as=40 pd=290 ps=290
XFRG VFR VCF FRZ FRZ sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=5.8 as=5.8 pd=44 ps=44
XFRQ FRZ VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=1 nf=8 ad=14.5 as=14.5 pd=106 ps=106
XFRB VFR VNB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=2.4 ad=0.5 as=0.5 pd=4 ps=4
XFRF VFR VFPR VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=8 ad=0.5 as=0.5 pd=4 ps=4

* overdrive reference start: a current into EG while FC is high
XEGB EGB VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
XEGS EG FCB EGB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

.ends pf_bias
