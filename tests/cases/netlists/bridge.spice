* ------------------------------------------------------------------
* bridge.spice   pull-down network with a bridge device
* ------------------------------------------------------------------

.subckt case_bridge A B C D E VGND VNB VPB VPWR Y
X0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y B n2 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 n1 C n2 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 n1 D VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 n2 E VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 p1 B p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X7 p2 C p3 VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X8 p3 D p4 VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X9 p4 E VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
