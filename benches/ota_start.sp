* ota_start: gain of fe_ota started from en, after the null phase
*
* Two copies of fe_ota, each with its INC and DEC fe_comparator cells, start
* from en on a settled supply: one from ideal references (250 nA into ibias,
* 125 nA into each comparator) and one fed by its own fe_bias from one 250 nA
* reference. en rises at 1 us with rst_null, rst_cmp and rst_plate. The
* sequencer's rst_null falls 4 us later, and the comparators stay in their
* reset phases, with their plates at the divider taps, which is the case in
* which the null first stored the auxiliary gates off their level. Each output
* carries 0.2 pF for Cf and the summing-node network. Each summing node sits
* at 0.74 V through 10 kOhm until 6 us and is then held on 1 pF, and from
* 20 us a step behind 1 pF on each node makes the input difference about +50,
* -50 and +50 uV for 60 us each. The gain is the output's swing against the
* input's, with the two positive levels averaged so that a steady drift
* cancels, and both copies' gains are printed as gain_db. aux_ideal_v and
* aux_bias_v are the common mode that the auxiliary gates store, read 0.5 us
* after the release. ota_start_ua and ota_start_b_ua are each copy's supply
* current 38 us after the rise of en, and ib_ota_pct, ib_inc_pct and
* ib_dec_pct the currents of the fe_bias then, in percent from 250, 125 and
* 125 nA. The row runs it at both ends of the supply range at every corner.
* The pulses of Vtick put a time point every 10 ns from 0.5 to 7.5 us, which
* resolves the start, and the largest time step is 50 ns (README section 9).

* ---------------------------------------------------------------- supplies ---
Vdd     vdd    0      {vdd}
Vss     vss    0      0
Vcm     vcm    0      0.74
Vhold   vhold  0      0.74
Vctl    hold   0      pwl(0 1 6u 1 6.01u 0)
.model  holdsw sw(vt=0.5 vh=0.1 ron=10k roff=1e16)
Vtick   tick   0      pulse(0 1 0.5u 1n 1n 9n 20n 350)
Rtick   tick   0      1meg

* -------------------------------------------- en rising, ideal references ---
Vrpi    rpi    0      0.79
Vrni    rni    0      0.69
Rrpi    rpi    vrefpi 10k
Rrni    rni    vrefni 10k
Veni    eni    0      pwl(0 0 1u 0 1.002u {vdd})
Vrsti   rsti   0      pwl(0 0 1u 0 1.002u {vdd} 5.00u {vdd} 5.002u 0)
Vrci    rci    0      pwl(0 0 1u 0 1.002u {vdd})
Vrpli   rpli   0      pwl(0 0 1u 0 1.002u {vdd})
Votai   vdd    vddai  0
Iotai   vdd    ibi    250n
Iinci   vdd    ibinci pwl(0 0 1u 0 1.002u 125n)
Ideci   vdd    ibdeci pwl(0 0 1u 0 1.002u 125n)
Xduti   vddai vss inpi inni outpi outni vcm ibi eni rsti auxpi auxni fe_ota
Xinci   vdd vss outpi outni vrefpi vrefni ibinci eni rci rpli inci fe_comparator
Xdeci   vdd vss outni outpi vrefpi vrefni ibdeci eni rci rpli deci fe_comparator
Copi    outpi  0      0.2p
Coni    outni  0      0.2p
Shpi    vhold  inpi   hold   0      holdsw
Shni    vhold  inni   hold   0      holdsw
Chpi    inpi   0      1p
Chni    inni   0      1p
Vinpi   dpi    0      pwl(0 0 20u 0 20.1u 50u 80u 50u 80.1u -50u 140u -50u 140.1u 50u)
Vinni   dni    0      pwl(0 0 20u 0 20.1u -50u 80u -50u 80.1u 50u 140u 50u 140.1u -50u)
Ccpi    dpi    inpi   1p
Ccni    dni    inni   1p

* -------------------------------------------- en rising, fed by fe_bias ---
Vrpb    rpb    0      0.79
Vrnb    rnb    0      0.69
Rrpb    rpb    vrefpb 10k
Rrnb    rnb    vrefnb 10k
Venb    enb    0      pwl(0 0 1u 0 1.002u {vdd})
Vrstb   rstb   0      pwl(0 0 1u 0 1.002u {vdd} 5.00u {vdd} 5.002u 0)
Vrcb    rcb    0      pwl(0 0 1u 0 1.002u {vdd})
Vrplb   rplb   0      pwl(0 0 1u 0 1.002u {vdd})
Votab   vdd    vddab  0
Ibiasb  vdd    ibb    250n
Xbiasb  vdd vss ibb enb botab bincb bdecb fe_bias
Vmota   botab  ibotab 0
Vminc   bincb  ibincb 0
Vmdec   bdecb  ibdecb 0
Xdutb   vddab vss inpb innb outpb outnb vcm ibotab enb rstb auxpb auxnb fe_ota
Xincb   vdd vss outpb outnb vrefpb vrefnb ibincb enb rcb rplb incb fe_comparator
Xdecb   vdd vss outnb outpb vrefpb vrefnb ibdecb enb rcb rplb decb fe_comparator
Copb    outpb  0      0.2p
Conb    outnb  0      0.2p
Shpb    vhold  inpb   hold   0      holdsw
Shnb    vhold  innb   hold   0      holdsw
Chpb    inpb   0      1p
Chnb    innb   0      1p
Vinpb   dpb    0      pwl(0 0 20u 0 20.1u 50u 80u 50u 80.1u -50u 140u -50u 140.1u 50u)
Vinnb   dnb    0      pwl(0 0 20u 0 20.1u -50u 80u -50u 80.1u 50u 140u 50u 140.1u -50u)
Ccpb    dpb    inpb   1p
Ccnb    dnb    innb   1p

.control
tran 20n 201u 0 50n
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
meas tran ap_i find v(auxpi) at=5.5u
meas tran an_i find v(auxni) at=5.5u
meas tran ap_b find v(auxpb) at=5.5u
meas tran an_b find v(auxnb) at=5.5u
meas tran otai_a avg i(votai) from=38u to=40u
meas tran otab_a avg i(votab) from=38u to=40u
meas tran mota_a avg i(vmota) from=38u to=40u
meas tran minc_a avg i(vminc) from=38u to=40u
meas tran mdec_a avg i(vmdec) from=38u to=40u
let start_ideal_db = 20 * log10(abs(((oi1 + oi3) / 2 - oi2) / ((ii1 + ii3) / 2 - ii2)))
let start_bias_db  = 20 * log10(abs(((ob1 + ob3) / 2 - ob2) / ((ib1 + ib3) / 2 - ib2)))
let aux_ideal_v    = (ap_i + an_i) / 2
let aux_bias_v     = (ap_b + an_b) / 2
let ota_start_ua   = otai_a * 1e6
let ota_start_b_ua = otab_a * 1e6
let ib_ota_pct     = (mota_a / 250n - 1) * 100
let ib_inc_pct     = (minc_a / 125n - 1) * 100
let ib_dec_pct     = (mdec_a / 125n - 1) * 100
print start_ideal_db start_bias_db aux_ideal_v aux_bias_v
print ota_start_ua ota_start_b_ua ib_ota_pct ib_inc_pct ib_dec_pct
let gain_db = start_ideal_db
print gain_db
let gain_db = start_bias_db
print gain_db
.endc
.end
