* stscl_dly4 settled swing of every chain net
* ---------------------------------------------------------------------------
*  chain.sp    chain levels with the input held high, then low
* ---------------------------------------------------------------------------

.param vsw   = 0.20
.param ibias = 1n
.param state = 1

* supply, reference and IBIAS
vdd    vdd    0      {vdd}
vref   vref   0      {vdd - vsw}
iib    vdd    ibias  {ibias}

* first buffer's input, high while state is 1
vina   in_a   0      {vdd - vsw * (1 - state)}
vinan  in_an  0      {vdd - vsw * state}

xdut   ibias  vref  in_a  in_an  out_y  out_y_n  vdd  0  stscl_dly4

.control
foreach level 1 0
    alterparam state = $level
    reset
    op
    let vsw_set = v(vdd) - v(vref)
    let n1   = v(xdut.n1)
    let n1_n = v(xdut.n1_n)
    let n2   = v(xdut.n2)
    let n2_n = v(xdut.n2_n)
    let n3   = v(xdut.n3)
    let n3_n = v(xdut.n3_n)
    let y    = v(out_y)
    let y_n  = v(out_y_n)
    print vsw_set n1 n1_n n2 n2_n n3 n3_n y y_n > chain_{$level}.txt
end
.endc

.end
