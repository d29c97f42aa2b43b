* ------------------------------------------------------------------
* model_typo.spice   inverter with a misspelt kit model
* ------------------------------------------------------------------

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB
+ sky130_fd_pr__nfet_01v8_typo w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends sky130_fd_sc_hd__inv_1
