* ------------------------------------------------------------------
* special_device.spice   latch feedback with a kit special device
* ------------------------------------------------------------------

.subckt case_special_device D GATE VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Q D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X2 Q GATE hold VNB sky130_fd_pr__special_nfet_latch w=0.36 l=0.15
.ends
