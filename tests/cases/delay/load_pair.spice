* ---------------------------------------------------------------------------
*  load_pair.spice    n2 and n2_n as capacitors and resistors only
* ---------------------------------------------------------------------------

.subckt stscl_dly4 IBIAS VREF A A_N Y Y_N VDD VSS
C1 n2 VSS {c_true}
C2 n2_n VDD {c_complement}
CC n2 n2_n {c_coupling}
R1 n2 VSS 1g
R2 n2_n VDD 1g
RB IBIAS VSS 1meg
.ends stscl_dly4
