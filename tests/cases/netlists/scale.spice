* ------------------------------------------------------------------
* scale.spice    kit and Magic geometry forms in one cell
* ------------------------------------------------------------------

.subckt case_scale A VGND VNB VPB VPWR Y
* kit form
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
* Magic form, continued, with both tail comments
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ w=0.65 l=0.15 $ same width as X0
X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w = 1e+06u l=0.15 ; spaces around the equals sign
C0 Y VGND 9.123e-17
C1 A VGND 2.5F
.ends case_scale
