* comp_offset: trip points of the INC and DEC comparators with their coupling networks
*
* Both comparators sit on the same OTA outputs, the DEC one with the outputs
* swapped, and both take their bias from fe_bias. After the reset phases the
* differential output ramps through each threshold and back at 2 mV/us, and
* each trip point is the mean of its crossings in both directions, which
* cancels most of the comparator delay.

* ---------------------------------------------------------------- supplies ---
Vdd     vdd    0      {vdd}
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
Vbota   ibota  0      0.5

* ------------------------------------------------------------ OTA outputs ---
Vd      vd     0      pwl(0 0 5u 0 5.5u 0.055 10.5u 0.075 15.5u 0.055 16u -0.055
+                         21u -0.075 26u -0.055 26.5u 0)
Eop     op     cm     vd     0     0.5
Eon     on     cm     vd     0     -0.5

Xinc vdd vss op on vrefp vrefn ibinc en rst_cmp rst_plate inc fe_comparator
Xdec vdd vss on op vrefp vrefn ibdec en rst_cmp rst_plate dec fe_comparator

.control
tran 20n 26.5u 0 100n
meas tran inc_up find v(vd) when v(inc)=v(mid) rise=1
meas tran inc_dn find v(vd) when v(inc)=v(mid) fall=1
meas tran dec_dn find v(vd) when v(dec)=v(mid) rise=1
meas tran dec_up find v(vd) when v(dec)=v(mid) fall=1
meas tran tap_hi find v(xinc.thi) at=20u
meas tran tap_lo find v(xinc.tlo) at=20u
let inc_trip_mv = (inc_up + inc_dn) / 2 * 1e3
let dec_trip_mv = (dec_up + dec_dn) / 2 * 1e3
let taps_mv = (tap_hi - tap_lo) * 1e3
let inc_offset_lsb = (inc_trip_mv / 1e3 - 0.065) / 0.1
let dec_offset_lsb = (dec_trip_mv / 1e3 + 0.065) / 0.1
print inc_offset_lsb dec_offset_lsb inc_trip_mv dec_trip_mv taps_mv
.endc
.end
