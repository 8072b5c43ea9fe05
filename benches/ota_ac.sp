* ota_ac: open-loop gain of fe_ota with the cells of the block as its loads
*
* The outputs feed the inputs through 1 GH, which holds the DC point, and the
* AC drive reaches the inputs through 1 GF. The auxiliary gates are held at vcm.
* Each output drives Cf of fe_caps into the summing-node network and the INC
* and DEC fe_comparator cells, whose plates sit on the OTA outputs once their
* reset phases have fallen. fe_bias feeds the OTA and both comparators from the
* one ibias. The loop gain is read at the network node, and tau_ns is
* 1 / (2 pi f_u). A transient through the comparators' reset phases then gives
* the supply current of the four cells while the comparators wait.
*
* The copies of the OTA that start from en are in ota_start.sp.

* ---------------------------------------------------------------- supplies ---
Vdd     vdd    0      {vdd}
Vota    vdd    vdda   0
Vcmp    vdd    vddc   0
Vbia    vdd    vddb   0
Vss     vss    0      0
Vcm     vcm    0      0.74
Vrp     rp     0      0.79
Vrn     rn     0      0.69
Rrp     rp     vrefp  10k
Rrn     rn     vrefn  10k
Ven     en     0      {vdd}
Vrst    rst_null 0      0
Vrc     rst_cmp   0   dc 0 pwl(0 {vdd} 4.05u {vdd} 4.052u 0)
Vrpl    rst_plate 0   dc 0 pwl(0 {vdd} 4.10u {vdd} 4.102u 0)
Vauxp   auxp   vcm    0
Vauxn   auxn   vcm    0

* ------------------------------------------------------------------- bias ---
Ibias   vdd    ib     250n
Xbias   vddb vss ib en ibota ibinc ibdec fe_bias

Xdut vdda vss inp inn outp outn vcm ibota en rst_null auxp auxn fe_ota

* ---------------------------------------------------------- loop breakers ---
Lfbp    outp   inp    1e9
Lfbn    outn   inn    1e9
Cinp    drvp   inp    1e9
Cinn    drvn   inn    1e9
Vdrvp   drvp   0      dc 0 ac 0.5
Vdrvn   drvn   0      dc 0 ac -0.5

* ------------------------------------------------------- loads of the block ---
* Cf from the output (top plate) to the summing node (bottom plate), C1 and C2a
* with their top plates on the summing node, C2b in reset at vcm. The switch
* network is not drawn yet, so its 94.9 fF and the summing-node wiring stay
* lumped.
Xcaps   sump vcm sumn vcm vcm vcm vcm vcm outp sump outn sumn sump vcm sumn vcm vss fe_caps
Cwp     sump   0      94.9f
Cwn     sumn   0      94.9f
Rsp     sump   vcm    1e12
Rsn     sumn   vcm    1e12

Xinc    vddc vss outp outn vrefp vrefn ibinc en rst_cmp rst_plate inc fe_comparator
Xdec    vddc vss outn outp vrefp vrefn ibdec en rst_cmp rst_plate dec fe_comparator

* the operating point at ss_cold needs a start near the common mode
.nodeset v(outp)=0.74 v(outn)=0.74 v(inp)=0.74 v(inn)=0.74 v(sump)=0.74 v(sumn)=0.74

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
let tau_ns  = 1e9 / (2 * pi * ugf_hz)
print ugf_mhz pm_deg tau_ns
tran 20n 10u 0 50n
meas tran ota_a avg i(vota) from=8u to=10u
meas tran cmp_a avg i(vcmp) from=8u to=10u
meas tran bias_a avg i(vbia) from=8u to=10u
meas tran refp_a avg i(vrp) from=8u to=10u
let ota_ua   = ota_a * 1e6
let comp_ua  = cmp_a * 1e6
let bias_ua  = bias_a * 1e6 + 0.25
let cells_ua = ota_ua + comp_ua + bias_ua
let ref_ua   = -refp_a * 1e6
print ota_ua comp_ua bias_ua cells_ua ref_ua
.endc
.end
