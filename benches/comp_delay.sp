* comp_delay: delay of the INC comparator for 10 mV of overdrive, and its current
*
* After rst the differential OTA output steps from 0 to 75 mV, 10 mV past the
* 65 mV threshold, and the delay runs to the output crossing mid-supply. The
* current is that of the comparator's supply and its 250 nA bias, before the step.

* ---------------------------------------------------------------- supplies ---
Vdd     vdd   0     {vdd}
Vcmp    vdd   vddc  0
Vss     vss   0     0
Vhalf   half  0     {vdd}
Rhalf1  half  mid   1meg
Rhalf2  mid   0     1meg
Vcm     cm    0     0.74
Vrp     rp    0     0.79
Vrn     rn    0     0.69
Rrp     rp    vrefp 10k
Rrn     rn    vrefn 10k
Ibias   vddc  ib    250n
Ven     en    0     {vdd}
Vrst    rst   0     pwl(0 {vdd} 4u {vdd} 4.02u 0)

* ------------------------------------------------------------ OTA outputs ---
Vd      vd    0     pwl(0 0 10u 0 10.001u 0.075)
Eop     op    cm    vd    0     0.5
Eon     on    cm    vd    0     -0.5

Xinc vddc vss op on vrefp vrefn ib en rst out fe_comparator

.control
tran 1n 12u
meas tran idd find i(vcmp) at=9u
meas tran t_out when v(out)=v(mid) rise=1
let delay_ns = (t_out - 10u) * 1e9
let idd_ua = idd * 1e6
print delay_ns idd_ua
.endc
.end
