* stscl_dly4    replica bias and four buffers
* ---------------------------------------------------------------------------
*  stscl_dly4.cdl    first tiled array of STSCL slices
* ---------------------------------------------------------------------------

.SUBCKT stscl_dly4 IBIAS VREF A A_N Y Y_N VDD VSS

XBIAS  IBIAS VREF VN VP VDD VSS  stscl_bias
XB1    A   A_N  N1  N1_N  VN VP VDD VSS  stscl_buf
XB2    N1  N1_N N2  N2_N  VN VP VDD VSS  stscl_buf
XB3    N2  N2_N N3  N3_N  VN VP VDD VSS  stscl_buf
XB4    N3  N3_N Y   Y_N   VN VP VDD VSS  stscl_buf

.ENDS stscl_dly4
