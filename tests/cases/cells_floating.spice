* Inverter with no pull-down, so Y floats for A=1

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=650000u l=150000u
.ends
