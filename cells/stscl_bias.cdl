* stscl_bias    STSCL replica bias
* ---------------------------------------------------------------------------
*  stscl_bias.cdl    VN and VP servo loops around gate replicas
* ---------------------------------------------------------------------------

.SUBCKT stscl_bias IBIAS VREF VN VP VDD VSS

* VN replica, its top at the IBIAS pin
XMNP  IBIAS  VDD  NN1  VSS  sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.6
XMNS  NN1    VDD  NN2  VSS  sky130_fd_pr__nfet_01v8_lvt  W=24 L=0.6
XMNT  NN2    VN   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  W=24 L=0.6

* VP replica, a load over the same stack
XMPL  NX     VP   VDD  NX   sky130_fd_pr__pfet_01v8      W=5 L=0.15
XMPP  NX     VDD  NP1  VSS  sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.6
XMPS  NP1    VDD  NP2  VSS  sky130_fd_pr__nfet_01v8_lvt  W=24 L=0.6
XMPT  NP2    VN   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  W=24 L=0.6

* VN amplifier, output high while IBIAS sits above VREF
XANA  NDN    IBIAS  VDD  VDD  sky130_fd_pr__pfet_01v8      W=1 L=0.15
XANB  VN     VREF   VDD  VDD  sky130_fd_pr__pfet_01v8      W=1 L=0.15
XANC  NDN    NDN    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  W=1 L=1
XAND  VN     NDN    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  W=1 L=1

* VP amplifier, output high while the replica output sits above VREF
XAPA  NDP    NX     VDD  VDD  sky130_fd_pr__pfet_01v8      W=1 L=0.15
XAPB  VP     VREF   VDD  VDD  sky130_fd_pr__pfet_01v8      W=1 L=0.15
XAPC  NDP    NDP    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  W=1 L=1
XAPD  VP     NDP    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  W=1 L=1

* loop capacitors, top plate first
XCC   VN     IBIAS  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XCT   IBIAS  VDD    sky130_fd_pr__cap_mim_m3_1  W=5 L=5
XCP   VP     VDD    sky130_fd_pr__cap_mim_m3_1  W=10 L=10

.ENDS stscl_bias
