# ----------------------------------------------------------------------------
# frontend.py   hand sizing of the tracking front end
# ----------------------------------------------------------------------------
import concurrent.futures
import math

from . import spice
from .comparator import CHP_MOST, ComparatorSizing, routable
from .gmid import corners
from .inputs import SPEC, SizingError, load_spec, mim_terms, passives, read_sizes, unit_cap
from .loop import LoopSizing
from .network import NetworkSizing
from .ota import OtaSizing
from .points import drawn_device, pair_point, point
from .report import ReportText, off_current
from .switches import OXIDE_F, SwitchSizing

# names that the tests and run scripts import from here
__all__ = ["CHP_MOST", "OXIDE_F", "SPEC", "Design", "Report", "SizingError", "drawn_device",
           "load_spec", "mim_terms", "off_current", "pair_point", "passives", "point",
           "read_sizes", "routable", "unit_cap"]


class Design(ComparatorSizing, OtaSizing, SwitchSizing, NetworkSizing, LoopSizing):
    def __init__(self, spec, comparator_netlist=None):
        self.spec = spec
        self.comparator_netlist = comparator_netlist
        self.corners = corners()
        for name in ("tt", "ss_cold", "ff_hot"):
            if name not in self.corners:
                raise SizingError(f"the limits name no corner {name}")
        self.bounds = spec["bounds"]
        self.kinds = spec["devices"]
        self.vcm = spec["levels"]["vcm_v"]
        self.sizes = {}
        self.figures = {}
        self.runs = {}
        self.misses = []
        self.lines = []

    def measure(self, function, *args):
        """One ngspice figure, run once per set of arguments."""
        key = (function.__name__, repr(args))
        if key not in self.runs:
            self.runs[key] = function(*args)
        return self.runs[key]

    def prefetch(self, function, calls):
        """Run the calls of function not yet measured, on spice.WORKERS processes."""
        missing = list({(function.__name__, repr(args)): args for args in calls
                        if (function.__name__, repr(args)) not in self.runs}.items())
        if not missing:
            return
        with concurrent.futures.ProcessPoolExecutor(min(spice.WORKERS, len(missing))) as pool:
            results = pool.map(function, *zip(*(args for _, args in missing)))
            for (key, _), result in zip(missing, results):
                self.runs[key] = result

    # --------------------------------------------------------- report text ---

    def section(self, title):
        self.lines.extend(["", title, "-" * len(title)])

    def say(self, text):
        self.lines.append(text)

    def miss(self, text):
        self.misses.append(text)

    def per_corner(self):
        return self.corners.values()

    @property
    def hot(self):
        return self.corners["ff_hot"]

    @property
    def cold(self):
        return self.corners["ss_cold"]

    # ------------------------------------------------------------- scaling ---

    def scaling(self):
        conv, caps, bias = self.spec["converter"], self.spec["capacitors"], self.spec["bias"]
        source = self.spec["operation"]["source_ohm"]
        lsb = conv["full_scale_vpp"] / 2 ** conv["bits"]
        ratio = caps["c2_units"] / caps["c1_units"]
        if not math.isclose(caps["c1_units"] / caps["cf_units"], conv["gain_k"]):
            self.miss(f"C1/Cf = {caps['c1_units'] / caps['cf_units']:g} differs from "
                      f"k = {conv['gain_k']:g}")
        plates = lsb / ratio
        drop = 2 * bias["divider_a"] * source
        self.reference = plates
        self.applied = plates + drop
        self.output_lsb = plates * caps["c2_units"] / caps["cf_units"]
        self.section("1. Scaling")
        self.say(f"input LSB                    {lsb * 1e3:8.3f} mV")
        self.say(f"C2 / C1                      {ratio:8.5f}")
        self.say(f"reference at bottom plates   {plates * 1e3:8.2f} mV  (input LSB / (C2/C1))")
        self.say(f"output LSB                   {self.output_lsb * 1e3:8.2f} mV  "
                 "(C2/Cf times the reference)")
        self.say(f"divider drop in the sources  {drop * 1e3:8.2f} mV  "
                 f"({bias['divider_a'] * 1e9:.0f} nA through two {source / 1e3:.0f} kOhm)")
        self.say(f"reference to apply           {(plates + drop) * 1e3:8.2f} mV")
        if abs(plates - conv["reference_v"]) > 1e-6:
            self.miss(f"reference {plates * 1e3:.2f} mV differs from the stated "
                      f"{conv['reference_v'] * 1e3:.2f} mV")

    def capacitors(self):
        caps = self.spec["capacitors"]
        self.units = {}
        self.section("2. Capacitors (kit area and growth terms)")
        for corner in self.per_corner():
            unit = unit_cap(caps["unit_um"], passives(corner.name))
            self.units[corner.name] = unit
            self.say(f"{corner.name:<8} unit {unit * 1e15:6.2f} fF   "
                     f"C1 {unit * caps['c1_units'] * 1e15:8.1f} fF   Cf = C2 {unit * 1e15:6.2f} fF")
        self.unit_nom = unit_cap(caps["unit_um"], "nom")

    # ------------------------------------------------------------- figures ---

    def run(self, montecarlo=True):
        self.scaling()
        self.capacitors()
        self.comparator()

        # Chp loads the OTA, so the core follows the comparator
        self.ota()
        self.aux_pair(3 * self.pelgrom_offset())
        self.release()

        self.report_ota()
        self.report_aux(montecarlo)
        self.report_release()
        self.report_pseudo()

        # the rst_cf gate lies across Cf beside the pseudo-resistor
        self.switch_network()
        self.report_shifts()
        self.report_headroom()
        self.report_timing()
        self.report_window()
        self.report_current()
        self.report_fault()
        self.report_network()
        return self


class Report(Design, ReportText):
    pass


# The run draws fe_comparator, which the sizing does not import, so the
# command lives above the cells.
if __name__ == "__main__":
    raise SystemExit("sizing: run python3 -m retrack.size (make sizing)")
