* stscl_latch    STSCL D latch, transparent while CLK is high
* ---------------------------------------------------------------------------
*  stscl_latch.cdl    clock pair steering the tail into a track or a hold pair
* ---------------------------------------------------------------------------

.SUBCKT stscl_latch D D_N CLK CLK_N Q Q_N VN VP VDD VSS

* tracking pair
XMDA  Q_N  D    NS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.6
XMDB  Q    D_N  NS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.6

* hold pair, cross-coupled
XMHA  Q_N  Q    NH   VSS  sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.6
XMHB  Q    Q_N  NH   VSS  sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.6

* clock pair; the hold side is twice as wide, so that at the crossing of a
* slow clock two thirds of the tail stay in the hold pair
XMCA  NS   CLK    NT   VSS  sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.6
XMCB  NH   CLK_N  NT   VSS  sky130_fd_pr__nfet_01v8_lvt  W=8 L=0.6

* tail
XMTL  NT   VN   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  W=24 L=0.6

* loads, each with its bulk on its drain
XMLA  Q    VP   VDD  Q    sky130_fd_pr__pfet_01v8      W=5 L=0.15
XMLB  Q_N  VP   VDD  Q_N  sky130_fd_pr__pfet_01v8      W=5 L=0.15

.ENDS stscl_latch
