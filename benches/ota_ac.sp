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
* Two more copies of the OTA and its comparators start from en on a settled
* supply, once with ideal references and once fed by fe_bias from the one
* 250 nA reference. en rises at 1 us with rst_null, rst_cmp and rst_plate,
* which the sequencer releases 4.00, 4.05 and 4.10 us later. Each summing node
* sits at vcm through 5 kOhm, and from 20 us the inputs differ by +50, -50 and
* +50 uV for 60 us each. Their gain is the output's swing against the input's,
* with the two positive levels averaged so that a steady drift cancels, and it
* is printed as gain_db too, so that the row holds every case. ota_start_ua is
* each copy's supply current 38 us after the rise of en, and ib_ota_pct,
* ib_inc_pct and ib_dec_pct the currents of the second fe_bias then, in
* percent from 250, 125 and 125 nA.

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

* -------------------------------------------- en rising, ideal references ---
* each case has its own reference sources, so that ref_ua stays the first one's
Vrpi    rpi    0      0.79
Vrni    rni    0      0.69
Rrpi    rpi    vrefpi 10k
Rrni    rni    vrefni 10k
Veni    eni    0      pwl(0 0 1u 0 1.002u {vdd})
Vrsti   rsti   0      pwl(0 0 1u 0 1.002u {vdd} 5.00u {vdd} 5.002u 0)
Vrci    rci    0      pwl(0 0 1u 0 1.002u {vdd} 5.05u {vdd} 5.052u 0)
Vrpli   rpli   0      pwl(0 0 1u 0 1.002u {vdd} 5.10u {vdd} 5.102u 0)
Votai   vdd    vddai  0
Iotai   vdd    ibi    250n
Iinci   vdd    ibinci pwl(0 0 1u 0 1.002u 125n)
Ideci   vdd    ibdeci pwl(0 0 1u 0 1.002u 125n)
Xduti   vddai vss inpi inni outpi outni vcm ibi eni rsti auxpi auxni fe_ota
Xinci   vdd vss outpi outni vrefpi vrefni ibinci eni rci rpli inci fe_comparator
Xdeci   vdd vss outni outpi vrefpi vrefni ibdeci eni rci rpli deci fe_comparator
Vinpi   dpi    0      pwl(0 0.74 20u 0.74 20.1u 0.740025 80u 0.740025 80.1u 0.739975
+                         140u 0.739975 140.1u 0.740025)
Vinni   dni    0      pwl(0 0.74 20u 0.74 20.1u 0.739975 80u 0.739975 80.1u 0.740025
+                         140u 0.740025 140.1u 0.739975)
Rinpi   dpi    inpi   5k
Rinni   dni    inni   5k

* -------------------------------------------- en rising, fed by fe_bias ---
Vrpb    rpb    0      0.79
Vrnb    rnb    0      0.69
Rrpb    rpb    vrefpb 10k
Rrnb    rnb    vrefnb 10k
Venb    enb    0      pwl(0 0 1u 0 1.002u {vdd})
Vrstb   rstb   0      pwl(0 0 1u 0 1.002u {vdd} 5.00u {vdd} 5.002u 0)
Vrcb    rcb    0      pwl(0 0 1u 0 1.002u {vdd} 5.05u {vdd} 5.052u 0)
Vrplb   rplb   0      pwl(0 0 1u 0 1.002u {vdd} 5.10u {vdd} 5.102u 0)
Votab   vdd    vddab  0
Ibiasb  vdd    ibb    250n
Xbiasb  vdd vss ibb enb botab bincb bdecb fe_bias
Vmota   botab  ibotab 0
Vminc   bincb  ibincb 0
Vmdec   bdecb  ibdecb 0
Xdutb   vddab vss inpb innb outpb outnb vcm ibotab enb rstb auxpb auxnb fe_ota
Xincb   vdd vss outpb outnb vrefpb vrefnb ibincb enb rcb rplb incb fe_comparator
Xdecb   vdd vss outnb outpb vrefpb vrefnb ibdecb enb rcb rplb decb fe_comparator
Vinpb   dpb    0      pwl(0 0.74 20u 0.74 20.1u 0.740025 80u 0.740025 80.1u 0.739975
+                         140u 0.739975 140.1u 0.740025)
Vinnb   dnb    0      pwl(0 0.74 20u 0.74 20.1u 0.739975 80u 0.739975 80.1u 0.740025
+                         140u 0.740025 140.1u 0.739975)
Rinpb   dpb    inpb   5k
Rinnb   dnb    innb   5k

* ngspice's KLU solver: with the default solver the run of the extracted
* cells at ss_cold takes more than the 30 minutes of a run (README section 9)
.options klu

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
tran 20n 201u 0 200n
let voi = v(outpi) - v(outni)
let vii = v(inpi) - v(inni)
let vob = v(outpb) - v(outnb)
let vib = v(inpb) - v(innb)
meas tran oi1 find voi at=80u
meas tran oi2 find voi at=140u
meas tran oi3 find voi at=200u
meas tran ii1 find vii at=80u
meas tran ii2 find vii at=140u
meas tran ii3 find vii at=200u
meas tran ob1 find vob at=80u
meas tran ob2 find vob at=140u
meas tran ob3 find vob at=200u
meas tran ib1 find vib at=80u
meas tran ib2 find vib at=140u
meas tran ib3 find vib at=200u
meas tran otai_a avg i(votai) from=38u to=40u
meas tran otab_a avg i(votab) from=38u to=40u
meas tran mota_a avg i(vmota) from=38u to=40u
meas tran minc_a avg i(vminc) from=38u to=40u
meas tran mdec_a avg i(vmdec) from=38u to=40u
let start_ideal_db = 20 * log10(abs(((oi1 + oi3) / 2 - oi2) / ((ii1 + ii3) / 2 - ii2)))
let start_bias_db  = 20 * log10(abs(((ob1 + ob3) / 2 - ob2) / ((ib1 + ib3) / 2 - ib2)))
let ota_start_ua   = otai_a * 1e6
let ota_start_b_ua = otab_a * 1e6
let ib_ota_pct     = (mota_a / 250n - 1) * 100
let ib_inc_pct     = (minc_a / 125n - 1) * 100
let ib_dec_pct     = (mdec_a / 125n - 1) * 100
print start_ideal_db start_bias_db ota_start_ua ota_start_b_ua ib_ota_pct ib_inc_pct ib_dec_pct
let gain_db = start_ideal_db
print gain_db
let gain_db = start_bias_db
print gain_db
.endc
.end
