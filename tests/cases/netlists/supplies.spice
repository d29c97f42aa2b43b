* ------------------------------------------------------------------
* supplies.spice inverter on supplies named VDD and VSS
* ------------------------------------------------------------------

.subckt case_supplies A VDD VSS Y
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
