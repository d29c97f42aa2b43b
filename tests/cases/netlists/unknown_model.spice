* ------------------------------------------------------------------
* unknown_model.spice inverter with a model outside the PDK
* ------------------------------------------------------------------

.subckt case_unknown_model A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB nmos_generic w=1e+06u l=150000u
.ends
