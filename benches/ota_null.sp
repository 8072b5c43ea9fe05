* ota_null: residue at the summing nodes of fe_ota 100 us after the release of rst_null
*
* While rst_null is high the summing nodes are held at vcm and the auxiliary loop
* nulls the offset. At 4 us rst_null falls, the release gates open with their
* injection, and the feedback capacitors hold the summing nodes, which then
* show the residue that the auxiliary gates leave.

* ---------------------------------------------------------------- supplies ---
Vdd     vdd   0     {vdd}
Vss     vss   0     0
Vcm     vcm   0     0.74
Ibias   vdd   ibias 250n
Ven     en    0     {vdd}
Vrst    rst_null 0     pwl(0 {vdd} 4u {vdd} 4.02u 0)

Xdut vdd vss inp inn outp outn vcm ibias en rst_null auxp auxn fe_ota

* ------------------------------------------------------- loads of the block ---
* unit 53.05 fF: Cf and C2 one unit, C1 32 units, 94.9 fF of wiring at the
* summing node. Each output carries two fe_comparator cells as drawn, 8 units
* of Chp in series with 40 fF of gate, and 66 fF of Chp bottom plate, plate
* switches and wiring, 205.1 fF in all.
Cfp     outp  inp   53.05f
Cfn     outn  inn   53.05f
C1p     inp   vcm   1.6976p
C1n     inn   vcm   1.6976p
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

.control
tran 20n 104u 0 200n
let vd = v(inp) - v(inn)
meas tran residue_v find vd at=104u
let residue_mv = residue_v * 1000
print residue_mv
.endc
.end
