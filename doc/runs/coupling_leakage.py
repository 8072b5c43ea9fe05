# ----------------------------------------------------------------------------
# coupling_leakage.py   leakage shift of a comparator coupling node
# ----------------------------------------------------------------------------
# Sums the junction leakage of the devices that fe_comparator draws on one
# coupling node at ff_hot, and gives the shift over one wake-up and the part
# taken as differential, as an offset term in output LSB. The half-size PMOS is
# counted with both of its strips on the node, and its channel is left out.
import sys

from retrack.blocks.comparator import COUPLING_UNITS, RESET_P_L
from retrack.sizing import spice
from retrack.sizing.frontend import read_sizes

LEVEL        = 0.74
WAKE_UP      = 0.100      # s
DIFFERENTIAL = 0.20       # share of the common-mode shift taken as differential
INPUT        = 55e-15     # drawn input capacitance besides Chp
DIVISION     = 0.92
OUTPUT_LSB   = 0.100


def main():
    sizes = read_sizes()
    comparator = sizes["comparator"]
    pseudo = sizes["pseudo_resistor"]["comparator"]
    reset_n, reset_p = comparator["reset_n"], comparator["reset_p"]
    half = dict(reset_p, w=reset_p["w"] / 4, l=max(reset_p["l"], RESET_P_L), fingers=1)
    devices = [("reset NMOS", reset_n, 1), ("pseudo-resistor NMOS", pseudo, 1),
               ("reset PMOS, two fingers", half, 2), ("half-size PMOS, both strips", half, 2)]
    total = 0.0
    for label, device, count in devices:
        current = count * spice.junction_leakage(device, "ff_hot", LEVEL)
        total += current
        print(f"{label:<30}{current * 1e12:+8.3f} pA (positive discharges the node)")
    capacitance = COUPLING_UNITS * sizes["loop"]["unit_cap_f"] + INPUT
    shift = total * WAKE_UP / capacitance
    offset = DIFFERENTIAL * abs(shift) / DIVISION / OUTPUT_LSB
    print(f"net {total * 1e12:+.3f} pA on {capacitance * 1e15:.0f} fF, shift "
          f"{shift * 1e3:+.2f} mV in {WAKE_UP * 1e3:.0f} ms, offset term {offset:.3f} LSB "
          f"({DIFFERENTIAL * 100:.0f} % differential)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
