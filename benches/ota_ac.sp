* ota_ac: open-loop gain of fe_ota with the loads of the block, loop opened for AC
*
* The outputs feed the inputs through 1 GH, which holds the DC point, and the AC
* drive reaches the inputs through 1 GF. The auxiliary gates are held at vcm.
* Each output carries Cf into the summing-node network and the coupling
* capacitors of both comparators, so the loop gain is read at the network node.

* ---------------------------------------------------------------- supplies ---
Vdd     vdd   0     {vdd}
Vss     vss   0     0
Vcm     vcm   0     0.74
Ibias   vdd   ibias 250n
Ven     en    0     {vdd}
Vrst    rst   0     0
Vauxp   auxp  vcm   0
Vauxn   auxn  vcm   0

Xdut vdd vss inp inn outp outn vcm ibias en rst auxp auxn fe_ota

* ---------------------------------------------------------- loop breakers ---
Lfbp    outp  inp   1e9
Lfbn    outn  inn   1e9
Cinp    drvp  inp   1e9
Cinn    drvn  inn   1e9
Vdrvp   drvp  0     dc 0 ac 0.5
Vdrvn   drvn  0     dc 0 ac -0.5

* ------------------------------------------------------- loads of the block ---
* unit 53.05 fF: Cf and C2 one unit, C1 32 units, 94.9 fF of wiring at the
* summing node. Each output drives the Chp of two fe_comparator cells as drawn,
* 8 units into 40 fF of gate (pair, storage gates, wiring), with 66 fF on the
* output side (Chp bottom plate, plate switches and the cell's wiring).
Cfp     outp  sump  53.05f
Cfn     outn  sumn  53.05f
C1p     sump  0     1.6976p
C1n     sumn  0     1.6976p
C2p     sump  0     53.05f
C2n     sumn  0     53.05f
Cwp     sump  0     94.9f
Cwn     sumn  0     94.9f
Rsp     sump  vcm   1e12
Rsn     sumn  vcm   1e12
Chip    outp  cip   424.4f
Chin    outn  cin   424.4f
Cgip    cip   0     40f
Cgin    cin   0     40f
Cbip    outp  0     66f
Cbin    outn  0     66f
Chdp    outp  cdp   424.4f
Chdn    outn  cdn   424.4f
Cgdp    cdp   0     40f
Cgdn    cdn   0     40f
Cbdp    outp  0     66f
Cbdn    outn  0     66f
Rcip    cip   vcm   1e12
Rcin    cin   vcm   1e12
Rcdp    cdp   vcm   1e12
Rcdn    cdn   vcm   1e12

.control
op
let out_cm = (v(outp) + v(outn)) / 2
print out_cm
ac dec 40 1 1g
let a    = -(v(outp) - v(outn)) / (v(inp) - v(inn))
let t    = -(v(sump) - v(sumn)) / (v(inp) - v(inn))
let adb  = db(a)
let tmag = mag(t)
let tph  = 180 / pi * cph(t)
meas ac gain_db find adb at=1
meas ac ugf_hz when tmag=1 fall=1
meas ac phase_deg find tph at=ugf_hz
let ugf_mhz = ugf_hz / 1e6
let pm_deg  = 180 + phase_deg
print ugf_mhz pm_deg
.endc
.end
