* ota_hold: drift of the nulled fe_ota over one wake-up with its output held at a trip point
*
* As ota_null, the auxiliary loop nulls the offset while rst_null is high and the
* release gates open at 4 us. At 10 us a differential step of 2.03 mV behind
* C1 moves the outputs by 65 mV, the threshold, and holds them there. The off
* release gates then leak toward the held output and the junctions droop, and
* the summing-node difference follows the auxiliary gates divided by
* gm_main / gm_aux. The drift is read from 20 us to 100 ms.

* ---------------------------------------------------------------- supplies ---
Vdd     vdd   0     {vdd}
Vss     vss   0     0
Vcm     vcm   0     0.74
Ibias   vdd   ibias 250n
Ven     en    0     {vdd}
Vrst    rst_null 0     pwl(0 {vdd} 4u {vdd} 4.02u 0)
Vstp    stp   vcm   pwl(0 0 10u 0 10.1u 1.015m)
Vstn    stn   vcm   pwl(0 0 10u 0 10.1u -1.015m)

Xdut vdd vss inp inn outp outn vcm ibias en rst_null auxp auxn fe_ota

* ------------------------------------------------------- loads of the block ---
* unit 53.05 fF: Cf and C2 one unit, C1 32 units, 94.9 fF of wiring at the
* summing node, and on each output the two fe_comparator cells as drawn
Cfp     outp  inp   53.05f
Cfn     outn  inn   53.05f
C1p     inp   stp   1.6976p
C1n     inn   stn   1.6976p
C2p     inp   vcm   53.05f
C2n     inn   vcm   53.05f
Cwp     inp   0     94.9f
Cwn     inn   0     94.9f
Chop    outp  0     205.1f
Chon    outn  0     205.1f

* start-up switches of the summing nodes, closed while rst_null is high
Ssp     inp   vcm   rst_null 0   startup
Ssn     inn   vcm   rst_null 0   startup
.model startup sw vt=0.6 vh=0.05 ron=1k roff=1e16

* the default gmin of 1e-12 S across every junction would leak the floating
* auxiliary gates faster than their junctions do
.option gmin=1e-15

.control
tran 1u 100m 0 200u
let vd = v(inp) - v(inn)
let vo = v(outp) - v(outn)
meas tran early find vd at=20u
meas tran late find vd at=100m
meas tran held find vo at=20u
let drift_uv = (late - early) * 1e6
let held_mv = held * 1000
print drift_uv held_mv
.endc
.end
