* Filter slice

.include pf_ota.spice
.include pf_vb.spice
.include pf_cmfb.spice
.include pf_srv.spice

.subckt pf_unit INAP INAN INBP INBN OUTP OUTN CMC CMO SRG SRO VPF VGO VGI VCM VTAIL VPB VPC VNB VNC VICP VICN VFPR HA HAB PD PDB VDD VSS
XOTA INAP INAN INBP INBN OUTP OUTN CR1 CR2 CMC SRG VPF VTAIL VPC VNC VNB PD PDB VDD VSS pf_ota
XVB CR1 CR2 VTAIL VGO VGI VPB VICP VICN PD VDD VSS pf_vb
XCM OUTP OUTN VCM CMO VNB VDD VSS pf_cmfb
XSV OUTP OUTN VCM SRO VNB VFPR HA HAB VDD VSS pf_srv
.ends pf_unit
