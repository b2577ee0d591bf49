* --------------------------------------------------------------------------
* kerf__dlxtg_1.spice  transmission-gate latch, transparent while GATE high
* --------------------------------------------------------------------------
.subckt kerf__dlxtg_1 D GATE VGND VNB VPB VPWR Q

* gate phases
Xgbn gb GATE VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xgbp gb GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xgn  g  gb   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xgp  g  gb   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

* data input inverter
Xdn dn D VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xdp dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

* input gate, on while GATE is high
Xt1n m g  dn VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xt1p m gb dn VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* storage loop, closed while GATE is low
Xmbn mb m  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xmbp mb m  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xmfn mf mb VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xmfp mf mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xt2n m gb mf VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xt2p m g  mf VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* output driver
Xqn Q m VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xqp Q m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends kerf__dlxtg_1
