* Filter testbench harness

.subckt pf_bench SP SN OUTP OUTN CODE0 CODE1 CODE2 CODE3 CODE4 EN VDD

* reference current from its own supply, so that it stays out of the VDD pin
VREF VREF 0 {vdd}
IREF VREF IREF 10u

* source of 200 ohm per side
RSP SP INP 200
RSN SN INN 200
XF INP INN OUTP OUTN IREF CODE0 CODE1 CODE2 CODE3 CODE4 EN VDD 0 pf_filter

* next stage and its wiring
CLP OUTP 0 0.5p
CLN OUTN 0 0.5p
CWP OUTP 0 20f
CWN OUTN 0 20f
.ends pf_bench
