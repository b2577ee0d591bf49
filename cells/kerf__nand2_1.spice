* --------------------------------------------------------------------------
* kerf__nand2_1.spice  two-input NAND, drive 1
* --------------------------------------------------------------------------
.subckt kerf__nand2_1 A B VGND VNB VPB VPWR Y

* pull-up, parallel
Xpa Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xpb Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

* pull-down, series devices doubled
Xna Y  A na   VNB sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
Xnb na B VGND VNB sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
.ends kerf__nand2_1
