* comp_delay: delay of the INC comparator for 10 mV of overdrive, and its current
*
* The reset phases are released in their order, so the plates meet an OTA
* output 65 mV short of the tap difference. At 10 us the output steps to 10 mV
* past it, and the delay runs to the comparator output crossing mid-supply. The
* current of one comparator is its own supply and its branch of fe_bias,
* averaged in reset, while waiting and once tripped, and idd_ua is the largest.

* ---------------------------------------------------------------- supplies ---
Vdd     vdd    0      {vdd}
Vcmp    vdd    vddc   0
Vss     vss    0      0
Vhalf   half   0      {vdd}
Rhalf1  half   mid    1meg
Rhalf2  mid    0      1meg
Vcm     cm     0      0.74
Vrp     rp     0      0.79
Vrn     rn     0      0.69
Rrp     rp     vrefp  10k
Rrn     rn     vrefn  10k
Ven     en     0      {vdd}
Vrc     rst_cmp   0   pwl(0 {vdd} 4.05u {vdd} 4.052u 0)
Vrpl    rst_plate 0   pwl(0 {vdd} 4.10u {vdd} 4.102u 0)

* ------------------------------------------------------------------- bias ---
Ibias   vdd    ib     250n
Xbias   vdd vss ib en ibota ibinc ibdec fe_bias
Vbinc   ibinc  ibc    0
Vbota   ibota  0      0.5
Vbdec   ibdec  0      0.5

* ------------------------------------------------------------ OTA outputs ---
* the step is taken from the tap difference, 26 of the divider's 40 units of
* the reference at the cell; a source on the inner tap nodes would close a
* loop through the off tap switches
Vshape  shape  0      pwl(0 -0.065 10u -0.065 10.001u 0.010)
Bd      vd     0      V = 0.65 * (v(vrefp) - v(vrefn)) + v(shape)
Eop     op     cm     vd     0     0.5
Eon     on     cm     vd     0     -0.5

Xinc vddc vss op on vrefp vrefn ibc en rst_cmp rst_plate out fe_comparator

.control
tran 2n 13u 0 20n
meas tran reset_v avg i(vcmp) from=2u to=3.9u
meas tran reset_b avg i(vbinc) from=2u to=3.9u
meas tran wait_v avg i(vcmp) from=8u to=9.9u
meas tran wait_b avg i(vbinc) from=8u to=9.9u
meas tran trip_v avg i(vcmp) from=12u to=13u
meas tran trip_b avg i(vbinc) from=12u to=13u
meas tran t_out when v(out)=v(mid) rise=1
let delay_ns = (t_out - 10u) * 1e9
let reset_ua = (reset_v + reset_b) * 1e6
let wait_ua = (wait_v + wait_b) * 1e6
let trip_ua = (trip_v + trip_b) * 1e6
let most = (reset_ua gt wait_ua) * reset_ua + (reset_ua le wait_ua) * wait_ua
let idd_ua = (most gt trip_ua) * most + (most le trip_ua) * trip_ua
print delay_ns idd_ua reset_ua wait_ua trip_ua
.endc
.end
