* stscl_bias    STSCL replica bias
* ---------------------------------------------------------------------------
*  stscl_bias.cdl    VN and VP servo loops around gate replicas
* ---------------------------------------------------------------------------

.SUBCKT stscl_bias IBIAS VREF VN VP VDD VSS

* VN replica, its top at the IBIAS pin
XMNP  IBIAS  VDD    NN1    VSS  sky130_fd_pr__nfet_01v8_lvt  W=4    L=0.6
XMNS  NN1    VDD    NN2    VSS  sky130_fd_pr__nfet_01v8_lvt  W=24   L=0.6
XMNT  NN2    VN     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt  W=24   L=0.6

* VP replica, a load over the same stack
XMPL  NX     VP     VDD    NX   sky130_fd_pr__pfet_01v8      W=5    L=0.15
XMPP  NX     VDD    NP1    VSS  sky130_fd_pr__nfet_01v8_lvt  W=4    L=0.6
XMPS  NP1    VDD    NP2    VSS  sky130_fd_pr__nfet_01v8_lvt  W=24   L=0.6
XMPT  NP2    VN     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt  W=24   L=0.6

* amplifier current: a stack copy on VN into the PMOS reference PB
XMBS  PB     VDD    BC     VSS  sky130_fd_pr__nfet_01v8_lvt  W=8    L=0.6
XMBT  BC     VN     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt  W=8    L=0.6
XMBD  PB     PB     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  W=2    L=2

* VN amplifier: PMOS pair, output ON on the VREF side
XANT  TN     PB     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  W=2    L=2
XANI  DN     IBIAS  TN     VDD  sky130_fd_pr__pfet_01v8_lvt  W=8    L=4
XANR  ON     VREF   TN     VDD  sky130_fd_pr__pfet_01v8_lvt  W=8    L=4
XAND  DN     DN     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt  W=8    L=1
XANM  ON     DN     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt  W=8    L=1

* VN loop zero: CN in series with a PMOS whose resistance follows 1/IBIAS,
* CN in two cap_mim_m3_2 pieces stacked over two cap_mim_m3_1 pieces
XANZ  ZN     PB     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  W=0.6  L=2
XCN1  ON     ZN     sky130_fd_pr__cap_mim_m3_1  W=26.34   L=12.3
XCN2  ON     ZN     sky130_fd_pr__cap_mim_m3_1  W=26.34   L=12.3
XCN3  ZN     ON     sky130_fd_pr__cap_mim_m3_2  W=26.34   L=12.3
XCN4  ZN     ON     sky130_fd_pr__cap_mim_m3_2  W=26.34   L=12.3

* VN output: current gain of 14 into the VN diode, XANQ drawn as 14 fingers
* of XANP's size so that the two match
XANO  P2     ON     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt  W=8    L=1
XANP  P2     P2     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  W=0.5  L=1
XANQ  VN     P2     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  W=7    L=1
XANL  VN     VN     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt  W=72   L=0.6

* VP amplifier: PMOS pair, output OP on the NX side
XAPT  TP     PB     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  W=2    L=2
XAPI  OP     NX     TP     VDD  sky130_fd_pr__pfet_01v8_lvt  W=8    L=4
XAPR  DP     VREF   TP     VDD  sky130_fd_pr__pfet_01v8_lvt  W=8    L=4
XAPD  DP     DP     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt  W=8    L=1
XAPM  OP     DP     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt  W=8    L=1

* VP output stage, Miller capacitor CM (a cap_mim_m3_2 piece stacked over a
* cap_mim_m3_1 piece) and VP capacitor CP to VDD
XAPS  VP     PB     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  W=16   L=2
XAPO  VP     OP     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt  W=32   L=1
XCM1  VP     OP     sky130_fd_pr__cap_mim_m3_1  W=7.965   L=12.3
XCM2  OP     VP     sky130_fd_pr__cap_mim_m3_2  W=7.965   L=12.3
XCP   VP     VDD    sky130_fd_pr__cap_mim_m3_1  W=2.035   L=12.3

* IBIAS pin capacitor to VDD, a cap_mim_m3_2 piece stacked over a
* cap_mim_m3_1 piece
XCT1  IBIAS  VDD    sky130_fd_pr__cap_mim_m3_1  W=16.26   L=12.3
XCT2  VDD    IBIAS  sky130_fd_pr__cap_mim_m3_2  W=16.26   L=12.3

* start-up: pin pre-charge from VREF, and the pin's excess current, mirrored
* four times, into the amplifiers' reference PB
XSUP  IBIAS  IBIAS  VREF   VDD  sky130_fd_pr__pfet_01v8      W=2    L=0.15
XSUN  KM     VREF   IBIAS  VDD  sky130_fd_pr__pfet_01v8      W=4    L=0.15
XSUM  KD     VREF   KM     VDD  sky130_fd_pr__pfet_01v8      W=4    L=0.15
XSUD  KD     KD     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt  W=1    L=1
XSUK  PB     KD     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt  W=4    L=1

.ENDS stscl_bias
