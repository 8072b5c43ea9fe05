# ----------------------------------------------------------------------------
# storage_hold.py   stored threshold held over a wake-up, two storage forms
# ----------------------------------------------------------------------------
# Runs benches/comp_hold.sp on the schematic of fe_comparator at ff_hot with
# the OTA outputs held 3 mV short of the trip point and, as the comparator
# mostly waits, 65 mV short of it. The drawn cell is set against the same
# cell with its middle nodes kept on the preamp outputs, a single storage gate.
import re
import sys
import tempfile
from pathlib import Path

from retrack.blocks.bias import fe_bias
from retrack.blocks.comparator import fe_comparator
from retrack.sizing import spice
from retrack.sizing.gmid import find_corner

ROOT  = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "comp_hold.sp"

# gate nets of the middle gates for a single storage gate: the gates to the
# preamp outputs always on, the gates to vmid always off
SINGLE = {("middle_n", "MA"): "vdd", ("middle_n", "ME"): "vdd",
          ("middle_n", "MB"): "vss", ("middle_n", "MC"): "vss",
          ("middle_p", "MA"): "vss", ("middle_p", "ME"): "vss",
          ("middle_p", "MB"): "vdd", ("middle_p", "MC"): "vdd"}


def single_gate(text):
    lines = []
    for line in text.splitlines():
        match = re.match(r"X(middle_[np])_(M[A-Z])_(\d+) (\S+) (\S+) (\S+) (.*)", line)
        if match and (match.group(1), match.group(2)) in SINGLE:
            part, device, finger, drain, _, source, rest = match.groups()
            gate = SINGLE[(part, device)]
            line = f"X{part}_{device}_{finger} {drain} {gate} {source} {rest}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def deck(cells, corner, waiting):
    text = BENCH.read_text().replace("{vdd}", f"{corner.vdd:g}")
    if waiting:
        text = text.replace("10.01u -0.003)", "10.01u -0.065)")
    circuit, control = text.split(".control")
    keep = [line for line in circuit.splitlines() if line.strip() and not line.startswith("*")]
    control = [line for line in control.split(".endc")[0].splitlines() if line.strip()]
    return [f".include {cells}"] + keep, control


def main():
    corner = find_corner("ff_hot")
    schematic = fe_comparator(route=False).netlist.spice() + fe_bias(route=False).netlist.spice()
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        forms = {"drawn": schematic, "single gate": single_gate(schematic)}
        jobs, labels = [], []
        for form, text in forms.items():
            cells = folder / f"{form.replace(' ', '_')}.spice"
            cells.write_text(text)
            for waiting in (False, True):
                circuit, control = deck(cells, corner, waiting)
                place = "waiting" if waiting else "trip"
                jobs.append((folder / f"{form.replace(' ', '_')}_{place}", corner,
                             f"comp_hold, {form}, {place}", circuit, control,
                             ["division", "drift_mv", "droop_mv"], {}))
                labels.append((form, place))
        found = spice.simulate_many(jobs)
    print("trip-point drift over 100 ms at ff_hot, schematic of fe_comparator")
    print(f"{'storage':<14}{'OTA output':<22}{'division':>10}{'drift':>12}{'droop':>12}")
    for (form, place), figures in zip(labels, found):
        where = "3 mV short" if place == "trip" else "65 mV short"
        print(f"{form:<14}{where:<22}{figures['division']:>10.4f}"
              f"{figures['drift_mv']:>+10.3f} mV{figures['droop_mv']:>+10.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
