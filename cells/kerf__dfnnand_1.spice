* --------------------------------------------------------------------------
* kerf__dfnnand_1.spice  gate-level master-slave flop, CLK_N falling
* --------------------------------------------------------------------------
.subckt kerf__dfnnand_1 CLK_N D VGND VNB VPB VPWR Q

* clock and data complements; the master's clock cm is ck inverted again
Xck CLK_N       VGND VNB VPB VPWR ck  kerf__inv_1
Xcm ck          VGND VNB VPB VPWR cm  kerf__inv_1
Xdb D           VGND VNB VPB VPWR db  kerf__inv_1

* master gated latch, transparent while cm is high. cm rises one inverter after
* ck has fallen, so on a slow rising CLK_N the master opens only once the
* slave has closed; the overlap falls on the active edge, inside hold
Xms D   cm    VGND VNB VPB VPWR ms  kerf__nand2_1
Xmr db  cm    VGND VNB VPB VPWR mr  kerf__nand2_1
Xmq ms  mqb   VGND VNB VPB VPWR mq  kerf__nand2_1
Xmb mr  mq    VGND VNB VPB VPWR mqb kerf__nand2_1

* slave gated latch, transparent while CLK_N is low
Xss mq  ck    VGND VNB VPB VPWR ss  kerf__nand2_1
Xsr mqb ck    VGND VNB VPB VPWR sr  kerf__nand2_1
Xsq ss  qb    VGND VNB VPB VPWR Q   kerf__nand2_1
Xsb sr  Q     VGND VNB VPB VPWR qb  kerf__nand2_1
.ends kerf__dfnnand_1
