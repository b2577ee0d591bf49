* --------------------------------------------------------------------------
* kerf__dfnnand_1.spice  gate-level master-slave flop, CLK_N falling
* --------------------------------------------------------------------------
.subckt kerf__dfnnand_1 CLK_N D VGND VNB VPB VPWR Q

* data complement
Xdb D           VGND VNB VPB VPWR db  kerf__inv_1

* two-phase clock, mc for the master and sc for the slave. Each NAND waits for
* the other phase to fall, so the latches are never open together: on a falling
* CLK_N the master closes one NAND delay before the slave opens, and on a rising
* CLK_N the slave closes one NAND delay before the master opens
Xck CLK_N       VGND VNB VPB VPWR ck  kerf__inv_1
Xmcb CLK_N scb  VGND VNB VPB VPWR mcb kerf__nand2_1
Xmc mcb         VGND VNB VPB VPWR mc  kerf__inv_1
Xscb ck  mcb    VGND VNB VPB VPWR scb kerf__nand2_1
Xsc scb         VGND VNB VPB VPWR sc  kerf__inv_1

* master gated latch, transparent while mc is high
Xms D   mc    VGND VNB VPB VPWR ms  kerf__nand2_1
Xmr db  mc    VGND VNB VPB VPWR mr  kerf__nand2_1
Xmq ms  mqb   VGND VNB VPB VPWR mq  kerf__nand2_1
Xmb mr  mq    VGND VNB VPB VPWR mqb kerf__nand2_1

* slave gated latch, transparent while sc is high
Xss mq  sc    VGND VNB VPB VPWR ss  kerf__nand2_1
Xsr mqb sc    VGND VNB VPB VPWR sr  kerf__nand2_1
Xsq ss  qb    VGND VNB VPB VPWR Q   kerf__nand2_1
Xsb sr  Q     VGND VNB VPB VPWR qb  kerf__nand2_1
.ends kerf__dfnnand_1
