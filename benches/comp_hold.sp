* comp_hold: drift of the INC comparator's trip point over 100 ms
*
* After the reset phases the OTA outputs are held 3 mV short of the trip point
* for 100 ms, where the storage gates see almost no signal. Held exactly at it,
* the extracted comparator chatters through the charge that its preamp kicks
* back onto its gates, and the run crawls. The comparator trips where
* the difference of its floating gates returns to the value stored in reset,
* so the trip point moves by the change of that difference over the coupling
* division. The division is read from a 6 mV step just after the release,
* taken while the comparator waits, so that its preamp does not swing and
* kick charge back onto the gates. droop_mv is the common-mode move of the
* gates over the hold. A second comparator waits 65 mV short of its trip
* point, where the preamp outputs sit at their clamp and the storage gates see
* the most signal, and its move is printed as wait_drift_mv.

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
* a 6 mV step while waiting for the division, then 3 mV short of the tap
* difference (26 of the divider's 40 units of the reference at the cell)
Vshape  shape  0      pwl(0 -0.065 7u -0.065 7.01u -0.059 10u -0.059 10.01u -0.003)
Bd      vd     0      V = 0.65 * (v(vrefp) - v(vrefn)) + v(shape)
Eop     op     cm     vd     0     0.5
Eon     on     cm     vd     0     -0.5

Xinc vdd vss op on vrefp vrefn ibinc en rst_cmp rst_plate out fe_comparator

Vwait   wait   0      pwl(0 -0.065 7u -0.065 7.01u -0.059 10u -0.059 10.01u -0.065)
Bw      vw     0      V = 0.65 * (v(vrefp) - v(vrefn)) + v(wait)
Ewp     wp     cm     vw     0     0.5
Ewn     wn     cm     vw     0     -0.5
Xwait vdd vss wp wn vrefp vrefn ibdec en rst_cmp rst_plate waiting fe_comparator

* ngspice's default gmin of 1e-12 S across every junction would leak more than
* the junctions themselves, so it is set to the floor the sizing uses. Gear
* integration keeps the floating gates from ringing over the long steps.
.option gmin=1e-15 method=gear

.control
tran 1u 100.02m 0 200u
let gates = v(xinc.gp) - v(xinc.gn)
let level = (v(xinc.gp) + v(xinc.gn)) / 2
let waiting = v(xwait.gp) - v(xwait.gn)
meas tran below find gates at=6.9u
meas tran above find gates at=9.9u
meas tran held_first find gates at=20u
meas tran held_last find gates at=100.02m
meas tran level_first find level at=20u
meas tran level_last find level at=100.02m
meas tran wait_below find waiting at=6.9u
meas tran wait_above find waiting at=9.9u
meas tran wait_first find waiting at=20u
meas tran wait_last find waiting at=100.02m
let division = (above - below) / 0.006
let drift_mv = -(held_last - held_first) / division * 1e3
let droop_mv = (level_last - level_first) * 1e3
let wait_division = (wait_above - wait_below) / 0.006
let wait_drift_mv = -(wait_last - wait_first) / wait_division * 1e3
* a step that does not reach the gates leaves no division to refer the drift to
if division gt 0.5
  print division drift_mv droop_mv wait_drift_mv
else
  echo comp_hold: the 6 mV step moved the gates by a division of $&division only
end
.endc
.end
