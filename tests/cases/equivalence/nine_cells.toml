# ------------------------------------------------------------------
# nine_cells.toml   the nine written cells against the kit's Liberty
# ------------------------------------------------------------------

[run]
kit         = "sky130A"
corner_file = "../../../signoff/pesad.limits.toml"
corners     = ["tt_025C_1v80"]
netlists    = "../../../build/extracted/{cell}.spice"
build       = "../../../build/test-equivalence"
cells       = [
  "sky130_fd_sc_hd__a21oi_1",
  "sky130_fd_sc_hd__o2bb2ai_2",
  "sky130_fd_sc_hd__mux2i_4",
  "sky130_fd_sc_hd__fa_1",
  "sky130_fd_sc_hd__xnor2_1",
  "sky130_fd_sc_hd__buf_8",
  "sky130_fd_sc_hd__inv_1",
  "sky130_fd_sc_hd__nand2_1",
  "sky130_fd_sc_hd__nor2_1",
]

[equivalence]
kit_corners = ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]
accepted    = []
