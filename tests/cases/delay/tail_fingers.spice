* ---------------------------------------------------------------------------
*  tail_fingers.spice    six tail fingers of xb2 among neighbouring devices
* ---------------------------------------------------------------------------

.subckt stscl_dly4 IBIAS VREF A A_N Y Y_N VDD VSS
X0 xb2_nt vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6
X1 VSS vn xb2_nt VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6
X2 xb2_ns VDD xb2_nt VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6
X3 xb2_nt vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6
X4 xb3_nt vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6
X5 VSS vn xb2_nt VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6
X6 n2 n1_n xb2_ns VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6
X7 xb2_nt vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6
X8 VSS vn xb1_nt VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6
X9 VSS vn xb2_nt VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6
X10 VDD vp n2 n2 sky130_fd_pr__pfet_01v8 w=5 l=0.15
Cw150 vn xb2_nt 8.1813e-16
Cw75 VSS xb2_nt 8.6162e-16
.ends stscl_dly4
