# retrack-cells

## 1. Design

retrack-cells is a Python library (`import retrack as rc`) that draws matched SKY130 layout with klayout.db. Each primitive is written first as a netlist of devices, nets and ports. The SPICE subcircuit is written from that netlist with the kit's device names, and the layout is placed common-centroid and wired from the same netlist, so LVS holds the generators to the intended circuit. Every primitive returns a `cell` (klayout.db), its `spice` text and a placement `report` with the centroid error of each matched group.

The library builds the fully differential analog core of the tracking converter in the letter "Low-distortion switched-capacitor event-driven analogue-to-digital converter" (section "Circuit implementation"), on a 1.2 V supply. The cells built so far are the matched pairs of the OTA, listed in the table below with the sizes that `make sizing` derived (section 7). Both cells read their sizes from `specs/fe_1v2.sizes.toml`.

| Cell | Device | W per finger | L | Fingers per side | Pattern | Dummies | Ring |
|---|---|---|---|---|---|---|---|
| fe_input_pair | nfet_01v8_lvt | 4.0 um | 0.5 um | 12 | ABBA/BAAB | 1 each side of each row | ptap |
| fe_load_pair | pfet_01v8_lvt | 4.0 um | 4.0 um | 80 | ABBA/BAAB | 1 each side of each row | ntap |

The capacitor array `fe_caps` holds, on each side (p and n), C1 of 32 units and Cf, C2a and C2b of one unit each, all `cap_mim_m3_1` units of 5 um by 5 um. It is described in section 4. The OTA `fe_ota` is placed from the primitives and wired by the project's router, and it is described in section 9. The comparator `fe_comparator`, which stores its offset and threshold on its coupling capacitors, is described in section 11, the bias cell `fe_bias` in section 12, and the switch network `fe_switches` of the interleaved integrator in section 14. The testbenches' sequencer, phase generator and counter are described in section 13.

A pair has the ports `da`, `db`, `ga`, `gb`, `s` and `b`. Drains and gates of A sit on met3 rails on the left, those of B on the right, and the common source on both sides. The body `b` is the guard ring, labelled on met1.

## 2. Setting up

The project needs the machine's `signoff` command, which runs the kit's DRC and LVS, extracts parasitics and judges every figure against the locked specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`. The other tools are Python 3.10 or newer with the `klayout` module, GNU make, and the sky130A kit under `$PDK_ROOT`.

On a fresh machine, the first command below builds a layout, its netlist and its placement report, and the second passes the tests.

```
make gds CELL=fe_input_pair
make test
```

`make gds` writes `build/gds/CELL.gds`, `build/spice/CELL.spice` and `build/reports/CELL.placement.json`. `make all` builds every cell. `make test` runs the unit tests, builds every cell from source, runs the marker and placement checks of section 6 on every cell, runs `signoff run signoff/tracking_frontend.toml` whole, fails when it fails, and prints the open items of `signoff/pending`. `make drc lvs pex CELL=name` runs those checks of `signoff run` on the configuration that lists the cell, which covers every cell in it. Both make commands install the Python packages of `requirements.txt` (klayout, pytest and numpy) when they are missing.

## 3. Primitives

The calls below draw a pair and a mirror.

```python
import retrack as rc

pair = rc.diff_pair(dev="nfet_01v8_lvt", w=2.0, l=0.5, fingers=8, pattern="ABBA/BAAB",
                    dummies=1, ring="ptap")
mirror = rc.current_mirror(dev="nfet_01v8_lvt", w=1.0, l=0.5, fingers=4, pattern="ABBA",
                           dummies=1, ring="ptap")
pair.write(gds="pair.gds", spice="pair.spice", report="pair.json")
```

The devices that the generators accept are given below with the L range of their models. A size outside these ranges fails with an error before anything is drawn.

| Device | Model | L | W per finger |
|---|---|---|---|
| nfet_01v8_lvt | sky130_fd_pr__nfet_01v8_lvt | 0.15 to 8 um | 0.42 to 100 um |
| pfet_01v8_lvt | sky130_fd_pr__pfet_01v8_lvt | 0.35 to 8 um | 0.42 to 100 um |
| nfet_03v3_nvt | sky130_fd_pr__nfet_03v3_nvt | 0.5 to 0.9 um | 0.42 to 100 um |

`rc.primitives.switches` draws transmission gates with their drivers (`switch`, or `switch_parts` for the parts of a larger cell), in which each phase input drives one inverter and the PMOS of every driver has L of 1 um or more, and pseudo-resistors (`pseudo_resistor`), NMOS pairs with the body at `vss` and the gates on the middle node, stacked by count. Beside the pair and the mirror, `rc.primitives` draws a cascode pair on one gate (`cascode_pair`, ports `da`, `db`, `g`, `sa`, `sb`), a mirror with several outputs (`mirror`, a reference and any number of output nets), a single device (`single`) and the two devices of a transmission gate (`transmission_gate`, whose PMOS must have L of 0.35 um or more). `rc.primitives.divider.divider` draws a chain of equal `res_xhigh_po_0p35` units (2 kOhm per square, W 0.35 um) joined head to head on met1, with shorted dummy units at both ends, taps brought out by node number and a ptap ring. All the MOS primitives are cases of `matched_group`, which draws devices of one type and size from a map of letter to drain, gate, source and fingers, with a rail for every net. Rails and ring bands sit on the router's 0.8 um grid, and every primitive lists them in `pins` for the router.

A pattern has one row per `/` and one letter per slot, and `D` is a dummy. `fingers` is the number of gate fingers of each device and `w` the width of one finger. Each letter places an equal share of its device's fingers, so ABBA/BAAB with 8 fingers places 2 fingers per letter. Odd rows are mirrored so that the gates of two rows face each other across their gate buses. Dummies share the end strip of their row and are shorted onto it, with their gates tied to the ring, and they appear in the netlist as such.

## 4. Capacitor arrays

`rc.cap_array("cap_mim_m3_1", units={...}, centroid=True, shield="m2")` places the units of every group point-symmetric about the array centre. With `sides=("p", "n")` each group is drawn once per side. A group of one unit per side is paired across the centre with its twin of the other side, and a larger group must have an even count per side, so that each side is common-centroid on its own. Other counts fail with an error. The first groups listed take the cells nearest the centre, so in `fe_caps` the units of C2a and C2b of both sides form a cross-coupled quad there.

A ring of dummy units surrounds the array, and spare cells are dummies too. Every dummy has both plates shorted and tied through via2 to a met2 shield under the whole array, which carries the net `shield_net` (vss in `fe_caps`). Each group has the ports `GROUP_top` (capm, the top plate) and `GROUP_bot` (the met3 bottom plate). Rows pair up around a shared routing channel, where met4 stubs drop from every unit onto met3 tracks that run to met4 rails at the sides, p side on the left and n side on the right. The channels are sized by the nets they carry and mirrored about the centre, so the unit centres stay symmetric.

The MIM rules set the unit spacing. A top plate must stay 1.34 um from unrelated met3 and a bottom plate 1.2 um from other met3, so units are 1.5 um apart and each track keeps 1.25 um from the plates. The generator accepts units of 4 um or more.

## 5. Placement report

The report is computed from the drawn gate positions. For every group it gives the centroid, the common centroid of all matched fingers and the error, for the whole array and for each row. The error of a group is the distance between its centroid and the centroid of all other matched fingers, which is the separation that a linear gradient turns into mismatch. A single ABAB row therefore has an error of one letter pitch for A and for B.

The placement is rejected when centroid matching was asked for and any error exceeds half the 5 nm grid step, in the array or in any row, and whenever the drawn pattern differs from the pattern asked for. ABAB/BABA has a zero error over the array but one pitch in each row, so it is rejected.

For a capacitor array the report judges each capacitor with both sides together, and each side of a group that has more than one unit per side. Rows are not judged there, because the point symmetry of the array is two-dimensional. The single units of each side are listed with the place of their twin.

Every report also states in `asked` what the marker check must find in the cell. Its entries are given below, with boxes in um in the coordinates of the cell.

| Entry | Content |
|---|---|
| rings | kind (ptap or ntap) and outer box of every guard ring |
| dummies | number of dummy gates, or of dummy units in a capacitor array |
| shields | layer, net and box of every shield |

A cell built from primitives gets its report from `rc.place.compose(name, parts)`, where each part is an instance name, the report of the primitive and the offset at which it is placed. The composite report lists the parts, joins what they asked for with their boxes moved by the offsets, and is rejected when any part is rejected, with each reason prefixed by the instance name.

## 6. Marker and placement checks

An extraction with R and C cannot show a missing guard ring or a floating dummy, so the layout carries markers on GDS layer 240 and two checks read them. The commands are given below.

```
python -m retrack.check markers build/gds/fe_caps.gds
python -m retrack.check placement build/reports/fe_caps.placement.json
```

The marker check proves that every ring marker is a closed loop covered by tap, li and met1 with contacts on every side, that every dummy marker holds a gate, or an MIM unit with both plates, on the net of a ring or a shield, and that every shield marker is covered by met2 on a labelled net. The markers are then compared with `asked` in the placement report of the cell, which is read from the `reports` folder beside the folder of the GDS file (build/reports/CELL.placement.json for build/gds/CELL.gds) unless `--reports DIR` is given. The number of ring loops and of dummy markers must equal the numbers asked, every asked ring box must contain a closed ring marker and every asked shield box a shield marker. The placement check fails on a rejected report, and also on a report whose drawn pattern or errors contradict its own verdict. A composite report is checked part by part, and a failure names the instance. Both print each failure with its place in um and exit with 1, and a missing or unreadable input, the report beside a GDS file included, is a failure. `make test` runs both on every built cell.

## 7. Sizing and the loop model

Every size, capacitor and reference of the front end is derived in code from the kit's models. `retrack.sizing.gmid` sweeps nfet_01v8_lvt, pfet_01v8_lvt and nfet_03v3_nvt at the three corners of the locked limits, for L from 0.35 to 4 um (0.5 to 0.9 um for the native device) and source-to-body biases of 0, 0.2, 0.4 and 0.6 V, at a VDS of 0.25 V. It caches gm/ID, ID/W, gm/gds, VGS and fT under `build/sizing/`. Every device line of the project's own ngspice runs carries its drawn ad, as, pd and ps, and runs at -40 C use a gmin of 1e-20, because 1e-15 still exceeds the junction leakage there. The transistor-level runs of the sizing, listed below, are held in `retrack.sizing.spice`, except those of the telescopic OTA (telescopic_ota and nulled_residue), which are in `retrack.sizing.ota_spice`.

| Run | Figure |
|---|---|
| junction_leakage | current out of a node through one off switch, gate and body at the far rail |
| off_conductance | channel conductance of an off switch with 10 mV across it |
| capacitances | capacitance at chosen terminals of devices at their DC levels, from an AC run at 1 MHz |
| pseudo_incremental | small-signal resistance of NMOS pseudo-resistor pairs, from an AC run at 1 uHz |
| transmission_gate_resistance | on-resistance of a transmission gate at a signal level |
| offset_montecarlo | input offset of the pair with its loads, one ngspice run a sample, mismatch switch after the `.lib` line |
| telescopic_ota | operating point, gain and auxiliary gain of the OTA with ideal cascode biases and common-mode servo |
| nulled_residue | offset left by the auxiliary loop, one ngspice run a sample |

`make sizing` reads the design inputs in `specs/fe_1v2.toml` and writes the derived sizes to `specs/fe_1v2.sizes.toml`, whose first line names the command. The report goes to `build/sizing/fe_1v2.report.txt` and is copied to `doc/fe_1v2_sizing.txt`. The run takes about a quarter of an hour. The command is `python3 -m retrack.size`, which draws the cells whose netlists the sizing runs, so that the sizing package itself stands below the cells. The derivation of each part is given in the following table.

| Part | Derived from |
|---|---|
| comparator input pair | drawn small, because its offset is stored on Chp during `rst_cmp` |
| comparator input | the pair's gate, the reset gate as drawn, the pseudo-resistor and a wiring allowance of the design inputs |
| Chp | a division of 0.95 with that input and the top-plate parasitic, and the leakage mismatch of the coupling nodes |
| input pair, cascodes, loads, tail | the largest least headroom among the sets that reach 61 dB and settle within 100 ns, or settle fastest where none does, with a load of the cascodes' drains, the release gates, the OTA's extracted output wiring and two comparators on each output; the loads must copy a reference of a multiple of four of their fingers at one unit of `ibias`, and the PMOS cascodes have the loads' L and at most a quarter of their width |
| auxiliary pair and tail | the least gm_aux/gm_main that keeps 39 dB of auxiliary gain at the null and every headroom |
| release gates and storage | the net junction leakage and the off channel toward an output held at a threshold, the droop, the frozen noise and a nulling loop damped to 0.7 |
| pseudo-resistors | R times Cf of 60 ms and a coupling time constant of 300 ms at every corner |
| comparator storage gates | the PMOS width whose junction leakage cancels the NMOS junction of the gate |
| C2 and summing-node gates of fe_switches | NMOS of 0.42/0.15 and PMOS of L 0.35 um. The top and bottom gates are the pair of least gate area whose charge transfer, the top gate at vcm, the worse bottom gate and the 10 kOhm source in series with C2, settles within 25 ns at ss_cold. The rst_sum and rst_cf gates are the least, at L 0.35, 0.5 or 1 um, whose time constant with C1, Cf and C2 stays within 0.4 us at ss_cold and whose off channel keeps R times Cf at 60 ms beside the pseudo-resistor at every corner |
| threshold divider | equal elements whose taps trip at ±65 mV at the OTA output |
| loop delay and repeat wait | the comparator, phase and gap delays, and the time for the output to fall back past the trip point by 10 mV after one step plus the comparator delay, with the delay of fe_comparator and the loop time constant of fe_ota (ota_loop_tau) measured on the extracted netlists at their slowest corner |

The report also gives the OTA DC gain at every corner from the tables, beside the transistor-level gain, the offset from a 40-sample Monte Carlo, the nulled residue, the leakage shift of every high-impedance node over 100 ms at ff_hot, the on-resistance and off leakage of every gate of fe_switches with the off leakage of its drivers, the headroom of every saturated device, the window margin and peak tracking error, the static current and the gain change of the half-width fault. It names each bound that it misses, with the reason.

`make sizing` then runs `python3 -m retrack.size currents`, which reads the current of every branch of `fe_ota`, both `fe_comparator` cells and `fe_bias` from transistor-level runs of their schematics at every corner, in the circuit of the ota_ac bench, and writes `doc/fe_1v2_currents.txt`. It fails and names the branch when the main branches (the loads, which carry both pairs), the nulling pair or the common-mode feedback lie more than 10 % from their budget in the design inputs, or when the cells together exceed 9.3 uA.

`python -m retrack.model` runs the behavioural tracking loop with the thresholds of the design inputs and the loop delay, repeat wait, gain, nulled offset and pseudo-resistance of the derived sizes. Its phase generator repeats an event while INC or DEC stays asserted, after the repeat wait. It prints SFDR and SQNR with a straight line fitted together with the tone and removed, the drift of that line over the record, and the SFDR without the line removed. The spectrum code in `retrack/model/spectrum.py` holds the Gray decoding, the unwrapping of the 8-bit count and this arithmetic, and the sfdr bench will use it too. `PYTHONPATH=. python3 doc/runs/model_cases.py` runs the idle-window, step-burst, slow-tone and startup cases of the design review, which is kept in `doc/design_review.rst`.

## 8. Layers and rules

Layer numbers and the design rules used by the generators live in `retrack/tech/sky130.py`. Each rule value is the one stated in the kit's KLayout deck (`libs.tech/klayout/drc/sky130A_mr.drc`) or Magic technology file (`libs.tech/magic/sky130A.tech`), and a unit test reads both decks to confirm every value. Guard rings, dummies and shields carry markers on GDS layer 240 (datatype 1 for rings, 2 for dummies, 3 for shields), which the kit's layer map leaves unused. An unknown kit name fails with a clear error.

## 9. OTA

`fe_ota` is the fully differential telescopic cascode of the front end, with an NMOS lvt input pair, NMOS cascodes and PMOS lvt cascodes and loads. Its sizes are read from `specs/fe_1v2.sizes.toml`. An auxiliary NMOS pair shares the cascodes and loads, and its gates hold the null voltage on MIM storage capacitors of the sized count per side, rounded up to a multiple of four for the common-centroid array. While `rst_null` is high, transmission gates feed each output back to the auxiliary gate of its own side, which closes a negative loop. Their PMOS is long, so that its off channel holds the auxiliary gate for tens of seconds at ff_hot while the output moves.

The loads copy a reference that is a scaled copy of one load and its cascode: a PMOS of the loads' finger, in a count that carries one unit of `ibias` at the loads' current density, under a cascode on the same gate (`vpc`) as the PMOS cascodes. Its drain therefore sits where the loads' drains sit, and the loads carry their share of the budget at every corner. The reference is drawn by a sink of the NMOS mirror that stands under its own cascode (gate `vnc`), so that the sink's drain stays near the diode's. The n cascode gate is a long NMOS diode (two devices of 0.42/8 in series) standing on the tail node, and the p cascode gate a long PMOS diode (0.42/3) from `vdd`. The common-mode feedback senses the outputs with two NMOS pairs (0.42/0.5) against `vcm` and steers part of the tail current beside a fixed part, so that the output common mode equals `vcm`. Every bias copies `ibias` through one NMOS mirror of unit W 1 um and L 4 um. With `en` low every branch is off: the NMOS bias gates, `ibias` included, are pulled to `vss` and the PMOS bias gates to `vdd`. `ibias` has no series switch, because `fe_bias` turns its outputs off with the same `en`. The logic PMOS devices have L of 1 um.

The load reference and the n cascode gate feed each other, so the reference has a second state with no current, in which `vpl` sits at `vdd` and `vnc` at `vss`, and it rests there after `en` rises. A start-up circuit takes it out of that state. A copy of the load reference (16 fingers of the loads' size on `vpl`) is compared with a sink of 1/16 of `ibias` (two NMOS of W 1 um and L 8 um in series) at the node `sense`, which is held low while `en` is low. As soon as `en` rises, an inverter supplied from `en` therefore raises `kick`, which pulls `vpl` and `vpc` down through NMOS of 0.42/8 and lifts `vnc` through an NMOS follower. All three let go once the copy carries an eighth of the reference current. In the biased state the comparison draws 70 to 71 nA (`doc/fe_1v2_currents.txt`) and `kick` stays at `vss`.

The load reference drives the gates of the loads, 2560 um2 in all, with the 250 nA of one unit, so on its own `vpl` settles with a time constant of about 1.3 us at ss, 1.26 V, -40 C and 2.8 us at ff, 1.14 V, 85 C (read on the extracted netlist with the boost's devices added, after the boost ends). That is long against the 4 us of the null phase, and at ss_cold each mV of `vpl` moves the output common mode by tens of mV, which the null would store on the auxiliary gates. A boost therefore joins the reference for a fixed time after `en` rises. It is a copy of the reference diode, 24 fingers of the loads' size, fed by three units of the mirror, so that `vpl` sees four times the conductance at the loads' current density. A timer sets its length. Its node `tmr` is held at `vdd` while `en` is low, and then a third sink of 1/16 of `ibias` discharges it into the gate of an NMOS of 4/6. Three inverters follow it. The third inverter's input `tmrd` drives the sink's switch (NMOS, 2 fingers of 2/0.5), and its output `tmre` drives the PMOS switch between `vdd` and the copy's sources (4 fingers of 4/1). So the sink stops before the sources open, and once off the sources are held at `vss`. The boost ends about a microsecond before `rst_null` falls, and `vpl` then settles on the reference diode alone. At the operating point the timer has run out and the boost is off, so the null, the gain and the currents see only its off devices. The off copy leaks a few nA from `vpl` at ff_hot, which lowers `vpl` by about 1.3 mV there and raises the loads' current (`doc/fe_1v2_currents.txt`). On the schematic (`test_started_ota_stores_the_null_of_the_biased_ota` in `tests/test_ota_benches.py`) the boost ends 2.61 to 2.86 us after `en` at tt, ss_cold, ss at 1.26 V, ff_hot and ff at 1.14 V, `vpl` is within 1.6 mV of its biased value 0.1 us before the release, and the auxiliary gates store 7 to 25 mV above the common mode that the biased null stores.

The ports are listed in the following table. The output `outp` falls when `inp` rises, so the feedback capacitor of each side runs from `outp` to `inp` and from `outn` to `inn`.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V supply and ground |
| inp, inn | input | summing nodes, inverting toward outp and outn |
| outp, outn | output | differential output, common mode at vcm |
| vcm | input | output common-mode reference (0.74 V) |
| ibias | input | 250 nA bias current into the cell |
| en | input | enable, active high |
| rst_null | input | closes the nulling loop while high, the first reset phase |
| auxp, auxn | analog | auxiliary gates on their storage capacitors, for testbenches that hold them |

The parts are stacked on the cell's axis from the bottom edge: the inverter of `rst_null`, the NMOS and PMOS release gates, the PMOS cascodes, the NMOS cascodes, the common-mode pairs, the auxiliary pair, the input pair, the bias mirror, the loads and, at the top, the storage array. The outputs are therefore drawn a few um from their port pins. The release gates, their inverter and the storage array straddle the axis with mirrored rails, so that `rst_null` and `rstb` couple alike onto `auxp` and `auxn`. The load reference, the cascode bias diodes and the common-mode mirror stand on the left, and the enable logic on the right. Each matched group has its own guard ring, and the placement report of the cell lists every part. The router joins the parts. The drains of the input pair and the nodes between loads and PMOS cascodes are routed first as mirrored pairs, and so are the inputs from their port pins.

Four benches run on the extracted netlist. `benches/ota_ac.sp` holds the DC point by feeding the outputs back to the inputs through 1 GH and drives the inputs through 1 GF. Each output drives Cf of `fe_caps` into the summing-node network (C1 and C2a of `fe_caps`, with the switch network's 94.9 fF still lumped) and the INC and DEC `fe_comparator` cells, and `fe_bias` feeds the OTA and both comparators from the one `ibias`. It prints `gain_db` at 1 Hz, the unity-gain frequency of the loop gain at the network node (`ugf_mhz`), its phase margin (`pm_deg`) and `tau_ns` = 1/(2 pi f_u). A transient through the comparators' reset phases then prints the supply currents of the four cells while the comparators wait (`ota_ua`, `comp_ua`, `bias_ua` with `ibias`, and their sum `cells_ua`). Two more copies of the OTA with both comparators start from `en` on a settled supply, once from ideal references (`start_ideal_db`) and once fed by their own `fe_bias` from the one 250 nA reference (`start_bias_db`). `en` rises at 1 us with the reset phases, which fall at the sequencer's times, each summing node sits at `vcm` through 5 kOhm, and from 20 us the inputs differ by +50, -50 and +50 uV for 60 us each. The gain is the output's swing against the input's, with the two positive levels averaged so that a steady drift cancels, and both are printed as `gain_db` too. The project row ota_start_gain holds the same two cases at both ends of the supply range in `benches/ota_start.sp`. The bench also prints each copy's supply current 38 us after the rise of `en` (`ota_start_ua`, `ota_start_b_ua`) and the output currents of the second `fe_bias` then, in percent from their values (`ib_ota_pct`, `ib_inc_pct`, `ib_dec_pct`). The rows ota_dc_gain, ota_loop_tau (250 ns) and cells_current (9.3 uA) read it. On the extracted cells (`signoff sim signoff/tracking_frontend.toml ota_ac` on the cells of commit 58c8153) the started copies give 55.0, 55.9 and 54.3 dB with ideal references and 55.2, 54.9 and 54.1 dB fed by `fe_bias` at tt, ss_cold and ff_hot. Run again with reltol 1e-4 and the largest steps of both transients halved to 25 and 100 ns, the started copies move by 0.82 dB at most (fed by `fe_bias` at ss_cold), `cells_ua` by less than 0.04 % and the AC figures at tt and ff_hot not at all. At ss_cold reltol 1e-4 was set for the transients only, because with it the AC run there finds no unity-gain frequency. The deck sets ngspice's KLU solver: with the default solver the ss_cold run of these cells passed the 30 minutes that `signoff` allows a run, while with KLU the AC figures and `cells_ua` at tt and ff_hot stay within 0.01 % and the started copies move by 0.32 dB at most (the copy with ideal references at tt). `benches/ota_start.sp` starts the two copies from `en` as the front end does before tracking: both comparators stay in their reset phases, each output carries 0.2 pF for Cf and the summing-node network, each summing node sits at 0.74 V through 10 kOhm until 6 us and is then held on 1 pF, and from 20 us a step behind 1 pF on each node gives the same +50, -50 and +50 uV. It prints both gains as `gain_db`, and the common mode that the auxiliary gates store, 0.5 us after the release (`aux_ideal_v`, `aux_bias_v`). A time point every 10 ns from 0.5 to 7.5 us resolves the start, and the largest step is 50 ns. The project row ota_start_gain (40 dB) runs it at 1.14 and 1.26 V at each corner. On the extracted cells (`signoff sim signoff/tracking_frontend.toml ota_start --at vdd=1.14,1.26` on the cells of commit 58c8153) the twelve cases give 51.1 to 57.4 dB, the least at ff_hot and 1.14 V, and the auxiliary gates are stored at 0.754 to 0.796 V. Run again with reltol 1e-4 and the time points and the largest step halved to 5 and 25 ns, at ss, 1.26 V, -40 C and at ff, 1.14 V, 85 C, the four gains move by 0.013 dB at most; the other four points were not run so. `benches/ota_null.sp` holds the summing nodes at `vcm` while `rst_null` is high, releases them and the auxiliary gates at 4 us, and prints the summing-node residue 100 us later (`residue_mv`). The project row ota_null_residue runs it on 40 mismatch samples against ±0.2 mV at 3 sigma. `benches/ota_hold.sp` releases the nulled OTA in the same way, moves its outputs to the 65 mV threshold with a step behind C1 at 10 us, and prints the drift of the summing-node difference from 20 us to 100 ms (`drift_uv`), which the project row ota_hold_drift holds within ±100 uV at every corner. It sets gmin to 1e-15 S, because the default of 1e-12 S leaks the floating auxiliary gates faster than their junctions do.

## 10. Router

`retrack.route.Router` is a grid router with A* search on met1 to met4 at a pitch of 0.8 um. Preferred directions alternate (met1 and met3 horizontal, met2 and met4 vertical), and a layer change is a via at a grid node. Every shape of the cell is an obstacle grown by the layer's spacing, with the wide-metal spacing for metal of 3 um or more and 1.2 um from a MIM bottom plate, and no metal is placed on met2 inside a shield marker. Each routed net becomes an obstacle for the next. Matched nets are routed first as pairs, the second net as the mirror image of the first about the cell's axis, so both have the same length. A net that cannot be routed fails with an error that names it, and nothing is drawn for any net of that call.

## 11. Comparator

`fe_comparator` is a continuous-time comparator that stores its own offset and its threshold on the coupling capacitors Chp during the reset. The preamp is an NMOS lvt pair (W 1 um, L 0.5 um, four fingers a side, ABBA/BAAB) on a 312 nA tail, with PMOS current-source loads whose gate comes from a common-mode feedback pair that holds the output common mode at the divider middle (`vmid`, the common mode of `vrefp` and `vrefn`). A poly resistor of 62 units between the two outputs, 31 a half, sets the gain and clamps the differential swing at the tail current times one half, so the preamp never rails. Each unit is 61.7 kOhm from the sheet value and 79.4 kOhm in the kit's model, which adds its end resistance, so a half is 1.9 to 2.5 MOhm and the gain at tt lies between 8 and 10. The output stage is an NMOS pair on a 187 nA tail with three mirrors, so its output swings rail to rail while its current never exceeds its tail. Two inverters drive `out`. Every bias copies the 125 nA that `fe_bias` sends into `ibias`, and the logic PMOS devices have L of 1 um.

The reset has two phases, released in order at least 50 ns apart. While `rst_cmp` is high each gate is connected to its own preamp output, so the preamp sits in unity feedback and its offset is stored on Chp. While `rst_plate` is high the OTA-side plates of Chp sit at the taps of a divider of 40 equal `res_xhigh_po_0p35` units between `vrefp` and `vrefn`, 7 units from each end, which lie exactly ±32.5 mV about `vmid`. When `rst_plate` falls the plates leave the taps and then meet the OTA outputs, and local gates keep both switches from being on at once. The comparator then trips where the OTA output difference equals the tap difference, whatever the coupling division. The output stage is cut off and its output held low until the plates reach the OTA outputs.

Each gate reaches its preamp output through two transmission gates in series. After the release the node between them is switched to `vmid`, so the gate-side switch holds only the signal across it, and its PMOS sees about half a supply of reverse drive. With a single switch the preamp output on the far side rises within 0.1 V of `vdd` while the comparator waits, and at ff_hot the off PMOS channel then erases the stored threshold within microseconds. The gate-side PMOS (W 6 um, L 1 um) is sized so that its drain junction cancels that of the NMOS (0.42/0.15) at ff_hot, and the gates carry no pseudo-resistor. Chp is 8 units of 5 um a side (424 fF), drawn beside the pair's gates with its bottom plate toward the OTA.

The DEC comparator is the same cell with `outp` and `outn` exchanged at the instance. The generator's `pol` choice gives that exchange inside the cell (`fe_comparator_dec`), and the benches use the INC cell twice. The ports are listed in the following table.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V supply and ground |
| outp, outn | input | OTA outputs, through the plate switches and Chp |
| vrefp, vrefn | input | references, 100 mV apart around vcm |
| ibias | input | 125 nA bias current into the cell, from `fe_bias` |
| en | input | enable, active high |
| rst_cmp | input | preamp in unity feedback while high, storing its offset |
| rst_plate | input | plates at the divider taps while high, released after `rst_cmp` |
| out | output | high past the threshold |

The three benches below take the comparator's bias from `fe_bias` and release the reset phases at 4.05 us and 4.10 us. `benches/comp_offset.sp` ramps the OTA output difference through each threshold and back at 2 mV/us with both comparators on it, and each trip point is the mean of its crossings in both directions. It prints `inc_offset_lsb` and `dec_offset_lsb`, the error from ±65 mV in output LSB (100 mV), and the trip points and the tap difference in mV. `benches/comp_delay.sp` holds the OTA output 65 mV short of the tap difference and steps it to 10 mV past it, and prints the delay to the output crossing mid-supply (`delay_ns`) and the largest current of one comparator with its branch of `fe_bias` in reset, waiting and tripped (`idd_ua`). `benches/comp_hold.sp` holds the OTA output at the trip point for 100 ms and prints the trip point's move (`drift_mv`), which is the change of the gate difference over the coupling division that a 6 mV step reads at the start. The project rows are given in the following table.

| Row | Figure | Limit |
|---|---|---|
| comparator_delay | comp_delay.delay_ns | at most 150 ns, every corner |
| comparator_current | comp_delay.idd_ua | at most 1.0 uA, every corner |
| comparator_hold_drift | comp_hold.drift_mv | within ±2 mV, every corner |

## 12. Bias

`fe_bias` takes the block's single 250 nA reference current on `ibias` and sources 250 nA into `ib_ota` and 125 nA into each of `ib_inc` and `ib_dec`. An NMOS mirror of unit fingers (W 1 um, L 4 um, 62.5 nA a finger) feeds a PMOS reference of the same unit, whose mirror drives the three outputs. A cascode, biased from a stack of two unit diodes, holds the NMOS output at the drain voltage of its diode, so every output lies within 3 % of its value at every corner. The two comparator outputs take mirror-image places in the PMOS array. With `en` low `ibias` is disconnected and both mirrors are turned off. The cascode gate `vcasn` is fed from `pref` and `pref` carries current only through the cascode, so the cell also has a state with no current. A start-up circuit compares one PMOS unit on `pref` with a sink of 1/16 of `nref` (four NMOS units in series) at `sense`, which is held low while `en` is low. While the copy carries less than a quarter of its bias current, an inverter supplied from `en` raises `kick`, which pulls `pref` down through an NMOS of 0.42/8. `pref` then recovers from below within a fraction of a microsecond, and in the biased state the comparison draws its sink's 1/16 of the reference. The ports are listed in the following table.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V supply and ground |
| ibias | input | 250 nA reference current into the cell |
| en | input | enable, active high |
| ib_ota | output | 250 nA into the `ibias` port of `fe_ota` |
| ib_inc, ib_dec | output | 125 nA into the `ibias` port of each comparator |

## 13. Digital models

The start-up sequencer, the phase generator and the Gray counter that drive the front end in the testbenches are Verilog models in `digital/`, run in ngspice through XSPICE `d_cosim` with Icarus Verilog. They belong to the testbenches, not to the block. `make digital`, which `make all` runs, compiles each model with `python3 -m retrack.digital` into `build/digital/NAME.vvp`. The phase generator takes its decision delay (`phase_s`) and gap (`nonoverlap_s`) from `specs/fe_1v2.toml` and its repeat wait (`repeat_wait_s` under `[loop]`) from `specs/fe_1v2.sizes.toml`, passed to iverilog as parameters in ns. The present wait of 750 ns misses the 0.6 us bound, which stands in `signoff/pending`.

`sequencer` asserts rst_null, rst_cmp, rst_plate and rst_sum when `en` rises and releases them in that order. rst_cf is asserted at the fall of rst_null, never together with it, and released last. With `en` low every output is low. A fall of `en` in mid-sequence clears every phase at once, because the block is off, and the next rise starts the sequence from the beginning.

`phase_gen` acts on the level of INC and DEC. While rst_sum is asserted both capacitors are in reset. The first event after the release takes C2a into integration in the direction asserted, and every later event takes the capacitor in reset into integration and returns the integrating one to reset. One decision delay after INC or DEC is asserted, the ph2 of the integrating capacitor and the ph1 of the other fall together. One gap later the new capacitor's ph2_up or ph2_dn rises with the old capacitor's ph1, so no top plate is on the summing node during the gap and ph1 and ph2 of a capacitor never overlap. The generator then waits for the repeat wait from the rise of ph2 and fires again if INC or DEC is still asserted, so a level held for three waits gives three events 790 ns apart. INC and DEC asserted together give no event. A rise of rst_sum aborts an event in progress. Every ph2 then falls at once, and both ph1 rise one gap later.

`gray_counter` counts up on the rising edges of ph2a_up and ph2b_up and down on those of ph2a_dn and ph2b_dn, so the count follows the charge packets and not the comparators. It wraps in both directions and holds mid-code (binary 128, Gray 11000000) while rst_sum is asserted.

The ports are listed in the following table.

| Model | Port | Direction | Description |
|---|---|---|---|
| sequencer | en | input | enable, active high |
| sequencer | rst_null, rst_cmp, rst_plate, rst_sum, rst_cf | output | start-up reset phases, released in that order |
| phase_gen | inc, dec | input | comparator outputs, active high |
| phase_gen | rst_sum | input | both capacitors in reset while high |
| phase_gen | ph1a, ph1b | output | reset phase of C2a and C2b |
| phase_gen | ph2a_up, ph2a_dn, ph2b_up, ph2b_dn | output | integrate phase of C2a and C2b, up or down |
| gray_counter | ph2a_up, ph2a_dn, ph2b_up, ph2b_dn | input | events, counted on their rising edges |
| gray_counter | rst_sum | input | mid-code while high |
| gray_counter | gray[7:0] | output | count in Gray code |
| frontend_logic | en, inc, dec | input | as above |
| frontend_logic | the outputs of the three models | output | in the order above, gray[7] first |

The timing parameters are given in the following table, in ns. The sequencer's defaults are the release times of section 3.8 of the architecture, counted from the rise of `en`.

| Model | Parameter | Value | Source |
|---|---|---|---|
| phase_gen | DELAY | 30 | `phase_s` |
| phase_gen | GAP | 10 | `nonoverlap_s` |
| phase_gen | WAIT | 750 | `repeat_wait_s` |
| sequencer | RELEASE_NULL, RELEASE_CMP, RELEASE_PLATE, RELEASE_SUM, RELEASE_CF | 4000, 4050, 4100, 4200, 4250 | default |

A deck loads a model with `.model NAME d_cosim simulation="ivlng" sim_args=["$ROOT/build/digital/phase_gen.vvp"]`, and its instance lists the inputs and then the outputs in the order of the module's ports, a vector with its most significant bit first. ngspice's Icarus shim loads `ivlng.vpi` itself, so the vvp files need no `-m` option, but they must come from the Icarus release that ngspice's `libvvp` was built from (13 on this machine), because a vvp file of release 12 is refused. libvvp keeps global state, so one ngspice process runs only one Icarus model. A deck that needs more than one uses `frontend_logic`, in which rst_sum of the sequencer drives the phase generator and the counter and the ph2 outputs drive the counter.

`benches/digital.sp` runs `frontend_logic` from PWL sources on `en`, INC and DEC through `adc_bridge` and `dac_bridge`. It holds `fe_bias` on the same `en` only because signoff runs decks that contain a cell of the library, and no specification row reads it. After `make all` it is run with `signoff sim signoff/tracking_frontend.toml digital --corner tt`, and it prints the figures in the following table, which are the same at every corner.

| Figure | Value | Meaning |
|---|---|---|
| up_events | 5 | rising edges of ph2a_up and ph2b_up, INC held three waits and then two waits |
| down_events | 1 | rising edges of ph2a_dn and ph2b_dn, DEC pulsed for 100 ns |
| count | 132 | final count decoded from Gray, after an INC pulse under reset and INC and DEC held together |
| cf_release_us | 4.25 | fall of rst_cf after the rise of rst_null |
| repeat_ns | 790 | first to second up event |
| gap_ns | 10 | fall of ph2a_up to the rise of ph2b_up |

The Icarus testbenches in `tests/digital/` print every edge of the model and a mark at the start of each stimulus window, and `tests/test_digital.py` judges the traces. It checks the order of the releases with at least 50 ns between them, one bit changed per count and both wraps, the gap of 10 ns and the phases that never overlap, the number of events in each window, and events no closer together than the wait plus the decision delay and the gap. `tests/cases/phase_gen_edge_only.patch` is a deliberate test bug that makes the phase generator act on rising edges only, and the burst test must fail on a patched copy.

## 14. Switch network

`fe_switches` holds the switches of the interleaved C2 integrator of both sides, the start-up gates of the summing nodes, the gates across Cf and the pseudo-resistors across Cf. Every switch is a transmission gate drawn by `rc.primitives.switches.switch_parts` with the sizes that `make sizing` writes to `[switches]` in `specs/fe_1v2.sizes.toml`: NMOS of 0.42/0.15 throughout, PMOS of 0.42/0.35 on the top plates, 0.84/0.35 on the bottom plates and 1.26/0.5 in the start-up and Cf reset gates, whose off channel must not shunt the pseudo-resistor across Cf. Each phase input drives one inverter. On each side a second inverter drives the NMOS gates and a third the PMOS gates, and an OR phase (ph2a, which closes the top plate of C2a onto the summing node for either direction) is a NAND of the inputs' complements on each side. The gate lines of the p side are the mirror images of those of the n side, so that every phase edge couples the same charge onto both top plates. The driver devices are 1.0/0.5 (NMOS) and 2.0/1.0 (PMOS), which keep the gate edges of the extracted cell within a few ns of the 10 ns gap. The pseudo-resistors are the pairs of `[pseudo_resistor]`, drawn by `pseudo_parts` with the body at `vss` and the gates on the middle node. No dummy switches are drawn. The sizing report (section 14) puts the net channel charge of an opening top gate at 8.35 mV on C2 at tt, but both sides carry the same charge, and a dummy would take back only that common part, while the differential charge comes from mismatch (design review finding 57).

The throws are given in the following table, for the p side. The n side takes the twin nets and swaps vrefp and vrefn.

| Gate | Throw | Closed while |
|---|---|---|
| top, C2a | c2ap_top to sump | ph2a_up or ph2a_dn |
| top, C2a | c2ap_top to vcm | ph1a |
| bottom, C2a | c2ap_bot to vcm | ph1a |
| bottom, C2a | c2ap_bot to vrefp | ph2a_up |
| bottom, C2a | c2ap_bot to vrefn | ph2a_dn |
| top and bottom, C2b | as for C2a | ph1b, ph2b_up, ph2b_dn |
| start-up | sump to vcm | rst_sum |
| across Cf | sump to outp | rst_cf |
| pseudo-resistor | sump to outp | always |

The cell is drawn in bands on one axis, from the bottom: the drivers of C2a, its bottom and top gates, the pseudo-resistors, the drivers and gates of the start-up and Cf resets, the top and bottom gates of C2b and its drivers. The phase lines of one capacitor therefore never pass the top plate of the other, which floats for the gap at every event. The plate ports face their gates on the left (p) and right (n) edges, the phase ports of C2a lie below and those of C2b above. The extracted cell (`signoff extract`) holds 3.32 and 3.11 fF from the p and n summing nodes to their outputs, and 0.62 to 0.86 fF from each top plate to its summing node.

`benches/sw_inject.sp` runs the extracted fe_switches with fe_caps and an ideal amplifier of gain 1e4 in place of fe_ota, which belongs to the bench only. After the start-up reset it forces five events 1 us apart (C2a up, C2b down, C2a down, C2b up, C2a up), with the phase edges of the phase generator, and reads the differential output after each. Over the last four events each capacitor enters and leaves once in each direction, so the mean of their four steps is the charge that every event leaves whatever its direction. The bench prints it as `charge_pct`, in percent of the mean step, and as `charge_mv`, the summing-node voltage that would leave the same charge on C2 at the 100 mV reference. `make characterise`, which `make test` runs, prints it at the three corners with `signoff sim`, because signoff runs no bench that no row reads. The figures are given in the following table (`make characterise` on the extracted cell, and `signoff sim signoff/tracking_frontend.toml sw_inject --samples 40` for the mismatch run).

| Figure | tt | ss_cold | ff_hot | 40 samples at tt |
|---|---|---|---|---|
| step (mV) | -96.60 | -96.47 | -96.41 | mean -96.59, sigma 0.24 |
| charge_mv | +0.326 | +0.077 | +0.513 | mean +0.557, sigma 0.627 |
| C2a alone (mV) | -0.553 | -0.683 | -0.405 | mean -0.182, sigma 0.908 |
| C2b alone (mV) | +1.205 | +0.837 | +1.432 | mean +1.296, sigma 1.106 |

The charge misses the 0.1 mV share of the step_asymmetry budget at every corner and by far under mismatch (-1.32 to +2.44 mV at 3 sigma). The schematic of the same cell gives +0.43 mV at tt and a sigma of 0.77 mV over 40 samples, most of it from the mismatch of the two sides' drivers (design review section 9, finding 57). The step lies 3.4 % below the 100 mV of the references, because each gate's own lines couple onto its top plate while it leaves the summing node. The cell measures 74.4 um by 276.0 um (20534 um2).
