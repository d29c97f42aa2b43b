* ------------------------------------------------------------------
* space_a21oi_2x.spice   a21oi_1 re-sized, every width doubled
* ------------------------------------------------------------------
* The kit's plain netlist of sky130_fd_sc_hd__a21oi_1 with each w doubled and the
* subcircuit renamed; lengths, nets and devices are the kit's.

.subckt space_a21oi_2x A1 A2 B1 VGND VNB VPB VPWR Y
X0 a_199_47# A2 VGND VNB sky130_fd_pr__nfet_01v8 w=1.3e+06u l=150000u
X1 a_113_297# A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2e+06u l=150000u
X2 Y B1 a_113_297# VPB sky130_fd_pr__pfet_01v8_hvt w=2e+06u l=150000u
X3 VGND B1 Y VNB sky130_fd_pr__nfet_01v8 w=1.3e+06u l=150000u
X4 VPWR A2 a_113_297# VPB sky130_fd_pr__pfet_01v8_hvt w=2e+06u l=150000u
X5 Y A1 a_199_47# VNB sky130_fd_pr__nfet_01v8 w=1.3e+06u l=150000u
.ends
