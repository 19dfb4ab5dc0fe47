* Pull-down uses a varactor model, which has no transistor polarity

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=650000u l=150000u
X1 Y A VGND VNB sky130_fd_pr__cap_var_lvt w=650000u l=150000u
.ends
