# ----------------------------------------------------------------------------
# ota.py   telescopic OTA core and auxiliary nulling pair
# ----------------------------------------------------------------------------
import itertools
import math

from . import ota_spice, spice
from .inputs import SizingError
from .points import describe, device, pair_point, pelgrom, point, total_width

SHIFT_RESERVE = 0.005      # V of headroom kept for the summing nodes' leakage shift
SAMPLES       = 40
SEED          = 1

REASONS = {
    "tail":       "the input pair's VGS is largest at ss_cold and leaves the tail only what "
                  "the common mode does not take",
    "input pair": "the pair and its cascode share the pair's own VGS, which is least at ff_hot",
    "n cascode":  "it shares the pair's VGS with the input pair",
    "p cascode":  "the PMOS side has only VDD minus the common mode, least at 1.14 V",
    "p load":     "it shares that span with the PMOS cascode",
    "aux pair":   "its drain is the main pair's drain while its gate moves with the null",
    "aux tail":   "the auxiliary gates sit below the common mode by half the null swing",
}


class OtaSizing:
    # --------------------------------------------------- load and feedback ---

    def comparator_load(self, corner):
        """Load of one comparator on one OTA output: Chp in series with the rest of
        its gate, and the bottom plate of Chp, which faces the OTA.

        The drawn comparator's input, measured differentially, also carries its
        plate switches, their wiring and the preamp's Miller capacitance, so the
        larger of the two is taken.
        """
        caps = self.spec["capacitors"]
        chp = self.coupling_c[corner] + caps["comparator_plate_f"]
        rest = self.gate_c[corner] - chp
        model = chp * rest / (chp + rest) + caps["bottom_fraction"] * self.coupling_c[corner]
        return max(model, caps["comparator_input_f"])

    def ota_load(self, corner, own=None):
        """Capacitance at each OTA output besides the feedback network.

        own is that of the OTA's drawn devices on the output; without it the
        sized core and release gates are taken.
        """
        caps = self.spec["capacitors"]
        own = self.own_output[corner] if own is None else own
        count = self.spec["comparator"]["count"]
        return own + caps["output_wiring_f"] + count * self.comparator_load(corner)

    def feedback(self, corner, pair, own=None, load=None):
        caps = self.spec["capacitors"]
        unit = self.units[corner]
        c1, cf, c2 = unit * caps["c1_units"], unit * caps["cf_units"], unit * caps["c2_units"]
        top = caps["top_fraction"] * (c1 + cf + c2)
        beta = cf / (cf + c1 + c2 + pair.cgg + top)
        load = (self.ota_load(corner, own) if load is None else load) + (1 - beta) * cf
        return beta, load, load / (beta * pair.gm)

    def drain_caps(self, entries, levels, label):
        """Drain capacitance of each entry at each corner, from one AC run a corner.

        levels(entry, name) gives the DC levels of the entry's terminals.
        """
        found = {}
        for corner in self.per_corner():
            items = [(entry, levels(entry, corner.name), "d") for entry in entries]
            values = self.measure(spice.capacitances, corner.name, items,
                                  f"{label} drain capacitance", label)
            for entry, value in zip(entries, values):
                found[(entry["l"], total_width(entry), corner.name)] = value
        return found

    # ---------------------------------------------------------------- core ---

    def ota(self):
        """Input pair, cascodes, loads and tail from settling, headroom and gain.

        Settling counts the drain capacitance of the cascodes on the output, so
        wide PMOS, which gain headroom in weak inversion, pay for it in speed.
        """
        bias, bounds = self.spec["bias"], self.bounds
        main = bias["ota_tail_a"] / 2
        aux = bias["aux_tail_a"] / 2
        branch = main + aux
        vcm = self.vcm
        headroom = bounds["headroom_v"]
        # a dB above the bound leaves room for the auxiliary pair on the drains
        target = 10 ** ((bounds["ota_gain_db"] + 1) / 20)

        pairs = [device(self.kinds["input_pair"], total, l)
                 for l in (0.5, 1.0) for total in (16, 24, 32, 48, 64)]
        ncascodes = [device(self.kinds["n_cascode"], total, l)
                     for l in (0.35, 0.5, 1.0) for total in (8, 16, 32, 64)]
        pmos = [device(self.kinds["p_load"], total, l)
                for l in (0.5, 1.0, 2.0, 4.0) for total in (16, 32, 64, 128, 160, 256, 320)]
        tails = [device(self.kinds["tail"], total, l)
                 for l in (1.0, 2.0, 4.0) for total in (16, 32, 64, 128)]

        # PMOS whose current density lies within the tables at every corner
        loads, cascodes, inside = {}, {}, []
        for entry in pmos:
            try:
                for name, corner in self.corners.items():
                    key = (entry["l"], total_width(entry), name)
                    body = min((corner.vdd - vcm) / 2, 0.6)
                    loads[key] = point(entry, name, branch)
                    cascodes[key] = point(entry, name, branch, body)
            except SizingError:
                continue
            inside.append(entry)
        pmos = inside
        tail_points = {(entry["l"], total_width(entry), name):
                       point(entry, name, bias["ota_tail_a"]) for entry in tails
                       for name in self.corners}

        # drain capacitance of the cascodes near their drawn levels
        def p_levels(entry, name):
            vdd = self.corners[name].vdd
            source = vdd - (vdd - vcm) / 2
            gate = source - cascodes[(entry["l"], total_width(entry), name)].vgs
            return {"d": vcm, "g": gate, "s": source, "b": vdd}

        n_source = vcm - 0.25

        def n_levels(entry, name):
            gate = n_source + point(entry, name, branch, n_source).vgs
            return {"d": vcm, "g": gate, "s": n_source, "b": 0.0}

        p_caps = self.drain_caps(pmos, p_levels, "p_cascodes")
        n_caps = self.drain_caps(ncascodes, n_levels, "n_cascodes")

        points = {id(pair): {name: pair_point(pair, name, main, vcm) for name in self.corners}
                  for pair in pairs}
        best = None
        for pair in pairs:
            pair_points = points[id(pair)]
            sources = {name: vcm - pair_points[name].vgs for name in self.corners}
            for ncas in ncascodes:
                ncas_points = {}
                for name in self.corners:
                    drain = sources[name] + pair_points[name].vdsat + headroom
                    ncas_points[name] = point(ncas, name, branch, drain)
                for load, cascode in itertools.product(pmos, pmos):
                    if not self.load_reference_fits(load, cascode, branch):
                        continue
                    load_points = {name: loads[(load["l"], total_width(load), name)]
                                   for name in self.corners}
                    cascode_points = {name: cascodes[(cascode["l"], total_width(cascode), name)]
                                      for name in self.corners}
                    gains = {}
                    for name in self.corners:
                        p, n = pair_points[name], ncas_points[name]
                        conductance = p.gds / n.gm_gds + \
                            load_points[name].gds / cascode_points[name].gm_gds
                        gains[name] = p.gm / conductance
                    if min(gains.values()) < target:
                        continue
                    taus = {}
                    for name in self.corners:
                        own = p_caps[(cascode["l"], total_width(cascode), name)] + \
                            n_caps[(ncas["l"], total_width(ncas), name)]
                        taus[name] = self.feedback(name, pair_points[name], own)[2]
                    slowest = max(taus.values())
                    fast = slowest <= bounds["settle_tau_s"]
                    for tail in tails:
                        margins = []
                        for name, corner in self.corners.items():
                            t = tail_points[(tail["l"], total_width(tail), name)]
                            n_slack = (vcm - sources[name]) - pair_points[name].vdsat - \
                                ncas_points[name].vdsat - 2 * headroom
                            p_slack = (corner.vdd - vcm) - load_points[name].vdsat - \
                                cascode_points[name].vdsat - 2 * headroom
                            t_slack = sources[name] - t.vdsat - headroom
                            margins += [n_slack / 2, p_slack / 2, t_slack]
                        area = sum(total_width(entry) * entry["l"] * count for entry, count in
                                   ((pair, 2), (ncas, 2), (load, 2), (cascode, 2), (tail, 1)))
                        least = min(margins)
                        # Headroom first, with a reserve for the leakage shift of the
                        # summing nodes, then settling. Time constants within a tenth of
                        # the bound count as equal, so that the larger margin decides
                        # between them, and then the faster and the smaller.
                        steps = math.ceil(slowest / bounds["settle_tau_s"] * 10)
                        score = (least >= SHIFT_RESERVE, fast, 0 if fast else -steps,
                                 round(least, 3), -round(slowest * 1e9, 1), -area)
                        if best is None or score > best[0]:
                            best = (score, pair, ncas, load, cascode, tail, gains, taus)
        if best is None:
            raise SizingError("no OTA candidate reaches the gain bound")
        _, pair, ncas, load, cascode, tail, gains, taus = best
        cascode = dict(cascode, device=self.kinds["p_cascode"])
        self.sizes.update(input_pair=pair, n_cascode=ncas, p_load=load, p_cascode=cascode,
                          tail=tail)
        self.own_output = {name: p_caps[(cascode["l"], total_width(cascode), name)] +
                           n_caps[(ncas["l"], total_width(ncas), name)]
                           for name in self.corners}
        self.core_output = dict(self.own_output)
        self.gains = gains
        self.taus = taus

    def load_reference_fits(self, load, cascode, branch):
        """The loads copy a reference of a multiple of 4 of their own fingers at one
        unit of ibias, drawn with a replica cascode of the same L. The cascodes stay
        within a quarter of the loads' width, because their drains and gate bus sit
        on the outputs."""
        fingers = load["fingers"] * self.spec["bias"]["ibias_a"] / branch
        if abs(fingers - round(fingers)) > 0.01 * fingers or round(fingers) % 4:
            return False
        return cascode["l"] == load["l"] and 4 * total_width(cascode) <= total_width(load)

    def ota_points(self, name, pair=None, shift=0.0):
        """Operating points of the stack at one corner, with the cascode split evenly."""
        bias, headroom = self.spec["bias"], self.bounds["headroom_v"]
        corner = self.corners[name]
        main = bias["ota_tail_a"] / 2
        branch = main + bias["aux_tail_a"] / 2
        vcm = self.vcm
        pair = pair or self.sizes["input_pair"]
        gate = vcm + shift
        found = {"input_pair": pair_point(pair, name, main, gate)}
        source = gate - found["input_pair"].vgs
        drain = source + found["input_pair"].vdsat + headroom
        found["n_cascode"] = point(self.sizes["n_cascode"], name, branch, drain)
        found["p_load"] = point(self.sizes["p_load"], name, branch)
        found["p_cascode"] = point(self.sizes["p_cascode"], name, branch,
                                   min((corner.vdd - vcm) / 2, 0.6))
        found["tail"] = point(self.sizes["tail"], name, bias["ota_tail_a"])

        n_slack = (vcm - source) - found["input_pair"].vdsat - found["n_cascode"].vdsat - \
            2 * headroom
        p_slack = (corner.vdd - vcm) - found["p_load"].vdsat - found["p_cascode"].vdsat - \
            2 * headroom
        vds = {"tail": source,
               "input_pair": found["input_pair"].vdsat + headroom + n_slack / 2,
               "n_cascode": found["n_cascode"].vdsat + headroom + n_slack / 2,
               "p_cascode": found["p_cascode"].vdsat + headroom + p_slack / 2,
               "p_load": found["p_load"].vdsat + headroom + p_slack / 2}
        return found, vds, source

    def gain(self, found, aux=None):
        p, n = found["input_pair"], found["n_cascode"]
        drain = p.gds + (aux.gds if aux else 0.0)
        conductance = drain / n.gm_gds + found["p_load"].gds / found["p_cascode"].gm_gds
        return p.gm / conductance

    def pelgrom_offset(self):
        pair, load = self.sizes["input_pair"], self.sizes["p_load"]
        n, p = pelgrom(pair), pelgrom(load)
        found, _, _ = self.ota_points("tt")
        ratio = found["p_load"].gm / found["input_pair"].gm
        return math.sqrt(2 * n ** 2 + 2 * (p * ratio) ** 2)

    # ------------------------------------------------------------ aux pair ---

    def aux_pair(self, offset_3sigma):
        """Auxiliary pair and tail of the least gm ratio that keep gain and headroom.

        Every error held on the auxiliary gates (droop, frozen noise, injection)
        reaches the summing nodes times gm_aux / gm_main, so the pair is the
        weakest that still reaches the auxiliary gain at the null with 3 dB to spare.
        """
        bias, bounds = self.spec["bias"], self.bounds
        aux = bias["aux_tail_a"] / 2
        target = 10 ** ((bounds["aux_gain_db"] + 3) / 20)
        tails = [device(self.kinds["tail"], total, l)
                 for l in (1.0, 2.0, 4.0) for total in (4, 8, 16, 32)]
        stacks = {name: self.ota_points(name) for name in self.corners}
        best = None
        for l, total in itertools.product((0.5, 1.0, 2.0, 4.0), (1.0, 2.0, 4.0, 8.0, 16.0)):
            entry = device(self.kinds["aux_pair"], total, l)
            worst, swing, ratio = math.inf, 0.0, 0.0
            for name, (found, vds, source) in stacks.items():
                try:
                    own = pair_point(entry, name, aux, self.vcm)
                except SizingError:
                    worst = -math.inf
                    break
                share = found["input_pair"].gm * offset_3sigma / bias["aux_tail_a"]
                if share >= 0.5:
                    worst = -math.inf
                    break
                path = own.gm / found["input_pair"].gm * self.gain(found, own) * (1 - share ** 2)
                worst = min(worst, path / target)
                swing = max(swing, 2 / own.gm_id * math.atanh(share))
                ratio = max(ratio, own.gm / found["input_pair"].gm)
            if worst < 1:
                continue
            self.sizes["aux_pair"] = entry
            pair_margin = min(self.aux_pair_margin(name, swing / 2) for name in self.corners)
            for tail in tails:
                margin = min(pair_margin, *(self.aux_tail_margin(name, tail, swing / 2)
                                            for name in self.corners))
                area = total * l + total_width(tail) * tail["l"]
                score = (margin >= 0, -round(ratio, 3) if margin >= 0 else margin, -area)
                if best is None or score > best[0]:
                    best = (score, entry, tail)
        if best is None:
            raise SizingError("no auxiliary pair reaches the auxiliary gain bound")
        self.sizes["aux_pair"], self.sizes["aux_tail"] = best[1], best[2]

    def aux_pair_margin(self, name, swing):
        """Headroom of the auxiliary pair with its gate raised by swing."""
        found, vds, source = self.ota_points(name)
        own = pair_point(self.sizes["aux_pair"], name, self.spec["bias"]["aux_tail_a"] / 2,
                         self.vcm + swing)
        drain = source + vds["input_pair"]
        return drain - (self.vcm + swing - own.vgs) - own.vdsat - self.bounds["headroom_v"]

    def aux_tail_margin(self, name, entry, swing=0.0):
        own = pair_point(self.sizes["aux_pair"], name, self.spec["bias"]["aux_tail_a"] / 2,
                         self.vcm - swing)
        source = self.vcm - swing - own.vgs
        found = point(entry, name, self.spec["bias"]["aux_tail_a"])
        return source - found.vdsat - self.bounds["headroom_v"]

    # -------------------------------------------------------------- report ---

    def report_ota(self):
        self.section("4. OTA core")
        self.say("The input pair, cascodes, loads and tail are the set with the largest least "
                 "headroom among those that reach 1 dB above the gain bound and meet the "
                 "settling bound, or settle fastest where none does, from the tables with "
                 "body effect.")
        for role in ("input_pair", "n_cascode", "p_cascode", "p_load", "tail"):
            self.say(f"{role:<12} {describe(self.sizes[role])}")
        self.say("")
        self.gain_table = {}
        for name in self.corners:
            found, _, _ = self.ota_points(name)
            aux = pair_point(self.sizes["aux_pair"], name, self.spec["bias"]["aux_tail_a"] / 2,
                             self.vcm) if "aux_pair" in self.sizes else None
            beta, load, tau = self.feedback(name, found["input_pair"])
            gain = self.gain(found, aux)
            self.gain_table[name] = gain
            self.taus[name] = tau
            pair = found["input_pair"]
            self.say(f"{name:<8} gm {pair.gm * 1e6:5.1f} uS  gm/ID {pair.gm_id:4.1f}  "
                     f"VGS {pair.vgs:5.3f} V  beta {beta:6.4f}  load {load * 1e15:5.1f} fF  "
                     f"tau {tau * 1e9:5.1f} ns  gain {20 * math.log10(gain):5.1f} dB")
        self.say("")
        self.say("load of each output (fF): drawn devices (cascodes, release gates), wiring, "
                 f"{self.spec['comparator']['count']} comparators, and Cf in series with the "
                 "summing node")
        for name in self.corners:
            beta, load, _ = self.feedback(name, self.ota_points(name)[0]["input_pair"])
            comparators = self.spec["comparator"]["count"] * self.comparator_load(name)
            self.say(f"{name:<8} devices {self.own_output[name] * 1e15:6.1f}  wiring "
                     f"{self.spec['capacitors']['output_wiring_f'] * 1e15:6.1f}  comparators "
                     f"{comparators * 1e15:6.1f}  feedback "
                     f"{(load - self.ota_load(name)) * 1e15:6.1f}")
        for name in self.corners:
            gain, tau = self.gain_table[name], self.taus[name]
            if 20 * math.log10(gain) < self.bounds["ota_gain_db"]:
                self.miss(f"OTA gain {20 * math.log10(gain):.1f} dB at {name} is below "
                          f"{self.bounds['ota_gain_db']:g} dB")
            if tau > self.bounds["settle_tau_s"]:
                self.miss(f"settling time constant {tau * 1e9:.0f} ns at {name} exceeds "
                          f"{self.bounds['settle_tau_s'] * 1e9:.0f} ns: the pair's gm is "
                          "bound by the tail current of the budget and weak inversion, and "
                          "the comparators' Chp and the wiring load the output")

    def report_aux(self, montecarlo):
        bias, bounds = self.spec["bias"], self.bounds
        main = bias["ota_tail_a"] / 2
        self.section("5. Auxiliary nulling pair and offset")
        for role in ("aux_pair", "aux_tail"):
            self.say(f"{role:<12} {describe(self.sizes[role])}")
        if montecarlo:
            spread = spice.offset_montecarlo(self.sizes["input_pair"], self.sizes["p_load"],
                                             main, "tt", SAMPLES, SEED, self.vcm)
            sigma, mean, source = spread.sigma, spread.mean, f"{SAMPLES}-sample ngspice run"
        else:
            sigma, mean, source = self.pelgrom_offset(), 0.0, "kit VT mismatch, by Pelgrom"
        offset = abs(mean) + 3 * sigma
        self.figures["offset_sigma_v"] = sigma
        self.say(f"main offset                  mean {mean * 1e3:+.2f} mV, sigma "
                 f"{sigma * 1e3:.2f} mV, 3 sigma {offset * 1e3:.2f} mV ({source}, seed {SEED})")
        self.say(f"Pelgrom estimate             sigma {self.pelgrom_offset() * 1e3:.2f} mV")
        worst_residue, widest = 0.0, 0.0
        for name in self.corners:
            found, _, _ = self.ota_points(name)
            own = pair_point(self.sizes["aux_pair"], name, bias["aux_tail_a"] / 2, self.vcm)
            share = found["input_pair"].gm * offset / bias["aux_tail_a"]
            path = own.gm / found["input_pair"].gm * self.gain(found, own)
            nulled = path * max(1 - share ** 2, 0.0)
            swing = 2 / own.gm_id * math.atanh(min(share, 0.999))
            widest = max(widest, swing)
            residue = offset / (1 + nulled)
            worst_residue = max(worst_residue, residue)
            self.say(f"{name:<8} gm_aux {own.gm * 1e6:5.2f} uS  gm/ID {own.gm_id:4.1f}  "
                     f"path gain {20 * math.log10(path):5.1f} dB, {20 * math.log10(nulled):5.1f}"
                     f" dB at the null  aux input {swing * 1e3:5.1f} mV  residue "
                     f"{residue * 1e6:6.1f} uV")
            if 20 * math.log10(nulled) < bounds["aux_gain_db"]:
                self.miss(f"auxiliary path gain {20 * math.log10(nulled):.1f} dB at the null "
                          f"at {name} is below {bounds['aux_gain_db']:g} dB")
            if share >= 0.7:
                self.miss(f"the null at {name} takes {share * 100:.0f} % of the auxiliary tail")
        self.figures["null_swing_v"] = widest
        self.figures["residue_v"] = worst_residue
        if worst_residue > bounds["null_residue_v"]:
            self.miss(f"nulled residue {worst_residue * 1e3:.3f} mV exceeds "
                      f"{bounds['null_residue_v'] * 1e3:.1f} mV")
        self.ota_check(montecarlo)

    def ota_check(self, montecarlo):
        """Transistor-level gains with ideal biases, against the table figures."""
        if not montecarlo:
            return
        sizes = self.ota_sizes()
        self.say("")
        self.say("ngspice with ideal cascode biases and common-mode servo:")
        for corner in self.per_corner():
            result = ota_spice.telescopic_ota(sizes, corner)
            table = 20 * math.log10(self.gain_table[corner.name])
            least = min(entry["vds"] - entry["vdsat_gm_id"]
                        for entry in result["devices"].values())
            self.say(f"{corner.name:<8} gain {result['main_gain_db']:5.1f} dB (tables "
                     f"{table:5.1f})  aux gain {result['aux_gain_db']:5.1f} dB  least VDS - "
                     f"2/(gm/ID) {least:+.3f} V")
        nulled = ota_spice.nulled_residue(sizes, "tt", SAMPLES, SEED)
        residue = abs(nulled["residue"].mean) + 3 * nulled["residue"].sigma
        self.say(f"nulled residue, {SAMPLES} samples at tt: mean "
                 f"{nulled['residue'].mean * 1e6:+.1f} uV, sigma "
                 f"{nulled['residue'].sigma * 1e6:.1f} uV, 3 sigma {residue * 1e6:.1f} uV "
                 f"(offset sigma {nulled['offset'].sigma * 1e3:.2f} mV)")

    def ota_sizes(self):
        bias = self.spec["bias"]
        sizes = {role: dict(self.sizes[role]) for role in
                 ("input_pair", "aux_pair", "n_cascode", "p_cascode", "p_load", "tail",
                  "aux_tail")}
        sizes.update(main_tail_a=bias["ota_tail_a"], aux_tail_a=bias["aux_tail_a"],
                     vcm_v=self.vcm)
        return sizes

    def report_headroom(self):
        headroom = self.bounds["headroom_v"]
        self.section("9. Headroom (VDS - 2/(gm/ID)), every corner")
        self.say("The cascode biases are taken to split each side's slack evenly, which the bias "
                 "circuits of fe_ota must track. ff_hot is also given with the summing nodes "
                 "after their leakage shift.")
        rows = [(name, self.corners[name], 0.0) for name in self.corners]
        rows.append(("ff_hot+leak", self.hot, self.shifts["summing node"]))
        swing = self.figures["null_swing_v"] / 2 + abs(self.shifts["auxiliary gate"])
        for label, corner, shift in rows:
            found, vds, source = self.ota_points(corner.name, shift=shift)
            margins = {"tail": vds["tail"] - found["tail"].vdsat,
                       "input pair": vds["input_pair"] - found["input_pair"].vdsat,
                       "n cascode": vds["n_cascode"] - found["n_cascode"].vdsat,
                       "p cascode": vds["p_cascode"] - found["p_cascode"].vdsat,
                       "p load": vds["p_load"] - found["p_load"].vdsat}
            aux_current = self.spec["bias"]["aux_tail_a"] / 2
            own = pair_point(self.sizes["aux_pair"], corner.name, aux_current, self.vcm + swing)
            aux_source = self.vcm + swing - own.vgs
            drain = source + vds["input_pair"]
            margins["aux pair"] = drain - aux_source - own.vdsat
            margins["aux tail"] = headroom + self.aux_tail_margin(corner.name,
                                                                   self.sizes["aux_tail"], swing)
            self.say(f"{label:<12} " + "  ".join(f"{name} {value:+.3f}"
                                                  for name, value in margins.items()))
            for name, value in margins.items():
                if value < headroom - 1e-4:
                    self.miss(f"{name} headroom {value:.3f} V at {label} is below "
                              f"{headroom} V: {REASONS[name]}")
        self.say(f"auxiliary gates moved by {swing * 1e3:.1f} mV (half the null swing and the "
                 "gate leakage shift)")
