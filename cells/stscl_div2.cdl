* stscl_div2    STSCL divide-by-two, Q toggles on each rising edge of CLK
* ---------------------------------------------------------------------------
*  stscl_div2.cdl    master and slave latches, the output fed back crossed
* ---------------------------------------------------------------------------

.SUBCKT stscl_div2 CLK CLK_N Q Q_N VN VP VDD VSS

* master, transparent while CLK is low, fed the slave's output crossed
XMASTER  Q_N  Q    CLK_N  CLK    M  M_N  VN VP VDD VSS  stscl_latch

* slave, transparent while CLK is high
XSLAVE   M    M_N  CLK    CLK_N  Q  Q_N  VN VP VDD VSS  stscl_latch

.ENDS stscl_div2
