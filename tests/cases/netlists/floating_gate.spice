* ------------------------------------------------------------------
* floating_gate.spice inverter whose gate net has no driver
* ------------------------------------------------------------------

.subckt case_floating_gate A VGND VNB VPB VPWR Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y n2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 Y n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
