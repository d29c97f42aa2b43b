* ------------------------------------------------------------------
* loop.spice     cross-coupled NAND latch behind an inverter
* ------------------------------------------------------------------

.subckt case_loop S_N R_N VGND VNB VPB VPWR Q
X0 q S_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 q qb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 q S_N a1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a1 qb VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 qb R_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 qb q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 qb R_N a2 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X7 a2 q VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X8 Q qb VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X9 Q qb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
