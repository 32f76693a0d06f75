* Small ladder for the capacitor parser of the model tests

.subckt pf_ladder INP INN OUTP OUTN V1P V1N V4P V4N CMC1 CMO1 VSS
.param cw_signal=10f
XC1P V1P VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1N V1N VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4P V4P VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC4N V4N VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC3P OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC3N OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC2P V1P OUTP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC2N V1N OUTN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
CW1P V1P VSS {cw_signal}
CW1N V1N VSS {cw_signal}
CWIP INP VSS {cw_signal}
CWIN INN VSS {cw_signal}
CWC1 CMC1 VSS {cw_signal}
.ends pf_ladder
