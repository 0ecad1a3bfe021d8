* stscl_dly4 buffer tail current against IBIAS
* ---------------------------------------------------------------------------
*  iss.sp    tail current from supply currents, array less lone bias
* ---------------------------------------------------------------------------

.param vsw   = 0.20
.param ibias = 1n

* supplies, one for each device under test
varray  vdd_array  0  {vdd}
vlone   vdd_lone   0  {vdd}
vsrc    vdd_src    0  {vdd}
vref    vref       0  {vdd - vsw}

* IBIAS into each bias slice, the array's through an ammeter
iarray  vdd_src    ib_meas  {ibias}
vmeas   ib_meas    ib_array 0
ilone   vdd_src    ib_lone  {ibias}

* first buffer's input held high
vina    in_a   0  {vdd}
vinan   in_an  0  {vdd - vsw}

xarray  ib_array  vref  in_a  in_an  out_y  out_y_n  vdd_array  0  stscl_dly4
xlone   ib_lone   vref  vn_lone  vp_lone  vdd_lone  0  stscl_bias

.control
op
let i_array = -i(varray)
let i_lone  = -i(vlone)
let i_ref   = i(vmeas)
print i_array i_lone i_ref > iss_currents.txt
.endc

.end
