# ----------------------------------------------------------------------------
# release_hold.py   off-state hold time of the release gate devices
# ----------------------------------------------------------------------------
# The off channel of a release device passes a current in proportion to the
# voltage across it, so the storage node follows the OTA output with a time
# constant of C over that conductance, as spice.off_conductance measures it.
import sys

from retrack.sizing import spice
from retrack.sizing.gmid import find_corner
from retrack.sizing.frontend import read_sizes

LEVEL = 0.74

CANDIDATES = [("pfet_01v8_lvt", 6.0, 0.35), ("pfet_01v8_lvt", 6.0, 0.5),
              ("pfet_01v8_lvt", 6.0, 1.0), ("pfet_01v8_lvt", 12.0, 1.0),
              ("nfet_01v8_lvt", 0.42, 0.15)]


def conductances(corner):
    return [spice.off_conductance({"device": device, "w": w, "l": l, "fingers": 1}, corner,
                                  LEVEL)
            for device, w, l in CANDIDATES]


def main():
    sizes = read_sizes()
    storage = sizes["release"]["storage_units"] * sizes["loop"]["unit_cap_f"]
    print(f"storage of the sized design {storage * 1e15:.0f} fF")
    print(f"{'device':<28}{'corner':<9}{'conductance':>14}{'hold tau':>12}")
    for name in ("tt", "ff_hot"):
        corner = find_corner(name)
        for (device, w, l), conductance in zip(CANDIDATES, conductances(corner)):
            tau = storage / conductance if conductance > 0 else float("inf")
            print(f"{device} {w:g}/{l:g}".ljust(28) + f"{name:<9}{conductance:>11.3e} S"
                  f"{tau:>10.3g} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
