# ---------------------------------------------------------------------------
# gmid.py -- gm/ID tables of the kit MOSFETs
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

# ---- Sweep settings ----
DEVICES      = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8",
                "pfet_lvt": "sky130_fd_pr__pfet_01v8_lvt"}
POLARITY     = {"nfet": 1.0, "pfet": -1.0, "pfet_lvt": -1.0}
MIN_LENGTH   = {"nfet": 0.15, "pfet": 0.15, "pfet_lvt": 0.35}
LENGTHS      = (0.15, 0.25, 0.5, 1.0, 2.0, 4.0)
WIDTH        = 5.0
SUPPLY       = 1.8
VGS_STEP     = 0.01
VDS_STEP     = 0.05
TEMPERATURE  = 27.0
CORNER       = "tt"
LIBRARY      = "sky130A/libs.tech/combined/sky130.lib.spice"
PROBES       = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "vth")
TIMEOUT      = 300.0
SUMMARY_VDS  = (0.5, 0.9)
SUMMARY_GMID = (8.0, 12.0, 16.0, 20.0)
TABLE_KEYS   = ("device", "model", "width", "temperature", "corner",
                "length", "vds", "vgs", "id", "gm", "gds", "cgg", "vth")

# ngspice reads this from its working folder before the deck.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset norefvalue\n"

REPOSITORY = Path(__file__).resolve().parent.parent


class GmidError(Exception):
    pass


def file_stem(device):
    return DEVICES[device].split("__")[-1]


def table_name(device):
    return f"{file_stem(device)}.npz"


def sweep_grid(step, start):
    count = SUPPLY / step
    if step <= 0 or abs(count - round(count)) > 1e-6:
        raise GmidError(f"step {step} V does not divide {SUPPLY} V")
    return np.arange(start, round(count) + 1) * step


# ---- Deck and run ----
def instance(device, index):
    return f"m.xm{index}.m{DEVICES[device]}"


def probe_names(device, lengths):
    return [f"@{instance(device, index)}[{probe}]"
            for index in range(len(lengths)) for probe in PROBES]


def sweep_deck(device, lengths, vgs_step, vds_step, library, data_file):
    if device not in DEVICES:
        raise GmidError(f"unknown device {device}")
    model = DEVICES[device]
    sign = POLARITY[device]
    junction_area = WIDTH * 0.29
    junction_perimeter = 2 * (WIDTH + 0.29)
    vectors = " ".join(["v(g)", "v(d)"] + probe_names(device, lengths))

    lines = [f"* {device} gm/ID sweep, W {WIDTH:g} um, {CORNER}, {TEMPERATURE:g} C",
             f".lib {library} {CORNER}",
             f".temp {TEMPERATURE:g}",
             ""]
    for index, length in enumerate(lengths):
        lines.append(f"xm{index} d g 0 0 {model} w={WIDTH:g} l={length:g} nf=1 "
                     f"ad={junction_area:g} as={junction_area:g} "
                     f"pd={junction_perimeter:g} ps={junction_perimeter:g}")
    lines += ["vg g 0 0",
              "vd d 0 0",
              "",
              ".control",
              "set num_threads=1",
              "set numdgt=10",
              "set wr_singlescale",
              "set wr_vecnames",
              f"save {vectors}",
              f"dc vg 0 {sign * SUPPLY:g} {sign * vgs_step:g} "
              f"vd {sign * vds_step:g} {sign * SUPPLY:g} {sign * vds_step:g}",
              f"wrdata {data_file} {vectors}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def library_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GmidError("PDK_ROOT is not set")
    path = Path(root) / LIBRARY
    if not path.is_file():
        raise GmidError(f"model library {path} not found")
    return path


def check_log(log, device):
    for number, line in enumerate(log.splitlines(), 1):
        lowered = line.lower()
        if "error" in lowered or "warning" in lowered or "fatal" in lowered:
            raise GmidError(f"{device} sweep, ngspice log line {number}: {line.strip()}")


def simulate(device, lengths, vgs_step, vds_step, keep=None):
    """Run one device's sweep and return the wrdata text."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise GmidError("ngspice not found on PATH")
    library = library_path()

    with tempfile.TemporaryDirectory(prefix="gmid-") as folder:
        work = Path(folder)
        deck = work / f"{device}.sp"
        data = work / f"{device}.txt"
        (work / ".spiceinit").write_text(SPICEINIT)
        deck.write_text(sweep_deck(device, lengths, vgs_step, vds_step, library, data.name))

        try:
            result = subprocess.run([ngspice, "-b", deck.name], cwd=work, capture_output=True,
                                    text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise GmidError(f"{device} sweep timed out after {TIMEOUT:g} s") from None
        log = result.stdout + result.stderr

        if keep is not None:
            shutil.copyfile(deck, keep / f"{file_stem(device)}.sp")
            (keep / f"{file_stem(device)}.log").write_text(log)
        if result.returncode != 0:
            tail = "\n".join(log.splitlines()[-5:])
            raise GmidError(f"{device} sweep: ngspice exited with {result.returncode}\n{tail}")
        check_log(log, device)
        if not data.is_file():
            raise GmidError(f"{device} sweep wrote no data")
        return data.read_text()


# ---- Parsing ----
def parse_wrdata(text):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = text.splitlines()
    if not lines:
        raise GmidError("sweep data is empty")
    names = lines[0].split()
    if len(names) < 2 or len(set(names)) != len(names):
        raise GmidError(f"sweep data header is garbled: {lines[0][:80]}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise GmidError(f"sweep data line {number} has {len(fields)} fields, "
                            f"expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise GmidError(f"sweep data line {number} is not numeric: {line[:80]}") from None
    if not rows:
        raise GmidError("sweep data has no rows")

    values = np.array(rows)
    if not np.all(np.isfinite(values)):
        raise GmidError("sweep data holds a non-finite value")
    return {name: values[:, index] for index, name in enumerate(names)}


# ---- Table ----
class Table:
    def __init__(self, device, length, vds, vgs, current, gm, gds, cgg, vth,
                 width=WIDTH, temperature=TEMPERATURE, corner=CORNER):
        self.device = device
        self.width = float(width)
        self.temperature = float(temperature)
        self.corner = str(corner)
        self.length = np.asarray(length, dtype=float)
        self.vds = np.asarray(vds, dtype=float)
        self.vgs = np.asarray(vgs, dtype=float)
        self.id = np.asarray(current, dtype=float)
        self.gm = np.asarray(gm, dtype=float)
        self.gds = np.asarray(gds, dtype=float)
        self.cgg = np.asarray(cgg, dtype=float)
        self.vth = np.asarray(vth, dtype=float)
        self.validate()

    def validate(self):
        if self.device not in DEVICES:
            raise GmidError(f"unknown device {self.device}")
        for name in ("length", "vds", "vgs"):
            axis = getattr(self, name)
            if axis.ndim != 1 or axis.size == 0:
                raise GmidError(f"{self.device} table: empty {name} axis")
            if np.any(np.diff(axis) <= 0):
                raise GmidError(f"{self.device} table: {name} axis is not increasing")
        if self.vgs.size < 2:
            raise GmidError(f"{self.device} table: fewer than two VGS points")
        if self.length[0] <= 0 or self.width <= 0:
            raise GmidError(f"{self.device} table: non-positive geometry")

        shape = (self.length.size, self.vds.size, self.vgs.size)
        for name in ("id", "gm", "gds", "cgg", "vth"):
            values = getattr(self, name)
            if values.shape != shape:
                raise GmidError(f"{self.device} table: {name} has shape {values.shape}, "
                                f"expected {shape}")
            if not np.all(np.isfinite(values)):
                raise GmidError(f"{self.device} table: {name} holds a non-finite value")
        for name in ("id", "gm", "gds", "cgg"):
            if np.any(getattr(self, name) <= 0):
                raise GmidError(f"{self.device} table: {name} is not positive everywhere")

    @classmethod
    def from_sweep(cls, device, lengths, vgs_step, vds_step, columns):
        """Arrange the columns of one device's sweep into a table."""
        vgs = sweep_grid(vgs_step, 0)
        vds = sweep_grid(vds_step, 1)
        shape = (vds.size, vgs.size)
        names = ["v(g)", "v(d)"] + probe_names(device, lengths)
        missing = [name for name in names if name not in columns]
        if missing:
            raise GmidError(f"{device} sweep lacks {missing[0]}")
        rows = columns["v(g)"].size
        if rows != vds.size * vgs.size:
            raise GmidError(f"{device} sweep has {rows} points, expected {vds.size * vgs.size}")

        # Gate is the inner sweep, drain the outer one
        sign = POLARITY[device]
        gate = sign * columns["v(g)"].reshape(shape)
        drain = sign * columns["v(d)"].reshape(shape)
        if not (np.allclose(gate, vgs[np.newaxis, :], atol=1e-6)
                and np.allclose(drain, vds[:, np.newaxis], atol=1e-6)):
            raise GmidError(f"{device} sweep points do not match the VGS and VDS grid")

        def stack(probe):
            return np.stack([columns[f"@{instance(device, index)}[{probe}]"].reshape(shape)
                             for index in range(len(lengths))])

        # BSIM4 leaves the overlap capacitances out of its cgg.
        cgg = stack("cgg") + stack("cgso") + stack("cgdo")
        return cls(device, lengths, vds, vgs, np.abs(stack("id")), stack("gm"), stack("gds"),
                   cgg, np.abs(stack("vth")))

    # ---- Storage ----
    def save(self, path):
        path = Path(path)
        partial = path.with_name(path.name + ".partial.npz")
        np.savez(partial, device=self.device, model=DEVICES[self.device], width=self.width,
                 temperature=self.temperature, corner=self.corner, length=self.length,
                 vds=self.vds, vgs=self.vgs, id=self.id, gm=self.gm, gds=self.gds,
                 cgg=self.cgg, vth=self.vth)
        os.replace(partial, path)

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise GmidError(f"table {path} not found")
        try:
            with np.load(path, allow_pickle=False) as stored:
                missing = [key for key in TABLE_KEYS if key not in stored.files]
                if missing:
                    raise GmidError(f"table {path} lacks {missing[0]}")
                data = {key: stored[key] for key in TABLE_KEYS}
        except GmidError:
            raise
        except Exception as error:
            raise GmidError(f"table {path} is unreadable: {error}") from None
        return cls(str(data["device"]), data["length"], data["vds"], data["vgs"], data["id"],
                   data["gm"], data["gds"], data["cgg"], data["vth"], width=data["width"],
                   temperature=data["temperature"], corner=data["corner"])

    # ---- Look-up ----
    def curves(self, length, vds):
        """Figures against VGS at one L and VDS, interpolated in log L and VDS."""
        figures = {"gmid":   self.gm / self.id,
                   "log_id": np.log(self.id / self.width),
                   "log_av": np.log(self.gm / self.gds),
                   "log_ft": np.log(self.gm / (2 * math.pi * self.cgg)),
                   "vth":    self.vth}
        result = {name: np.zeros(self.vgs.size) for name in figures}
        for l_index, l_weight in axis_weights(self.length, length, "L", logarithmic=True):
            for v_index, v_weight in axis_weights(self.vds, vds, "VDS"):
                for name, values in figures.items():
                    result[name] += l_weight * v_weight * values[l_index, v_index]
        return result

    def lookup(self, length, vds, gmid):
        """VGS, ID/W (A/um), gm/gds and fT where gm/ID reaches the target."""
        curves = self.curves(length, vds)
        index = crossing_index(curves["gmid"], gmid)
        if index is None:
            low, high = curves["gmid"].min(), curves["gmid"].max()
            raise GmidError(f"{self.device} at L {length:g} um, VDS {vds:g} V: gm/ID {gmid:g} "
                            f"is outside {low:.3g} to {high:.3g}")

        gmid_curve = PchipInterpolator(self.vgs, curves["gmid"])
        vgs = brentq(lambda v: gmid_curve(v) - gmid, self.vgs[index], self.vgs[index + 1],
                     xtol=1e-9)

        def at(name):
            return float(PchipInterpolator(self.vgs, curves[name])(vgs))

        return {"vgs_v":     float(vgs),
                "id_w_a_um": math.exp(at("log_id")),
                "gm_gds":    math.exp(at("log_av")),
                "ft_hz":     math.exp(at("log_ft")),
                "vth_v":     at("vth")}

    def width_for(self, length, vds, gmid, current):
        """Width in um that carries the current at the target gm/ID."""
        if not current > 0:
            raise GmidError(f"current {current} A is not positive")
        return current / self.lookup(length, vds, gmid)["id_w_a_um"]


def axis_weights(axis, value, name, logarithmic=False):
    """Indices and weights of the grid points around a value."""
    exact = np.flatnonzero(np.isclose(axis, value, rtol=1e-9, atol=1e-12))
    if exact.size:
        return [(int(exact[0]), 1.0)]
    if not axis[0] < value < axis[-1]:
        raise GmidError(f"{name} {value:g} is outside the table ({axis[0]:g} to {axis[-1]:g})")
    points = np.log(axis) if logarithmic else axis
    point = math.log(value) if logarithmic else value
    upper = int(np.searchsorted(points, point))
    fraction = (point - points[upper - 1]) / (points[upper] - points[upper - 1])
    return [(upper - 1, 1.0 - fraction), (upper, fraction)]


def crossing_index(gmid, target):
    """Last interval in which gm/ID falls through the target.

    The highest-VGS crossing is taken because leakage and the pfet hump can give a second,
    weak-inversion crossing at the same gm/ID.
    """
    above = gmid >= target
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    return int(falls[-1]) if falls.size else None


# ---- Build ----
def check_out_folder(out):
    out = Path(out).resolve()
    build = REPOSITORY / "build"
    if out.is_relative_to(REPOSITORY) and not out.is_relative_to(build):
        raise GmidError(f"{out} is in the repository outside build/")
    return out


def summary_rows(tables):
    rows = []
    for table in tables:
        inside = [vds for vds in SUMMARY_VDS if table.vds[0] <= vds <= table.vds[-1]]
        for vds in inside or [table.vds[0]]:
            for length in table.length:
                for gmid in SUMMARY_GMID:
                    row = {"device": table.device, "l_um": f"{length:g}", "vds_v": f"{vds:g}",
                           "gmid": f"{gmid:g}"}
                    try:
                        point = table.lookup(length, vds, gmid)
                    except GmidError:
                        point = {}
                    for name in ("vgs_v", "id_w_a_um", "gm_gds", "ft_hz", "vth_v"):
                        row[name] = f"{point[name]:.5g}" if point else "out of range"
                    rows.append(row)
    return rows


def device_lengths(device, lengths):
    kept = tuple(length for length in lengths if length >= MIN_LENGTH[device] - 1e-9)
    if not kept:
        raise GmidError(f"no length of {lengths} is legal for {DEVICES[device]}")
    return kept


def build(out, devices=tuple(DEVICES), lengths=LENGTHS, vgs_step=VGS_STEP, vds_step=VDS_STEP):
    out = check_out_folder(out)
    lengths = tuple(sorted(float(length) for length in lengths))
    if not lengths or lengths[0] <= 0:
        raise GmidError("no valid lengths to sweep")
    out.mkdir(parents=True, exist_ok=True)

    # At most two runs at once, one thread each
    with ThreadPoolExecutor(max_workers=2) as pool:
        texts = list(pool.map(lambda device: simulate(device, device_lengths(device, lengths),
                                                      vgs_step, vds_step, out),
                              devices))

    # Nothing is written until every table is complete
    tables = [Table.from_sweep(device, device_lengths(device, lengths), vgs_step, vds_step,
                               parse_wrdata(text))
              for device, text in zip(devices, texts)]
    rows = summary_rows(tables)
    for table in tables:
        table.save(out / table_name(table.device))

    summary = out / "summary.csv"
    partial = out / "summary.csv.partial"
    with open(partial, "w", newline="") as file:
        writer = csv.DictWriter(file, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    os.replace(partial, summary)
    return tables


# ---- Command line ----
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m carlumo.gmid",
                                     description="gm/ID tables of the kit MOSFETs")
    commands = parser.add_subparsers(dest="command", required=True)

    maker = commands.add_parser("build", help="sweep the devices and write the tables")
    maker.add_argument("--out", required=True, help="output folder, under build/")
    maker.add_argument("--device", nargs="+", choices=list(DEVICES), default=list(DEVICES))
    maker.add_argument("--lengths", nargs="+", type=float, default=list(LENGTHS), help="L in um")
    maker.add_argument("--vgs-step", type=float, default=VGS_STEP, help="V")
    maker.add_argument("--vds-step", type=float, default=VDS_STEP, help="V")

    query = commands.add_parser("query", help="look up a bias point at a target gm/ID")
    query.add_argument("--device", required=True, choices=list(DEVICES))
    query.add_argument("--l", type=float, required=True, help="length in um")
    query.add_argument("--vds", type=float, required=True, help="|VDS| in V")
    query.add_argument("--gmid", type=float, required=True, help="target gm/ID in 1/V")
    query.add_argument("--id", type=float, help="drain current in A, to size the width")
    query.add_argument("--tables", default="build/gmid", help="folder of the tables")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "build":
            build(arguments.out, arguments.device, arguments.lengths, arguments.vgs_step,
                  arguments.vds_step)
            return 0

        table = Table.load(Path(arguments.tables) / table_name(arguments.device))
        point = table.lookup(arguments.l, arguments.vds, arguments.gmid)
        if arguments.id is not None:
            point["w_um"] = table.width_for(arguments.l, arguments.vds, arguments.gmid,
                                            arguments.id)
        for name, value in point.items():
            print(f"{name} = {value:.6g}")
        return 0
    except GmidError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
