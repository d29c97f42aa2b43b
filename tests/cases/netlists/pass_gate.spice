* ------------------------------------------------------------------
* pass_gate.spice input port that also carries a channel
* ------------------------------------------------------------------

.subckt case_pass_gate A B VGND VNB VPB VPWR Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y B A VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
