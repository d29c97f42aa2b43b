* ------------------------------------------------------------------
* nine_inputs.spice nine inverters, one input too many
* ------------------------------------------------------------------

.subckt case_nine_inputs A1 A2 A3 A4 A5 A6 A7 A8 A9 VGND VNB VPB VPWR Y1 Y2 Y3 Y4 Y5 Y6 Y7 Y8 Y9
XN1 Y1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XP1 Y1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XN2 Y2 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XP2 Y2 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XN3 Y3 A3 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XP3 Y3 A3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XN4 Y4 A4 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XP4 Y4 A4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XN5 Y5 A5 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XP5 Y5 A5 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XN6 Y6 A6 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XP6 Y6 A6 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XN7 Y7 A7 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XP7 Y7 A7 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XN8 Y8 A8 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XP8 Y8 A8 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XN9 Y9 A9 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XP9 Y9 A9 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
