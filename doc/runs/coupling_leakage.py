# ----------------------------------------------------------------------------
# coupling_leakage.py   leakage shift of a comparator gate
# ----------------------------------------------------------------------------
# Sums the junction leakage of the storage gate that fe_comparator draws on
# each gate at ff_hot, and gives the shift over one wake-up and the part taken
# as differential, as a trip-point term in output LSB.
import sys

from retrack.sizing import spice
from retrack.sizing.frontend import read_sizes

LEVEL        = 0.74
WAKE_UP      = 0.100      # s
DIFFERENTIAL = 0.20       # share of the common-mode shift taken as differential
INPUT        = 45e-15     # drawn gate besides Chp, top plate included
DIVISION     = 0.90
OUTPUT_LSB   = 0.100


def main():
    sizes = read_sizes()
    comparator, unit = sizes["comparator"], sizes["loop"]["unit_cap_f"]
    devices = [("storage NMOS", comparator["storage_n"]),
               ("storage PMOS", comparator["storage_p"])]
    total = 0.0
    for label, device in devices:
        current = spice.junction_leakage(device, "ff_hot", LEVEL)
        total += current
        print(f"{label:<30}{current * 1e12:+8.3f} pA (positive discharges the node)")
    capacitance = comparator["coupling_units"] * unit + INPUT
    shift = -total * WAKE_UP / capacitance
    offset = DIFFERENTIAL * abs(shift) / DIVISION / OUTPUT_LSB
    print(f"net {total * 1e12:+.3f} pA on {capacitance * 1e15:.0f} fF, shift "
          f"{shift * 1e3:+.2f} mV in {WAKE_UP * 1e3:.0f} ms, trip-point term {offset:.4f} LSB "
          f"({DIFFERENTIAL * 100:.0f} % differential)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
