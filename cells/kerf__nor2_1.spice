* --------------------------------------------------------------------------
* kerf__nor2_1.spice  two-input NOR, drive 1
* --------------------------------------------------------------------------
.subckt kerf__nor2_1 A B VGND VNB VPB VPWR Y

* pull-up, series devices doubled
Xpa pa A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15
Xpb Y  B pa   VPB sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15

* pull-down, parallel
Xna Y A VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xnb Y B VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
.ends kerf__nor2_1
