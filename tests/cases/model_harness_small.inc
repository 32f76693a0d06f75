* Small harness for the capacitor parser of the model tests

.subckt pf_bench SP SN OUTP OUTN VDD
RSP SP INP 200
RSN SN INN 200
CLP OUTP 0 0.5p
CLN OUTN 0 0.5p
.ends pf_bench
