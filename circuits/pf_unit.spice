* Filter slice

.include pf_ota.spice
.include pf_vb.spice
.include pf_cmfb.spice

.subckt pf_unit INAP INAN INBP INBN OUTP OUTN CMC CMO VGO VGI VCM VTAIL VPB VPC VNB VNC VICP VICN PD PDB VDD VSS
XOTA INAP INAN INBP INBN OUTP OUTN CR1 CR2 CMC VTAIL VPC VNC VNB PD PDB VDD VSS pf_ota
XVB CR1 CR2 VTAIL VGO VGI VPB VICP VICN PD VDD VSS pf_vb
XCM OUTP OUTN VCM CMO VNB VDD VSS pf_cmfb
.ends pf_unit
