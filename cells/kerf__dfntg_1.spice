* --------------------------------------------------------------------------
* kerf__dfntg_1.spice  transmission-gate master-slave flop, CLK_N falling
* --------------------------------------------------------------------------
.subckt kerf__dfntg_1 CLK_N D VGND VNB VPB VPWR Q

* clock phases
Xckbn ckb CLK_N VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xckbp ckb CLK_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xckn  ck  ckb   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xckp  ck  ckb   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

* data input inverter
Xdn dn D VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xdp dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

* master, transparent while CLK_N is high
Xm1n m  ck  dn VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xm1p m  ckb dn VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xmbn mb m VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xmbp mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xmfn mf mb VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xmfp mf mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xm2n m  ckb mf VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xm2p m  ck  mf VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* slave, transparent while CLK_N is low
Xs1n s  ckb mb VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xs1p s  ck  mb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xsbn sb s VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xsbp sb s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xsfn sf sb VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xsfp sf sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xs2n s  ck  sf VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xs2p s  ckb sf VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* output driver
Xqn Q sb VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xqp Q sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends kerf__dfntg_1
