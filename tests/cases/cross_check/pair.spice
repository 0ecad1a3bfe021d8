* ---------------------------------------------------------------------------
*  pair.spice    one load pair with its wiring and neighbours
* ---------------------------------------------------------------------------

.subckt stscl_dly4 IBIAS VREF A A_N Y Y_N VDD VSS
X1 n2 vp VDD n2 sky130_fd_pr__pfet_01v8 ad=1.425 pd=10.57 as=1.425 ps=10.57 w=5 l=0.15
X2 n2 n1_n ns VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6
X3 ns3 n2 n3_n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6
X4 n3 n2_n ns3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6
X5 n1 vp VDD n1 sky130_fd_pr__pfet_01v8 w=5 l=0.15
C1 n2 VSS 1e-15
C2 VDD n2 2f
C3 n2 n2_n 0.5f
C4 n1 n1_n 4f
C5 n2_n VSS 8e-15
.ends stscl_dly4
