# ----------------------------------------------------------------------------
# comparator.py   sizing of the drawn comparator
# ----------------------------------------------------------------------------
import math

from . import drawn, spice
from ..devices.poly_res import nominal_ohm
from .inputs import SizingError
from .points import describe, device, drawn_device, pair_point, pelgrom, point

# cap_array draws Chp in two rows, and the router reaches the top-plate pins
# only at 8, 12, 16 and more units a side in steps of 4
CHP_STEP  = 4
CHP_LEAST = 8
CHP_MOST  = 64


class ComparatorSizing:
    def comparator(self):
        """fe_comparator as drawn, with the storage gate and Chp that it reads."""
        self.section("3. Comparator")
        self.say("fe_comparator stores the preamp's offset and the threshold on Chp during the "
                 "reset, so the trip point is the tap difference, and the division sets only "
                 "the referred offset, the drift and the delay.")
        self.preamp()
        self.storage_gate()
        self.comparator_input()
        self.coupling()
        self.stored_offset()
        self.taps()
        self.comparator_current()
        self.comparator_delay()

    def comparator_bias(self):
        """Current into the comparator's ibias and that of one of its bias units."""
        current = self.spec["bias"]["ibias_a"] / drawn.REFERENCE_N * drawn.OUTPUTS["ib_inc"]
        return current, current / drawn.BIAS_FINGERS["nb"]

    def comparator_sizes(self):
        return {"comparator": {"input_pair": self.sizes["comparator_pair"],
                               "storage_n": self.sizes["storage_n"],
                               "storage_p": self.sizes["storage_p"],
                               "coupling_units": self.coupling_units}}

    # -------------------------------------------------- preamp and storage ---

    def preamp(self):
        """Pair, gain and clamp of the preamp at every corner."""
        pair = drawn_device(drawn.PAIR)
        count, body = drawn.LOAD_RES
        ibias, unit = self.comparator_bias()
        tail = unit * drawn.BIAS_FINGERS["tail"]
        self.clamp_ohm = count // 2 * nominal_ohm(body)
        self.sizes["comparator_pair"] = pair
        self.say(f"pair                         {describe(pair)}, unstored sigma "
                 f"{math.sqrt(2) * pelgrom(pair) * 1e3:.2f} mV")
        self.say(f"tail                         {tail * 1e9:8.1f} nA  "
                 f"({drawn.BIAS_FINGERS['tail']} units of {unit * 1e9:.1f} nA, "
                 f"{ibias * 1e9:.0f} nA from fe_bias)")
        self.say(f"clamp resistor               {self.clamp_ohm / 1e6:8.3f} MOhm a half "
                 f"({count} units of {nominal_ohm(body) / 1e3:.1f} kOhm)")
        self.preamp_gain, self.comparator_gate = {}, {}
        for corner in self.per_corner():
            found = pair_point(pair, corner.name, tail / 2, self.vcm)
            self.preamp_gain[corner.name] = found.gm * self.clamp_ohm
            self.comparator_gate[corner.name] = found.cgg
            self.say(f"{corner.name:<8} gm {found.gm * 1e6:5.2f} uS  gm/ID {found.gm_id:4.1f}  "
                     f"gain gm R {self.preamp_gain[corner.name]:5.2f}  clamp "
                     f"{tail * self.clamp_ohm * 1e3:5.0f} mV")

    def storage_gate(self):
        """Gate-side storage gate whose PMOS junction balances the NMOS junction."""
        nmos = device(self.kinds["release_n"], 0.42, 0.15)
        pmos, net = self.balanced_gate(nmos, 0.0, (1.0,))
        down = self.measure(spice.junction_leakage, nmos, self.hot, self.vcm)
        self.sizes["storage_n"], self.sizes["storage_p"] = nmos, pmos
        self.storage_net = net
        self.prefetch(spice.off_conductance, [(entry, name, self.vcm) for entry in (nmos, pmos)
                                              for name in self.corners])
        self.storage_conductance = {name: self.off_channel(nmos, pmos, name)
                                    for name in self.corners}
        self.say("")
        self.say(f"storage NMOS                 {describe(nmos)}")
        self.say(f"storage PMOS                 {describe(pmos)}")
        self.say(f"junctions at ff_hot          NMOS {down * 1e12:+.3f} pA, PMOS "
                 f"{(net - down) * 1e12:+.3f} pA, net {net * 1e12:+.3f} pA at "
                 f"{self.vcm:g} V (positive discharges the gate)")

    def comparator_input(self):
        """Drawn capacitance of one gate besides Chp: pair, storage gate, wiring."""
        nmos, pmos = self.sizes["storage_n"], self.sizes["storage_p"]
        wiring = self.spec["capacitors"]["comparator_wiring_f"]
        self.comparator_cin = {}
        self.say("")
        self.say("gate capacitance besides Chp (fF): pair, storage gate drains, wiring")
        for corner in self.per_corner():
            items = [(nmos, {"d": self.vcm, "g": 0.0, "s": self.vcm, "b": 0.0}, "d"),
                     (pmos, {"d": self.vcm, "g": corner.vdd, "s": self.vcm, "b": corner.vdd},
                      "d")]
            drains = sum(self.measure(spice.capacitances, corner.name, items, "storage gate",
                                      f"storage_{spice.tag(pmos)}"))
            gate = self.comparator_gate[corner.name]
            self.comparator_cin[corner.name] = gate + drains + wiring
            self.say(f"{corner.name:<8} pair {gate * 1e15:5.2f}  drains {drains * 1e15:5.2f}  "
                     f"wiring {wiring * 1e15:5.1f}  total "
                     f"{self.comparator_cin[corner.name] * 1e15:6.2f}")

    # ------------------------------------------------------------ coupling ---

    def set_coupling(self, units):
        """Chp of units a side, with its division and gate capacitance at every corner."""
        caps = self.spec["capacitors"]
        top, plate = caps["top_fraction"], caps["comparator_plate_f"]
        self.coupling_units = units
        self.coupling_c, self.gate_c, self.division = {}, {}, {}
        for name in self.corners:
            chp = units * self.units[name]
            self.coupling_c[name] = chp
            self.gate_c[name] = chp * (1 + top) + plate + self.comparator_cin[name]
            self.division[name] = (chp + plate) / self.gate_c[name]

    def hold(self, name="ff_hot"):
        """Common-mode droop of the gates and the drift of the trip point over one
        wake-up at one corner, the drift referred to the OTA output.

        While waiting, each gate-side gate holds half the threshold, shrunk by the
        division, across its off channel, and that current is wholly differential.
        """
        tracking = self.spec["operation"]["tracking_s"]
        held = self.storage_conductance[name] * self.spec["converter"]["threshold_v"] * \
            self.division[name] / 2
        common = -self.storage_net * tracking / self.gate_c[name]
        drift = (self.bounds["droop_differential"] * abs(self.storage_net) + held) * \
            tracking / self.gate_c[name] / self.division[name]
        return common, held, drift

    def coupling(self):
        """Least Chp that keeps the division and the hold drift, in routable counts."""
        bounds = self.bounds
        least, most = bounds["least_division"], bounds["hold_drift_v"]
        division_units = drift_units = None
        for units in range(1, CHP_MOST + 1):
            self.set_coupling(units)
            if division_units is None and min(self.division.values()) >= least:
                division_units = units
            if drift_units is None and abs(self.hold()[2]) <= most:
                drift_units = units
            if division_units and drift_units:
                break
        if division_units is None or drift_units is None:
            self.miss(f"no Chp of up to {CHP_MOST} units a side keeps a division of {least} "
                      f"and a hold drift of {most * 1e3:g} mV")
        units = routable(max(division_units or CHP_MOST, drift_units or CHP_MOST))
        self.set_coupling(units)
        common, held, drift = self.hold()
        tracking = self.spec["operation"]["tracking_s"]
        self.coupling_tau = {name: self.gate_c[name] / self.storage_conductance[name]
                             if self.storage_conductance[name] > 0 else math.inf
                             for name in self.corners}
        caps = self.spec["capacitors"]
        spare = min((self.coupling_c[name] + caps["comparator_plate_f"]) / least -
                    self.gate_c[name] for name in self.corners)
        self.say("")
        self.say(f"{f'Chp for a division of {least:g}':<29}{division_units or '-':>8} units  "
                 f"(with {caps['comparator_plate_f'] * 1e15:.0f} fF from each gate to its own "
                 "bottom plate)")
        self.say(f"Chp for the hold drift       {drift_units or '-':>8} units")
        self.say(f"Chp                          {units:8d} units a side  (least {CHP_LEAST}, "
                 f"in steps of {CHP_STEP})")
        for name in self.corners:
            self.say(f"{name:<8} Chp {self.coupling_c[name] * 1e15:6.1f} fF  gate "
                     f"{self.gate_c[name] * 1e15:6.1f} fF  division {self.division[name]:.4f}  "
                     f"hold time constant {self.coupling_tau[name]:.3g} s")
            if self.division[name] < least:
                self.miss(f"Chp division {self.division[name]:.4f} at {name} is below {least}")
        self.say(f"gate capacitance to spare    {spare * 1e15:+8.1f} fF  (more wiring than this "
                 f"takes the division below {least:g})")
        self.say(f"common-mode droop            {common * 1e3:+8.2f} mV at the gates in "
                 f"{tracking * 1e3:.0f} ms at ff_hot")
        self.say(f"off channel at ff_hot        {self.storage_conductance['ff_hot'] * 1e12:8.4f} "
                 f"pS, {held * 1e15:.2f} fA with the waiting signal across")
        self.say(f"trip-point drift             {drift * 1e3:8.2f} mV at the OTA output  "
                 f"({self.bounds['droop_differential'] * 100:.0f} % of the droop and the off "
                 f"channel, bound {most * 1e3:g} mV)")
        if abs(drift) > most:
            self.miss(f"comparator hold drift {drift * 1e3:.2f} mV exceeds {most * 1e3:g} mV")

    # ----------------------------------------------- offset and trip point ---

    def stored_offset(self):
        """Residual offset sigma after the storage at every corner.

        The preamp's own offset is left over one plus its gain, and the output
        stage's (pair, two PMOS mirrors, NMOS sink) is divided by the gain.
        """
        _, unit = self.comparator_bias()
        tail = unit * drawn.BIAS_FINGERS["tail"]
        stage = unit * drawn.BIAS_FINGERS["s2"]
        pair, load = drawn_device(drawn.PAIR), drawn_device(drawn.LOAD)
        second, mirror, sink = (drawn_device(drawn.SECOND), drawn_device(drawn.SECOND_P),
                                drawn_device(drawn.SECOND_N))
        bound = self.bounds["stored_sigma_v"]
        self.stored_sigma = {}
        self.say("")
        self.say("offset sigma (mV): preamp and output stage unstored, residual at the gates "
                 "and at the OTA output")
        for name in self.corners:
            p = pair_point(pair, name, tail / 2, self.vcm)
            l = point(load, name, tail / 2)
            s = pair_point(second, name, stage / 2, self.vcm)
            m = point(mirror, name, stage / 2)
            k = point(sink, name, stage / 2)
            preamp = math.sqrt(2 * pelgrom(pair) ** 2 + 2 * (l.gm / p.gm * pelgrom(load)) ** 2)
            output = math.sqrt(2 * pelgrom(second) ** 2 +
                               4 * (m.gm / s.gm * pelgrom(mirror)) ** 2 +
                               2 * (k.gm / s.gm * pelgrom(sink)) ** 2)
            gain = self.preamp_gain[name]
            gates = math.hypot(preamp / (1 + gain), output / gain)
            self.stored_sigma[name] = gates / self.division[name]
            self.say(f"{name:<8} preamp {preamp * 1e3:5.2f}  output stage {output * 1e3:5.2f}  "
                     f"gates {gates * 1e3:5.2f}  OTA output {self.stored_sigma[name] * 1e3:5.2f}")
        worst = max(self.stored_sigma, key=self.stored_sigma.get)
        if self.stored_sigma[worst] > bound:
            self.miss(f"stored comparator offset sigma {self.stored_sigma[worst] * 1e3:.2f} mV "
                      f"at the OTA output at {worst} exceeds {bound * 1e3:g} mV: the output "
                      "stage's offset over the preamp gain dominates")

    def taps(self):
        """Trip point of the tap difference, the same at every corner."""
        count, tap = drawn.THRESHOLD
        share = (count - 2 * tap) / count
        target = self.spec["converter"]["threshold_v"]
        tolerance = self.bounds["threshold_tolerance_v"]
        self.trip = {name: share * self.reference for name in self.corners}
        self.say("")
        self.say(f"taps                         {tap} of {count} units from each end, "
                 f"{share:.4f} of the {self.reference * 1e3:.2f} mV at the cell")
        self.say("trip points                  " + "   ".join(
            f"{name} +/-{value * 1e3:5.2f} mV" for name, value in self.trip.items()))
        for name, value in self.trip.items():
            if abs(value - target) > tolerance:
                self.miss(f"trip point {value * 1e3:.2f} mV at {name} is more than "
                          f"{tolerance * 1e3:g} mV from {target * 1e3:g} mV")

    # --------------------------------------------------- current and delay ---

    def comparator_current(self):
        """Current of one comparator with its bias in each state, from its schematic.

        comparator_netlist draws fe_comparator with the sizes and returns its
        unrouted netlist. It is handed in by the caller, because the cells stand
        above the sizing and the sizing does not import them.
        """
        if self.comparator_netlist is None:
            raise SizingError("the comparator current needs the drawn comparator's netlist")
        subcircuit = self.comparator_netlist(self.comparator_sizes())
        ibias, _ = self.comparator_bias()
        step = self.spec["converter"]["threshold_v"] + self.spec["timing"]["overdrive_v"]
        source = self.spec["operation"]["source_ohm"]
        calls = [(subcircuit, name, ibias, self.vcm, self.applied, source, step)
                 for name in self.corners]
        self.prefetch(spice.comparator_current, calls)
        bound = self.spec["bias"]["comparator_a"]
        self.comparator_amps = {}
        self.say("")
        self.say(f"current with its bias (ngspice on the schematic, ideal {ibias * 1e9:.0f} nA "
                 f"into ibias, {step * 1e3:.0f} mV to trip)")
        for call in calls:
            name = call[1]
            found = self.measure(spice.comparator_current, *call)
            self.comparator_amps[name] = found
            self.say(f"{name:<8} " + "  ".join(f"{state} {value * 1e9:6.0f} nA"
                                               for state, value in found.items()))
            for state, value in found.items():
                if value > bound:
                    self.miss(f"one comparator draws {value * 1e9:.0f} nA {state} at {name}, "
                              f"above {bound * 1e9:.0f} nA")

    def comparator_delay(self):
        timing = self.spec["timing"]
        comparator = timing["drawn_comparator_s"]
        self.loop_delay = comparator + timing["phase_s"] + timing["nonoverlap_s"]
        self.say("")
        self.say(f"comparator delay             {comparator * 1e9:8.1f} ns  (slowest corner, "
                 f"bound {timing['comparator_s'] * 1e9:.0f} ns)")
        self.say(f"loop delay                   {self.loop_delay * 1e9:8.1f} ns  (with the "
                 f"phase generator and gap, bound {timing['loop_delay_max_s'] * 1e9:.0f} ns)")
        if comparator > timing["comparator_s"]:
            self.miss(f"comparator delay {comparator * 1e9:.0f} ns exceeds "
                      f"{timing['comparator_s'] * 1e9:.0f} ns")
        if self.loop_delay > timing["loop_delay_max_s"]:
            self.miss(f"loop delay {self.loop_delay * 1e9:.0f} ns exceeds "
                      f"{timing['loop_delay_max_s'] * 1e9:.0f} ns")


def routable(units):
    """Chp count a side that cap_array can draw and the router can reach."""
    return max(CHP_LEAST, math.ceil(units / CHP_STEP) * CHP_STEP)
