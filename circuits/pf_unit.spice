* Filter slice

.include pf_ota.spice
.include pf_vb.spice
.include pf_cmfb.spice

.subckt pf_unit INAP INAN INBP INBN OUTP OUTN CMC VCM VPA VPB VPC VNB VNC VICP VICN PD PDB VDD VSS
XOTA INAP INAN INBP INBN OUTP OUTN CR1 CR2 CMC TG VPC VNC VNB PD PDB VDD VSS pf_ota
XVB CR1 CR2 TG VCM VPA VPB VPC VNB VICP VICN PD VDD VSS pf_vb
XCM OUTP OUTN VCM CMC VNB VDD VSS pf_cmfb
.ends pf_unit
