* digital: start-up sequence, phase events and Gray count through d_cosim
*
* en rises at 1 us. INC is pulsed during the reset and must leave no event.
* After the release INC is held for three repeat waits, DEC is pulsed for
* 100 ns, INC and DEC are held together for 2 us and INC is held for two
* waits, so the phase generator issues 5 up and 1 down events and the count
* ends 4 above mid-code.

* ---------------------------------------------------------------- supplies ---
Vdd     vdd    0      {vdd}
Vss     vss    0      0

* ----------------------------------------------------------------- inputs ---
Ven     en     0      pwl(0 0 1u 0 1.002u {vdd})
Vinc    inc    0      pwl(0 0 2u 0 2.002u {vdd} 3u {vdd} 3.002u 0
+                         6u 0 6.002u {vdd} 8.25u {vdd} 8.252u 0
+                         12u 0 12.002u {vdd} 14u {vdd} 14.002u 0
+                         16u 0 16.002u {vdd} 17.5u {vdd} 17.502u 0)
Vdec    dec    0      pwl(0 0 10u 0 10.002u {vdd} 10.1u {vdd} 10.102u 0
+                         12u 0 12.002u {vdd} 14u {vdd} 14.002u 0)

* ------------------------------------------------------------------- bias ---
* signoff runs only decks that hold a cell of the library, so fe_bias is placed
* on the same en with its outputs on fixed levels. No figure reads it.
Ibias   vdd    ib     250n
Xbias   vdd vss ib en ibota ibinc ibdec fe_bias
Vbota   ibota  0      0.5
Vbinc   ibinc  0      0.5
Vbdec   ibdec  0      0.5

* ----------------------------------------------------------------- models ---
* d_cosim runs one Icarus model in each ngspice process, so the sequencer, the
* phase generator and the counter run together in frontend_logic.vvp
Ain     [en inc dec] [en_d inc_d dec_d] levels_in
Alogic  [en_d inc_d dec_d]
+       [rst_null_d rst_cmp_d rst_plate_d rst_sum_d rst_cf_d
+        ph1a_d ph2a_up_d ph2a_dn_d ph1b_d ph2b_up_d ph2b_dn_d
+        gray7_d gray6_d gray5_d gray4_d gray3_d gray2_d gray1_d gray0_d] logic
Aout    [rst_null_d rst_cmp_d rst_plate_d rst_sum_d rst_cf_d
+        ph1a_d ph2a_up_d ph2a_dn_d ph1b_d ph2b_up_d ph2b_dn_d
+        gray7_d gray6_d gray5_d gray4_d gray3_d gray2_d gray1_d gray0_d]
+       [rst_null rst_cmp rst_plate rst_sum rst_cf
+        ph1a ph2a_up ph2a_dn ph1b ph2b_up ph2b_dn
+        gray7 gray6 gray5 gray4 gray3 gray2 gray1 gray0] levels_out

.model levels_in  adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}
.model levels_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model logic      d_cosim simulation="ivlng" sim_args=["$ROOT/build/digital/frontend_logic.vvp"]

.control
* A largest step of 0.5 ns aborted at the fall of INC with a timestep too
* small in fe_bias, so the step is held at 2 ns.
tran 0.1n 20u 0 2n
let half = v(vdd)[0] / 2
let last = length(time) - 1

* events, rising edges of the ph2 pairs
let up = (v(ph2a_up) + v(ph2b_up)) gt half
let down = (v(ph2a_dn) + v(ph2b_dn)) gt half
let up_step = up[1,last] - up[0,last - 1]
let down_step = down[1,last] - down[0,last - 1]
let up_events = mean(up_step gt 0.5) * last
let down_events = mean(down_step gt 0.5) * last

* timing of the start-up and of the burst
meas tran t_reset when v(rst_null)=half rise=1
meas tran t_cf when v(rst_cf)=half fall=1
meas tran t_first when v(ph2a_up)=half rise=1
meas tran t_leave when v(ph2a_up)=half fall=1
meas tran t_second when v(ph2b_up)=half rise=1
let cf_release_us = (t_cf - t_reset) * 1e6
let repeat_ns = (t_second - t_first) * 1e9
let gap_ns = (t_second - t_leave) * 1e9

* final count, Gray to binary
let b7 = v(gray7)[last] gt half
let b6 = b7 ne (v(gray6)[last] gt half)
let b5 = b6 ne (v(gray5)[last] gt half)
let b4 = b5 ne (v(gray4)[last] gt half)
let b3 = b4 ne (v(gray3)[last] gt half)
let b2 = b3 ne (v(gray2)[last] gt half)
let b1 = b2 ne (v(gray1)[last] gt half)
let b0 = b1 ne (v(gray0)[last] gt half)
let count = 128*b7 + 64*b6 + 32*b5 + 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0

print up_events down_events count cf_release_us repeat_ns gap_ns
.endc
.end
