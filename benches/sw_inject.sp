* sw_inject: charge that the switches leave at the summing nodes per event
*
* fe_switches moves C2a and C2b of fe_caps between reset and integration,
* with C1 and Cf of fe_caps in place and an ideal amplifier standing in for
* fe_ota, so that each output step is the packet and the switches' charge
* alone. The mean of four steps is the charge that each event leaves
* whatever its direction, given in percent of the mean step and as the
* summing-node voltage that would leave it on C2 at the 100 mV reference.

* ---------------------------------------------------------------- supplies ---
Vdd     vdd    0      {vdd}
Vss     vss    0      0
Vcm0    cm0    0      0.74
Vrp0    rp0    0      0.79
Vrn0    rn0    0      0.69
Rcm     cm0    vcm    10k
Rrp     rp0    vrefp  10k
Rrn     rn0    vrefn  10k
Vin     vin    0      0.74

* ---------------------------------------------------------------- phases ---
* Five events 1 us apart: C2a up, C2b down, C2a down, C2b up and C2a up. Each
* of the last four moves one capacitor in and the other out, and over those
* four each capacitor goes in and out once in each direction. At each event
* the leaving ph2 and the entering ph1 fall, and 10 ns later the entering ph2
* and the leaving ph1 rise. rst_cf clears Cf during the start-up reset.
Vph1a   ph1a    0  pwl(0 {vdd} 3.000u {vdd} 3.001u 0 4.010u 0 4.011u {vdd} 5.000u {vdd} 5.001u 0
+                      6.010u 0 6.011u {vdd} 7.000u {vdd} 7.001u 0)
Vph1b   ph1b    0  pwl(0 {vdd} 4.000u {vdd} 4.001u 0 5.010u 0 5.011u {vdd} 6.000u {vdd} 6.001u 0
+                      7.010u 0 7.011u {vdd})
Va_up   ph2a_up 0  pwl(0 0 3.010u 0 3.011u {vdd} 4.000u {vdd} 4.001u 0 7.010u 0 7.011u {vdd})
Va_dn   ph2a_dn 0  pwl(0 0 5.010u 0 5.011u {vdd} 6.000u {vdd} 6.001u 0)
Vb_up   ph2b_up 0  pwl(0 0 6.010u 0 6.011u {vdd} 7.000u {vdd} 7.001u 0)
Vb_dn   ph2b_dn 0  pwl(0 0 4.010u 0 4.011u {vdd} 5.000u {vdd} 5.001u 0)
Vrsum   rst_sum 0  pwl(0 {vdd} 2.000u {vdd} 2.001u 0)
Vrcf    rst_cf  0  pwl(0 0 0.500u 0 0.501u {vdd} 2.050u {vdd} 2.051u 0)

* ------------------------------------------------------------------ cells ---
Xsw   vdd vss vcm vrefp vrefn sump sumn outp outn
+     c2ap_top c2ap_bot c2an_top c2an_bot c2bp_top c2bp_bot c2bn_top c2bn_bot
+     ph1a ph2a_up ph2a_dn ph1b ph2b_up ph2b_dn rst_sum rst_cf fe_switches
Xcaps c2ap_top c2ap_bot c2an_top c2an_bot c2bp_top c2bp_bot c2bn_top c2bn_bot
+     outp sump outn sumn sump vin sumn vin vss fe_caps

* ------------------------------------------------------ amplifier stand-in ---
* gain 1e4 about vcm, outp falling as sump rises
Eoutp   outp   cm0    sumn sump 5e3
Eoutn   outn   cm0    sump sumn 5e3

.option gmin=1e-15
.ic v(sump)=0.74 v(sumn)=0.74

.control
tran 1n 8u 0 2n
let vo = v(outp) - v(outn)
meas tran v1 find vo at=3.9u
meas tran v2 find vo at=4.9u
meas tran v3 find vo at=5.9u
meas tran v4 find vo at=6.9u
meas tran v5 find vo at=7.9u
let s2 = v2 - v1
let s3 = v3 - v2
let s4 = v4 - v3
let s5 = v5 - v4
let reference_mv = 100
let step        = (s4 + s5 - s2 - s3) / 4
let step_mv     = 1000 * step
let charge_pct  = 100 * (s2 + s3 + s4 + s5) / 4 / step
let charge_mv   = reference_mv * (s2 + s3 + s4 + s5) / 4 / step
let charge_a_mv = reference_mv * (s3 + s5) / 2 / step
let charge_b_mv = reference_mv * (s2 + s4) / 2 / step
print step_mv charge_mv charge_pct charge_a_mv charge_b_mv
.endc
.end
