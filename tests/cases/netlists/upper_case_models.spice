* ------------------------------------------------------------------
* upper_case_models.spice   kit model names in upper and mixed case
* ------------------------------------------------------------------

.subckt case_upper_inverter A VGND VNB VPB VPWR Y
X0 Y A VGND VNB SKY130_FD_PR__NFET_01V8 w=650000u l=150000u
X1 Y A VPWR VPB Sky130_Fd_Pr__Pfet_01v8_Hvt w=1e+06u l=150000u
.ends

.subckt case_upper_latch D GATE VGND VNB VPB VPWR Q
X0 Q D VGND VNB SKY130_FD_PR__NFET_01V8 w=0.42 l=0.15
X1 Q D VPWR VPB SKY130_FD_PR__PFET_01V8_HVT w=0.64 l=0.15
X2 Q GATE hold VNB SKY130_FD_PR__SPECIAL_NFET_LATCH w=0.36 l=0.15
.ends
