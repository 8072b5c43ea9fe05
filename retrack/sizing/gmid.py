# ----------------------------------------------------------------------------
# gmid.py   gm/ID tables from ngspice sweeps of the kit's models
# ----------------------------------------------------------------------------
import bisect
import concurrent.futures
import hashlib
import json
import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "tracking_frontend.limits.toml"
BUILD  = ROOT / "build" / "sizing"

PREFIX  = "sky130_fd_pr__"
STEP    = 0.01
DRAIN   = 0.25      # V, about the VDS of one device in the telescopic stack
WORKERS = 4
COLUMNS = ("gm", "id", "gds", "cgg")


class GmidError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    polarity: str
    width: float
    lengths: tuple
    bodies: tuple = (0.0, 0.2, 0.4, 0.6)


# ---------------------------------------------------------------- devices ---

# The pfet keeps W = 2 um because W = 0.55 um with L >= 1 um falls in a model
# bin whose Pclm is negative at ff, and ngspice then stops the run. The kit has
# nfet_03v3_nvt models for L = 0.5 um to 0.9 um only. Bodies are source-to-body
# reverse biases in V, so that stacked devices see their body effect.
DEVICES = {
    "nfet_01v8_lvt": Device("n", 2.0, (0.35, 0.5, 1.0, 2.0, 4.0)),
    "pfet_01v8_lvt": Device("p", 2.0, (0.35, 0.5, 1.0, 2.0, 4.0)),
    "nfet_03v3_nvt": Device("n", 2.0, (0.5, 0.6, 0.7, 0.8, 0.9)),
}

COLD = -40.0


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def device_name(device):
    name = device[len(PREFIX):] if device.startswith(PREFIX) else device
    if name not in DEVICES:
        raise GmidError(f"no gm/ID sweep for device '{device}' "
                        f"(known: {', '.join(DEVICES)})")
    return name


def corners(limits=LIMITS):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise GmidError(f"cannot read corners from {limits}: {error}") from None
    found = {}
    for entry in data.get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"],
                                          float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise GmidError(f"{limits}: corner entry {entry} lacks name, process, "
                            "vdd or temp") from None
    return found


def find_corner(name, limits=LIMITS):
    known = corners(limits)
    if name not in known:
        raise GmidError(f"corner '{name}' is not named in {limits} "
                        f"(named: {', '.join(known)})")
    return known[name]


def length_text(length):
    return format(length, "g")


def check_length(device, length):
    for swept in DEVICES[device].lengths:
        if math.isclose(length, swept, abs_tol=1e-9):
            return swept
    raise GmidError(f"L = {length} um is not swept for {device} "
                    f"(swept: {', '.join(map(length_text, DEVICES[device].lengths))} um)")


# ------------------------------------------------------------------- deck ---

def gmin(corner):
    # At -40 C the junction leakage lies below 1e-15 S times a volt, so gmin must
    # drop with it or the leakage figures read gmin.
    return 1e-20 if corner.temp <= COLD else 1e-15


def library():
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return pdk_root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def output_name(body):
    return f"sweep_{body:g}.txt"


def deck(device, length, corner, bodies=None):
    """One run that sweeps VGS at every body bias of the device, one file each."""
    info  = DEVICES[device]
    model = PREFIX + device
    inner = f"@m.x1.m{model}"
    vdd   = corner.vdd
    from .spice import diffusion
    drawn = diffusion({"device": device, "w": info.width, "l": length, "fingers": 1})
    size  = "W={:g} L={} nf=1 ad={:g} as={:g} pd={:g} ps={:g}".format(
        info.width, length_text(length), *drawn)
    if info.polarity == "n":
        source = "VGS"
        bias   = "vsb"
        bench  = [f"VDS d 0 {DRAIN:g}",
                  "VGS g 0 0",
                  "VSB 0 b 0",
                  f"X1 d g 0 b {model} {size}"]
    else:
        # pfet tables hold VSG, |ID| and |VDS| in place of VGS, ID and VDS
        source = "VSG"
        bench  = [f"VDD s 0 {vdd:g}",
                  "VSG s g 0",
                  f"VSD s d {DRAIN:g}",
                  "VBS w s 0",
                  f"X1 d g s w {model} {size}"]
        bias   = "vbs"
    bodies = info.bodies if bodies is None else bodies
    sweeps = []
    for body in bodies:
        sweeps += [f"alter {bias} dc = {body:g}",
                   f"dc {source} 0 {vdd:g} {STEP:g}",
                   *(f"let {column} = {inner}[{column}]" for column in COLUMNS),
                   f"wrdata {output_name(body)} {' '.join(COLUMNS)}"]
    lines = [f"* gm/ID sweep of {model}, L = {length_text(length)} um, corner {corner.name}",
             f".lib {library()} {corner.process}",
             f".temp {corner.temp:g}",
             f".option gmin={gmin(corner):g}",
             *bench,
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "save " + " ".join(f"{inner}[{column}]" for column in COLUMNS),
             *sweeps,
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


# -------------------------------------------------------------------- run ---

FAILURE = re.compile(r"^\s*(fatal|error)\b|\berror:|simulation\(s\) aborted|not available",
                     re.IGNORECASE)


def run_ngspice(folder, text, error=GmidError, program="ngspice"):
    """One ngspice run of text in folder, on one thread; returns its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.spice").write_text(text)

    try:
        done = subprocess.run([program, "-b", "deck.spice"], cwd=folder,
                              capture_output=True, text=True)
    except OSError as reason:
        raise error(f"{folder}: cannot start {program} ({reason})") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)

    failures = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or failures:
        first = failures[0] if failures else "no message"
        raise error(f"{folder}: ngspice exited with {done.returncode} ({first}), "
                    "see ngspice.log")
    return log


def run_deck(folder, text, end=None, bodies=(0.0,)):
    """Columns of each body bias's sweep, after one run of the deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("sweep*.txt"):
        old.unlink()
    run_ngspice(folder, text)
    found = {}
    for body in bodies:
        output = folder / output_name(body)
        if not output.exists():
            raise GmidError(f"{folder}: ngspice wrote no {output.name}")
        columns = read_sweep(output)
        if end is not None and abs(columns["vgs"][-1] - end) > STEP / 2:
            raise GmidError(f"{folder}: the sweep stops at {columns['vgs'][-1]:g} V, "
                            f"short of {end:g} V")
        found[body] = columns
    return found


def read_sweep(path):
    path = Path(path)
    folder = path.parent
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise GmidError(f"{folder}: cannot read {path.name}: {error}") from None
    if not lines:
        raise GmidError(f"{folder}: {path.name} is empty")

    header = lines[0]
    missing = [column for column in COLUMNS if column not in header[1:]]
    if missing:
        raise GmidError(f"{folder}: {path.name} has no column {', '.join(missing)}")
    if len(lines) < 3:
        raise GmidError(f"{folder}: {path.name} holds fewer than two sweep points")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise GmidError(f"{folder}: {path.name} line {number} has {len(fields)} "
                            f"columns, the header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise GmidError(f"{folder}: {path.name} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise GmidError(f"{folder}: {path.name} line {number} is not finite")
        rows.append(values)

    columns = {"vgs": [row[0] for row in rows]}
    for column in COLUMNS:
        index = header.index(column)
        columns[column] = [row[index] for row in rows]
    return columns


# ------------------------------------------------------------------ table ---

@dataclass(frozen=True)
class Curve:
    vgs: list
    id_w: list
    gm_id: list
    gm_gds: list
    ft: list

    @classmethod
    def from_columns(cls, columns, width, folder):
        vgs = columns["vgs"]
        if any(high <= low for low, high in zip(vgs, vgs[1:])):
            raise GmidError(f"{folder}: VGS does not rise through the sweep")
        gm    = [abs(value) for value in columns["gm"]]
        drain = [abs(value) for value in columns["id"]]
        gds   = [abs(value) for value in columns["gds"]]
        cgg   = [abs(value) for value in columns["cgg"]]
        if min(drain) <= 0 or min(gds) <= 0 or min(cgg) <= 0:
            raise GmidError(f"{folder}: zero ID, gds or Cgg in the sweep")
        # ID/W in uA/um, which is the same number as A/m
        return cls(vgs=list(vgs),
                   id_w=[current * 1e6 / width for current in drain],
                   gm_id=[g / current for g, current in zip(gm, drain)],
                   gm_gds=[g / output for g, output in zip(gm, gds)],
                   ft=[g / (2 * math.pi * c) for g, c in zip(gm, cgg)])

    def _peak(self):
        return max(range(len(self.gm_id)), key=self.gm_id.__getitem__)

    def gm_id_range(self):
        branch = self.gm_id[self._peak():]
        return min(branch), max(branch)

    def at_vgs(self, vgs):
        if not self.vgs[0] <= vgs <= self.vgs[-1]:
            raise GmidError(f"VGS = {vgs:g} V is outside the sweep "
                            f"({self.vgs[0]:g} V to {self.vgs[-1]:g} V)")
        index = min(max(bisect.bisect_right(self.vgs, vgs) - 1, 0), len(self.vgs) - 2)
        fraction = (vgs - self.vgs[index]) / (self.vgs[index + 1] - self.vgs[index])

        def blend(values):
            return values[index] + fraction * (values[index + 1] - values[index])

        return {"vgs": vgs, "id_w": blend(self.id_w), "gm_id": blend(self.gm_id),
                "gm_gds": blend(self.gm_gds), "ft": blend(self.ft)}

    def at_gm_id(self, gm_id):
        # Search only above the gm/ID peak, since below it leakage bends gm/ID
        # back down and the same value would be met twice.
        low, high = self.gm_id_range()
        if not low <= gm_id <= high:
            raise GmidError(f"gm/ID = {gm_id:g} /V is outside the table "
                            f"({low:.3g} /V to {high:.3g} /V)")
        values = self.gm_id
        for index in range(self._peak(), len(values) - 1):
            upper, lower = values[index], values[index + 1]
            if lower <= gm_id <= upper:
                fraction = 0.0 if upper == lower else (upper - gm_id) / (upper - lower)
                vgs = self.vgs[index] + fraction * (self.vgs[index + 1] - self.vgs[index])
                return self.at_vgs(vgs)
        return self.at_vgs(self.vgs[-1])


@dataclass(frozen=True)
class Table:
    device: str
    corner: Corner
    width: float
    curves: dict

    @property
    def lengths(self):
        return tuple(sorted({length for length, _ in self.curves}))

    @property
    def bodies(self):
        return tuple(sorted({body for _, body in self.curves}))

    def curve(self, l, body=0.0):
        length = check_length(self.device, l)
        for (swept, bias), curve in self.curves.items():
            if swept == length and math.isclose(bias, body, abs_tol=1e-9):
                return curve
        raise GmidError(f"no curve of {self.device} at L = {l} um and body bias {body:g} V")

    def gm_id_range(self, l, body=0.0):
        return self.curve(l, body).gm_id_range()

    def at(self, l, gm_id=None, vgs=None, body=0.0):
        if (gm_id is None) == (vgs is None):
            raise GmidError("give exactly one of gm_id and vgs")
        bodies = self.bodies
        if not bodies[0] - 1e-9 <= body <= bodies[-1] + 1e-9:
            raise GmidError(f"body bias {body:g} V is outside the sweep "
                            f"({bodies[0]:g} V to {bodies[-1]:g} V)")

        # blend the two swept body biases around the one asked for
        index = max(0, min(bisect.bisect_right(bodies, body) - 1, len(bodies) - 2))
        low, high = bodies[index], bodies[index + 1]
        fraction = min(max((body - low) / (high - low), 0.0), 1.0)

        def look(bias):
            curve = self.curve(l, bias)
            return curve.at_gm_id(gm_id) if gm_id is not None else curve.at_vgs(vgs)

        if fraction < 1e-9:
            return look(low)
        if fraction > 1 - 1e-9:
            return look(high)
        below, above = look(low), look(high)
        return {key: below[key] + fraction * (above[key] - below[key]) for key in below}


# ------------------------------------------------------------------ sweep ---

def run_folder(device, length, corner_name):
    return BUILD / "runs" / f"{device}_{length_text(length)}_{corner_name}"


def cache_path(device, corner_name):
    return BUILD / "gmid" / f"{device}_{corner_name}.json"


def _key(length, body):
    return f"{length_text(length)}/{body:g}"


def _plan(device, corner_name, force):
    device = device_name(device)
    where  = find_corner(corner_name)
    decks  = {length: deck(device, length, where) for length in DEVICES[device].lengths}
    digest = hashlib.sha256("".join(decks[key] for key in sorted(decks)).encode()).hexdigest()
    cache  = cache_path(device, corner_name)
    table  = None
    if not force and cache.exists():
        # An unreadable or stale cache file is swept again rather than trusted.
        try:
            stored = json.loads(cache.read_text())
            if stored["deck_hash"] == digest:
                columns = {}
                for key, value in stored["runs"].items():
                    length, body = key.split("/")
                    columns[(float(length), float(body))] = value
                expected = [(length, body) for length in sorted(decks)
                            for body in DEVICES[device].bodies]
                if sorted(columns) == expected:
                    table = _table(device, where, columns)
        except (OSError, ValueError, KeyError, TypeError, AttributeError):
            table = None
    return device, where, decks, digest, table


def _table(device, where, columns):
    width = DEVICES[device].width
    curves = {key: Curve.from_columns(columns[key], width,
                                      run_folder(device, key[0], where.name))
              for key in sorted(columns)}
    return Table(device, where, width, curves)


def _store(device, where, digest, columns):
    cache = cache_path(device, where.name)
    cache.parent.mkdir(parents=True, exist_ok=True)
    data = {"device": PREFIX + device, "corner": where.name, "process": where.process,
            "vdd": where.vdd, "temp": where.temp, "width": DEVICES[device].width,
            "deck_hash": digest,
            "runs": {_key(*key): columns[key] for key in sorted(columns)}}
    partial = cache.with_name(f"{cache.name}.{os.getpid()}.tmp")
    partial.write_text(json.dumps(data, indent=1) + "\n")
    os.replace(partial, cache)


def sweep_many(pairs, force=False):
    plans = [_plan(device, corner_name, force) for device, corner_name in pairs]

    jobs = []
    for device, where, decks, _, table in plans:
        if table is None:
            jobs += [(device, where, length, decks[length]) for length in decks]

    results = {}
    if jobs:
        folders = [run_folder(device, length, where.name) for device, where, length, _ in jobs]
        texts   = [text for *_, text in jobs]
        ends    = [where.vdd for _, where, _, _ in jobs]
        bodies  = [DEVICES[device].bodies for device, *_ in jobs]
        with concurrent.futures.ProcessPoolExecutor(min(WORKERS, len(jobs))) as pool:
            for job, found in zip(jobs, pool.map(run_deck, folders, texts, ends, bodies)):
                device, where, length, _ = job
                for body, columns in found.items():
                    results[(device, where.name, (length, body))] = columns

    tables = []
    for device, where, decks, digest, table in plans:
        if table is None:
            columns = {(length, body): results[(device, where.name, (length, body))]
                       for length in decks for body in DEVICES[device].bodies}
            table = _table(device, where, columns)
            _store(device, where, digest, columns)
        tables.append(table)
    return tables


_LOADED = {}


def sweep(device, corner, force=False):
    # tables already read in this process are kept, since the sizing looks them up often
    key = (device_name(device), corner)
    if force or key not in _LOADED:
        _LOADED[key] = sweep_many([(device, corner)], force)[0]
    return _LOADED[key]


def sweep_all(force=False):
    pairs = [(device, name) for device in DEVICES for name in corners()]
    return sweep_many(pairs, force)


# ----------------------------------------------------------------- report ---

REPORT_LENGTH = 0.5
REPORT_GM_ID  = (10, 15, 20)


def report(table):
    where = table.corner
    lines = [f"{PREFIX}{table.device}  {where.name} ({where.process}, {where.vdd:g} V, "
             f"{where.temp:g} C)  W = {table.width:g} um  L = {REPORT_LENGTH:g} um",
             "  gm/ID from {:.1f} to {:.1f} /V".format(*table.gm_id_range(REPORT_LENGTH)),
             f"  {'gm/ID (1/V)':>11}  {'VGS (V)':>8}  {'ID/W (uA/um)':>12}  {'fT (GHz)':>8}"]
    for gm_id in REPORT_GM_ID:
        try:
            point = table.at(REPORT_LENGTH, gm_id=gm_id)
        except GmidError:
            lines.append(f"  {gm_id:>11}  {'-':>8}  {'-':>12}  {'-':>8}")
            continue
        lines.append(f"  {gm_id:>11}  {point['vgs']:>8.3f}  {point['id_w']:>12.3f}  "
                     f"{point['ft'] / 1e9:>8.2f}")
    return "\n".join(lines)


def main():
    for table in sweep_all():
        print(report(table))
        print()


if __name__ == "__main__":
    main()
