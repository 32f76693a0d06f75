* Filter testbench harness

* Logic driver of one macro input: two inverters with the devices and sizes of the kit's
* sky130_fd_sc_hd__inv_1 cell, so that the pin sees the rise and fall of a real gate and its
* output resistance (a few kohm) rather than an ideal source with a 1 ns edge.
.subckt bench_drive IN OUT VDRV
XN1 MID IN 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 MID IN VDRV VDRV sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN2 OUT MID 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 OUT MID VDRV VDRV sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends bench_drive

.subckt pf_bench SP SN OUTP OUTN CODE0 CODE1 CODE2 CODE3 CODE4 EN VDD

* logic drivers on a supply of their own at the bench VDD, so that their current stays out of
* the VDD pin
VDRV VDRV 0 {vdd}
XD0 CODE0 C0 VDRV bench_drive
XD1 CODE1 C1 VDRV bench_drive
XD2 CODE2 C2 VDRV bench_drive
XD3 CODE3 C3 VDRV bench_drive
XD4 CODE4 C4 VDRV bench_drive
XDE EN ENI VDRV bench_drive

* reference current from its own supply, so that it stays out of the VDD pin
VREF VREF 0 {vdd}
IREF VREF IREF 10u

* source of 200 ohm per side
RSP SP INP 200
RSN SN INN 200
XF INP INN OUTP OUTN IREF C0 C1 C2 C3 C4 ENI VDD 0 pf_filter

* next stage and its wiring
CLP OUTP 0 0.5p
CLN OUTN 0 0.5p
CWP OUTP 0 20f
CWN OUTN 0 20f
.ends pf_bench
