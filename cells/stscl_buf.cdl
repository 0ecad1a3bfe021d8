* stscl_buf    STSCL buffer and delay cell
* ---------------------------------------------------------------------------
*  stscl_buf.cdl    pair, always-on stack device, tail and bulk-drain loads
* ---------------------------------------------------------------------------

.SUBCKT stscl_buf A A_N Y Y_N VN VP VDD VSS

* input pair
XMPA  Y_N  A    NS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.6
XMPB  Y    A_N  NS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.6

* always-on stack device, as in the replicas of stscl_bias
XMST  NS   VDD  NT   VSS  sky130_fd_pr__nfet_01v8_lvt  W=24 L=0.6

* tail
XMTL  NT   VN   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  W=24 L=0.6

* loads, each with its bulk on its drain
XMLA  Y    VP   VDD  Y    sky130_fd_pr__pfet_01v8      W=5 L=0.15
XMLB  Y_N  VP   VDD  Y_N  sky130_fd_pr__pfet_01v8      W=5 L=0.15

.ENDS stscl_buf
