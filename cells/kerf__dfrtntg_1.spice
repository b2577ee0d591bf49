* --------------------------------------------------------------------------
* kerf__dfrtntg_1.spice  transmission-gate master-slave flop, CLK_N falling,
* asynchronous active-low reset
* --------------------------------------------------------------------------
* kerf__dfntg_1 with three of its inverters made NAND2 gates on RESET_B: the
* data input, the master's feedback and the slave's first stage. While RESET_B
* is low the master holds m = 1 (mb = 0) in both clock phases and the slave
* s = 0, so Q = 0 whatever CLK_N and D do.
.subckt kerf__dfrtntg_1 CLK_N D RESET_B VGND VNB VPB VPWR Q

* clock phases
Xckbn ckb CLK_N VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xckbp ckb CLK_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xckn  ck  ckb   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xckp  ck  ckb   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

* data input, dn = !(D & RESET_B)
Xdn1 dn D       dx   VNB sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
Xdn2 dx RESET_B VGND VNB sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
Xdp1 dn D       VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xdp2 dn RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

* master, transparent while CLK_N is high; feedback mf = !(mb & RESET_B)
Xm1n m  ck  dn VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xm1p m  ckb dn VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xmbn mb m VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xmbp mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xmf1 mf mb      mx   VNB sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
Xmf2 mx RESET_B VGND VNB sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
Xmfp mf mb      VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xmfr mf RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xm2n m  ckb mf VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xm2p m  ck  mf VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* slave, transparent while CLK_N is low; sb = !(s & RESET_B)
Xs1n s  ckb mb VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xs1p s  ck  mb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xsb1 sb s       sx   VNB sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
Xsb2 sx RESET_B VGND VNB sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
Xsbp sb s       VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xsbr sb RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xsfn sf sb VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xsfp sf sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xs2n s  ck  sf VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xs2p s  ckb sf VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* output driver
Xqn Q sb VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xqp Q sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends kerf__dfrtntg_1
