* comp_offset: trip points of the INC and DEC comparators with their coupling networks
*
* Both comparators sit on the same OTA outputs, the DEC one with the outputs
* swapped. After rst the differential output ramps up to +100 mV, down to
* -100 mV and back at 5 mV/us, and each trip point is the mean of the
* crossings in both directions, which cancels the comparator delay.

* ---------------------------------------------------------------- supplies ---
Vdd     vdd   0     {vdd}
Vss     vss   0     0
Vhalf   half  0     {vdd}
Rhalf1  half  mid   1meg
Rhalf2  mid   0     1meg
Vcm     cm    0     0.74
Vrp     rp    0     0.79
Vrn     rn    0     0.69
Rrp     rp    vrefp 10k
Rrn     rn    vrefn 10k
Ibinc   vdd   ibinc 250n
Ibdec   vdd   ibdec 250n
Ven     en    0     {vdd}
Vrst    rst   0     pwl(0 {vdd} 4u {vdd} 4.02u 0)

* ------------------------------------------------------------ OTA outputs ---
Vd      vd    0     pwl(0 0 5u 0 25u 0.1 65u -0.1 85u 0)
Eop     op    cm    vd    0     0.5
Eon     on    cm    vd    0     -0.5

Xinc vdd vss op on vrefp vrefn ibinc en rst inc fe_comparator
Xdec vdd vss on op vrefp vrefn ibdec en rst dec fe_comparator

.control
tran 10n 85u
meas tran inc_up find v(vd) when v(inc)=v(mid) rise=1
meas tran inc_dn find v(vd) when v(inc)=v(mid) fall=1
meas tran dec_dn find v(vd) when v(dec)=v(mid) rise=1
meas tran dec_up find v(vd) when v(dec)=v(mid) fall=1
let inc_offset_lsb = ((inc_up + inc_dn) / 2 - 0.065) / 0.1
let dec_offset_lsb = ((dec_up + dec_dn) / 2 + 0.065) / 0.1
print inc_offset_lsb dec_offset_lsb
.endc
.end
