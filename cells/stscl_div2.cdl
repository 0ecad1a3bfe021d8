* stscl_div2    STSCL divide-by-two, Q toggles on each rising edge of CLK
* ---------------------------------------------------------------------------
*  stscl_div2.cdl    master and slave latches of drive 2, output fed back crossed
* ---------------------------------------------------------------------------

* Drive 2: tail, clock pair and loads are twice those of stscl_latch, so the
* current doubles at the same VN, VP and swing; the pairs keep their size.
.SUBCKT stscl_div2_latch D D_N CLK CLK_N Q Q_N VN VP VDD VSS

* tracking pair
XMDA  Q_N  D    NS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.6
XMDB  Q    D_N  NS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.6

* hold pair, cross-coupled
XMHA  Q_N  Q    NH   VSS  sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.6
XMHB  Q    Q_N  NH   VSS  sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.6

* clock pair
XMCA  NS   CLK    NT   VSS  sky130_fd_pr__nfet_01v8_lvt  W=48 L=0.6
XMCB  NH   CLK_N  NT   VSS  sky130_fd_pr__nfet_01v8_lvt  W=48 L=0.6

* tail
XMTL  NT   VN   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  W=48 L=0.6

* loads, each with its bulk on its drain
XMLA  Q    VP   VDD  Q    sky130_fd_pr__pfet_01v8      W=10 L=0.15
XMLB  Q_N  VP   VDD  Q_N  sky130_fd_pr__pfet_01v8      W=10 L=0.15

.ENDS stscl_div2_latch

.SUBCKT stscl_div2 CLK CLK_N Q Q_N VN VP VDD VSS

* master, transparent while CLK is low, fed the slave's output crossed
XMASTER  Q_N  Q    CLK_N  CLK    M  M_N  VN VP VDD VSS  stscl_div2_latch

* slave, transparent while CLK is high
XSLAVE   M    M_N  CLK    CLK_N  Q  Q_N  VN VP VDD VSS  stscl_div2_latch

.ENDS stscl_div2
