* Hand-written nand2 in sky130 pin names, with upper-case cards and
* continuation lines

.SUBCKT sky130_fd_sc_hd__nand2_1 Y A
+ B VGND VNB VPB VPWR
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u
+ l=150000u
MP1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
* series pull-down
MN0 Y A mid VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
MN1 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ENDS
