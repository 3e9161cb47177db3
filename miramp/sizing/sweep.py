# ===========================================================================
# sweep.py          Device tables from ngspice sweeps of the kit
# ===========================================================================

import argparse
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from miramp import pdk

GENERATOR = "python3 -m miramp.sizing.sweep"
BANNER = f"# written by {GENERATOR}; do not edit"

CHARGE = 1.602176634e-19
WIDTH_UM = 4                 # width of the separate noise check
WIDTHS = (1, 4, 16)
PARALLEL = 4
RUN_TIMEOUT = 900
ONE_THREAD = "set num_threads=1"

CORNERS = {
    "tt":      ("mos_tt", 27),
    "ss_cold": ("mos_ss", -40),
    "ff_hot":  ("mos_ff", 85),
}
SUPPLY = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}
RESISTOR_CORNERS = {"tt": "res_typ", "ss_cold": "res_wcs", "ff_hot": "res_bcs"}
MISMATCH_LIBRARY = "res_typ_mismatch"
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
TABLES = ("mos", "output", "triode", "rppd")

MOS_COLUMNS = ("kind", "corner", "length_um", "width_um", "vsb", "vgs", "vds", "id_per_um",
               "gm_id", "gds_id", "cgg_per_um", "noise_1k", "noise_1m")
OUTPUT_COLUMNS = ("kind", "corner", "length_um", "width_um", "vgs", "vds", "id_per_um")
TRIODE_COLUMNS = ("kind", "corner", "bulk", "length_um", "width_um", "source_v", "r_ohm",
                  "gate_a_per_um2")
RPPD_COLUMNS = ("corner", "width_um", "length_um", "r_ohm")
MISMATCH_COLUMNS = ("width_um", "length_um", "instances", "mean_ohm", "sigma_percent")


class SweepError(RuntimeError):
    pass


def steps(start, stop, step):
    count = round((stop - start) / step)
    return tuple(round(start + index * step, 6) for index in range(count + 1))


# ---------------------------------------------------------------------------
# Grids
# ---------------------------------------------------------------------------

MOS_LENGTHS = (0.5, 0.75, 1, 1.5, 2, 4, 6, 8, 16)
MOS_VSB = {"nmos": (0, 0.3, 0.6), "pmos": (0,)}
MOS_VGS = steps(0.05, 1.2, 0.025)
MOS_VDS = (0.4,)

OUTPUT_LENGTHS = (0.5, 0.75, 1, 1.5, 2, 4, 6, 8, 16)
OUTPUT_VGS = steps(0.1, 0.7, 0.05)
OUTPUT_VDS = (0.01, 0.02, 0.03, 0.05, 0.075, 0.1, 0.2, 0.4, 0.6, 0.8)

NOISE_LOW = 1e3
NOISE_HIGH = 1e6

TRIODE_LENGTHS = (0.13, 0.2, 0.3, 0.5, 1, 2)
TRIODE_SOURCE = steps(0.2, 0.9, 0.025)
TRIODE_ACROSS = 0.5e-3
BULKS = {"nmos": ("ground",), "pmos": ("source", "top", "supply")}
TOP = 0.0625                 # n-well one coarse segment above the source

RPPD_WIDTHS = (0.5, 1, 2, 5, 10, 20, 40)
RPPD_LENGTHS = (0.5, 1, 2, 4, 8)
RPPD_ACROSS = 1e-3
RPPD_SHEET = 260.0           # sets the test current only
MISMATCH_SIZES = ((1, 2), (2, 4), (4, 8), (10, 2.5), (20, 5))
MISMATCH_INSTANCES = 200
MISMATCH_SEED = 1


@dataclass(frozen=True)
class Job:
    table: str
    kind: str
    corner: str
    length: float
    width: float
    vsb: float
    vgs: tuple
    vds: tuple

    @property
    def name(self):
        return (f"{self.table}_{self.kind}_{self.corner}_l{self.length:g}"
                f"_w{self.width:g}_vsb{self.vsb:g}")

    @property
    def noise(self):
        return self.table == "mos"

    def points(self):
        return [(gate, drain) for gate in self.vgs for drain in self.vds]


@dataclass(frozen=True)
class TriodeJob:
    kind: str
    corner: str
    bulk: str
    length: float
    width: float
    sources: tuple = TRIODE_SOURCE
    table: str = "triode"

    @property
    def name(self):
        return (f"triode_{self.kind}_{self.corner}_{self.bulk}_l{self.length:g}"
                f"_w{self.width:g}")

    def bulk_voltage(self, source):
        return {"ground": 0.0, "source": source, "top": source + TOP,
                "supply": SUPPLY[self.corner]}[self.bulk]


@dataclass(frozen=True)
class ResistorJob:
    table: str
    corner: str
    library: str
    sizes: tuple                 # (width, length) of every instance
    seed: int = None

    @property
    def name(self):
        return f"{self.table}_{self.corner}"


def resistor_current(width, length):
    return float(f"{RPPD_ACROSS / (RPPD_SHEET * length / width):.6g}")


def jobs(tables=TABLES):
    listed = []
    for kind in DEVICES:
        for corner in CORNERS:
            if "mos" in tables:
                for length in MOS_LENGTHS:
                    for width in WIDTHS:
                        for vsb in MOS_VSB[kind]:
                            listed.append(Job("mos", kind, corner, length, width, vsb,
                                              MOS_VGS, MOS_VDS))
            if "output" in tables:
                for length in OUTPUT_LENGTHS:
                    for width in WIDTHS:
                        listed.append(Job("output", kind, corner, length, width, 0,
                                          OUTPUT_VGS, OUTPUT_VDS))
            if "triode" in tables:
                for bulk in BULKS[kind]:
                    for length in TRIODE_LENGTHS:
                        for width in WIDTHS:
                            listed.append(TriodeJob(kind, corner, bulk, length, width))
    if "rppd" in tables:
        sizes = tuple((width, length) for width in RPPD_WIDTHS for length in RPPD_LENGTHS)
        for corner, library in RESISTOR_CORNERS.items():
            listed.append(ResistorJob("rppd", corner, library, sizes))
        repeated = tuple(size for size in MISMATCH_SIZES for _ in range(MISMATCH_INSTANCES))
        listed.append(ResistorJob("rppd_mismatch", "tt", MISMATCH_LIBRARY, repeated,
                                  MISMATCH_SEED))
    return listed


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# Lines echoed by the decks: a tag, the ngspice plot name, then the values
LINES = {
    "bias": ("id", "gm", "gds", "cgg", "vgs", "vds", "vsb"),
    "noise": ("f_low", "f_high", "s_low", "s_high"),
}


def deck(job):
    model, temperature = CORNERS[job.corner]
    device = DEVICES[job.kind]
    sign = 1 if job.kind == "nmos" else -1
    probe = f"@n.xm.n{device}"
    gates = " ".join(f"{sign * value:g}" for value in job.vgs)
    drains = " ".join(f"{sign * value:g}" for value in job.vds)
    bias = " ".join(f"$&{probe}[{name}]" for name in LINES["bias"][1:])

    # device and sources
    lines = [
        f"* {job.name}",
        f".lib cornerMOSlv.lib {model}",
        f".temp {temperature}",
        "",
        "vg g 0 dc 0 ac 1",
        "vd d 0 dc 0",
        f"vb b 0 dc {-sign * job.vsb:g}",
        f"xm d g 0 b {device} w={job.width:g}u l={job.length:g}u ng=1",
        "hs out 0 vd 1",
        "",
    ]

    # bias loop
    lines += [
        ".control",
        f"foreach gate {gates}",
        f"  foreach drain {drains}",
        "    alter vg dc = $gate",
        "    alter vd dc = $drain",
        "    op",
        f"    echo \"bias $curplot $&i(vd) {bias}\"",
    ]
    if job.noise:
        # The spectrum is the plot before the integrated noise that the
        # analysis leaves current.
        lines += [
            f"    noise v(out) vg dec 1 {NOISE_LOW:g} {NOISE_HIGH:g}",
            "    setplot previous",
            "    let f_low = frequency[0]",
            "    let f_high = frequency[length(frequency) - 1]",
            "    let s_low = onoise_spectrum[0]^2",
            "    let s_high = onoise_spectrum[length(frequency) - 1]^2",
            "    echo \"noise $curplot $&f_low $&f_high $&s_low $&s_high\"",
        ]
    lines += ["  end", "end", ".endc", ".end", ""]
    return "\n".join(lines)


TRIODE_LINES = {"triode": ("drain_current", "source_current", "drain", "source", "gate",
                           "bulk", "gate_current")}
RESISTOR_LINES = {"resistor": ("index", "voltage")}


def triode_deck(job):
    model, temperature = CORNERS[job.corner]
    gate = SUPPLY[job.corner] if job.kind == "nmos" else 0.0

    # device and sources
    lines = [
        f"* {job.name}",
        f".lib cornerMOSlv.lib {model}",
        f".temp {temperature}",
        "",
        f"vg g 0 dc {gate:g}",
        "vd d 0 dc 0",
        "vs s 0 dc 0",
        "vb b 0 dc 0",
        f"xm d g s b {DEVICES[job.kind]} w={job.width:g}u l={job.length:g}u ng=1",
        "",
        ".control",
    ]

    # one operating point per source voltage
    for source in job.sources:
        lines += [
            f"alter vs dc = {source:.6g}",
            f"alter vd dc = {source + TRIODE_ACROSS:.6g}",
            f"alter vb dc = {job.bulk_voltage(source):.6g}",
            "op",
            "echo \"triode $curplot $&i(vd) $&i(vs) $&v(d) $&v(s) $&v(g) $&v(b) $&i(vg)\"",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def resistor_deck(job):
    _, temperature = CORNERS[job.corner]
    lines = [f"* {job.name}", f".lib cornerRES.lib {job.library}", f".temp {temperature}"]

    # The kit draws its mismatch with gauss() while the deck is read, so the
    # seed is set by .options; setseed in the control section comes too late.
    if job.seed is not None:
        lines.append(f".options seed={job.seed}")
    lines.append("")

    # every instance on its own test current
    for index, (width, length) in enumerate(job.sizes):
        lines += [f"i{index} 0 a{index} dc {resistor_current(width, length):.6g}",
                  f"x{index} a{index} 0 0 rppd w={width:g}u l={length:g}u b=0"]
    lines += ["", ".control", "op"]
    lines += [f"echo \"resistor $curplot {index} $&v(a{index})\""
              for index in range(len(job.sizes))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def build(job):
    if isinstance(job, TriodeJob):
        return triode_deck(job)
    if isinstance(job, ResistorJob):
        return resistor_deck(job)
    return deck(job)


# ---------------------------------------------------------------------------
# Running
# ---------------------------------------------------------------------------

def spiceinit():
    if shutil.which("ngspice") is None:
        raise SweepError("ngspice is not on PATH")
    try:
        root = pdk.kit_root()
    except pdk.KitError as error:
        raise SweepError(str(error)) from None
    path = os.path.join(root, "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(path):
        raise SweepError(f"kit has no ngspice .spiceinit at {path}")
    return path


def run_deck(text, folder, init, name="deck"):
    os.makedirs(folder, exist_ok=True)
    shutil.copy(init, os.path.join(folder, ".spiceinit"))

    # ngspice's own startup file runs two OpenMP threads, and OMP_NUM_THREADS
    # does not override it, so every run is held to one here.
    with open(os.path.join(folder, ".spiceinit"), "a") as handle:
        handle.write(f"\n{ONE_THREAD}\n")
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SweepError(f"{folder}: ngspice ran longer than {RUN_TIMEOUT} s") from None
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        reasons = [line.strip() for line in result.stdout.splitlines()
                   if line.lower().startswith("error")]
        reason = f": {reasons[0]}" if reasons else ""
        raise SweepError(f"{log}: ngspice exited with status {result.returncode}{reason}")
    return result.stdout


# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

def parse_log(text, lines=LINES):
    records = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head.startswith(("error", "fatal")) or "aborted" in line.lower():
            raise SweepError(f"line {number}: ngspice reports: {line.strip()}")
        if fields[0] not in lines:
            continue
        names = lines[fields[0]]
        if len(fields) != len(names) + 2:
            raise SweepError(f"line {number}: {len(fields) - 2} values after "
                             f"'{fields[0]}', expected {len(names)}: {line.strip()}")
        values = {}
        for name, text_value in zip(names, fields[2:]):
            try:
                value = float(text_value)
            except ValueError:
                raise SweepError(f"line {number}: {name} '{text_value}' "
                                 f"is not a number") from None
            if not math.isfinite(value):
                raise SweepError(f"line {number}: {name} is {text_value}")
            values[name] = value
        records.append((fields[0], fields[1], values))
    return records


def check_plots(records, tag, prefix):
    """Each line from a fresh plot; a failed analysis leaves an old one current."""
    plots = [plot for line_tag, plot, _ in records if line_tag == tag]
    if len(set(plots)) != len(plots) or any(not plot.startswith(prefix) for plot in plots):
        raise SweepError(f"'{tag}' lines do not come from fresh {prefix} plots: "
                         f"an analysis failed")


def points(job, text):
    records = parse_log(text)
    check_plots(records, "bias", "op")
    check_plots(records, "noise", "noise")
    biases = [values for tag, _, values in records if tag == "bias"]
    noises = [values for tag, _, values in records if tag == "noise"]

    # one line per grid point
    grid = job.points()
    if len(biases) != len(grid):
        raise SweepError(f"{len(biases)} operating points, expected {len(grid)}")
    if job.noise and len(noises) != len(grid):
        raise SweepError(f"{len(noises)} noise spectra, expected {len(grid)}")

    # bias and noise of each point
    result = []
    for index, (gate, drain) in enumerate(grid):
        bias = biases[index]
        # PSP reports its terminal voltages as magnitudes for either polarity
        for name, wanted in (("vgs", gate), ("vds", drain), ("vsb", job.vsb)):
            if abs(bias[name] - wanted) > 1e-4:
                raise SweepError(f"{name} {bias[name]:g} at point {index}, "
                                 f"expected {wanted:g}")
        if bias["id"] == 0:
            raise SweepError(f"zero drain current at vgs {gate:g}")
        point = dict(bias)
        if job.noise:
            noise = noises[index]
            if (abs(noise["f_low"] / NOISE_LOW - 1) > 1e-6
                    or abs(noise["f_high"] / NOISE_HIGH - 1) > 1e-6):
                raise SweepError(f"noise at {noise['f_low']:g} and "
                                 f"{noise['f_high']:g} Hz, expected {NOISE_LOW:g} "
                                 f"and {NOISE_HIGH:g}")
            point.update(noise)
        result.append((gate, drain, point))
    return result


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

def rows(job, text):
    listed = []
    for gate, drain, point in points(job, text):
        # ID is the drain terminal current, junction leakage included, since
        # the noise is sensed in that same branch.
        current = abs(point["id"])
        head = (job.kind, job.corner, job.length, job.width)

        # output curves
        if job.table == "output":
            listed.append(head + (gate, drain, current / job.width))
            continue

        # small-signal and noise
        shot = 2 * CHARGE * current
        listed.append(head + (
            job.vsb, gate, drain,
            current / job.width,
            abs(point["gm"]) / current,
            abs(point["gds"]) / current,
            abs(point["cgg"]) / job.width,
            point["s_low"] / shot,
            point["s_high"] / shot,
        ))
    return listed


def triode_rows(job, text):
    records = parse_log(text, TRIODE_LINES)
    check_plots(records, "triode", "op")
    found = [values for _, _, values in records]
    if len(found) != len(job.sources):
        raise SweepError(f"{len(found)} operating points, expected {len(job.sources)}")

    listed = []
    gate = SUPPLY[job.corner] if job.kind == "nmos" else 0.0
    for source, values in zip(job.sources, found):
        for name, wanted in (("source", source), ("drain", source + TRIODE_ACROSS),
                             ("gate", gate), ("bulk", job.bulk_voltage(source))):
            if abs(values[name] - wanted) > 2e-6:
                raise SweepError(f"{name} at {values[name]:g} V, expected {wanted:g} V")

        # The channel current is taken as half the difference of the drain and
        # source currents, so that leakage shared by both ends cancels.
        channel = (values["source_current"] - values["drain_current"]) / 2
        if channel <= 0:
            raise SweepError(f"channel current {channel:g} A at source {source:g} V")
        # gate tunnelling current per um2 of gate, as a magnitude
        gate_current = abs(values["gate_current"]) / (job.width * job.length)
        listed.append((job.kind, job.corner, job.bulk, job.length, job.width, source,
                       TRIODE_ACROSS / channel, gate_current))
    return listed


def resistor_voltages(job, text):
    """Voltage across every instance, all lines from the single operating point."""
    records = parse_log(text, RESISTOR_LINES)
    plots = {plot for _, plot, _ in records}
    if len(plots) != 1 or not plots.pop().startswith("op"):
        raise SweepError("'resistor' lines do not come from one op plot: an analysis failed")
    indices = [values["index"] for _, _, values in records]
    if indices != list(range(len(job.sizes))):
        raise SweepError(f"{len(indices)} resistor lines out of order or missing, "
                         f"expected {len(job.sizes)}")
    voltages = [values["voltage"] for _, _, values in records]
    for index, voltage in enumerate(voltages):
        if voltage <= 0:
            raise SweepError(f"instance {index} at {voltage:g} V")
    return voltages


def resistor_rows(job, text):
    resistances = [voltage / resistor_current(width, length) for voltage, (width, length)
                   in zip(resistor_voltages(job, text), job.sizes)]
    if job.table == "rppd":
        return [(job.corner, width, length, resistance)
                for (width, length), resistance in zip(job.sizes, resistances)]

    # mean and sample sigma of each size
    groups = {}
    for size, resistance in zip(job.sizes, resistances):
        groups.setdefault(size, []).append(resistance)
    listed = []
    for (width, length), values in groups.items():
        if len(values) < 2:
            raise SweepError(f"{width:g} x {length:g} um: one instance gives no sigma")
        mean = sum(values) / len(values)
        variance = sum((value - mean) ** 2 for value in values) / (len(values) - 1)
        listed.append((width, length, len(values), mean, 100 * math.sqrt(variance) / mean))
    return listed


def collect(job, text):
    if isinstance(job, TriodeJob):
        return triode_rows(job, text)
    if isinstance(job, ResistorJob):
        return resistor_rows(job, text)
    return rows(job, text)


def write_table(path, columns, table):
    """Whole table to a side file first, so a failure leaves no partial table."""
    partial = path + ".partial"
    with open(partial, "w") as handle:
        handle.write(BANNER + "\n")
        handle.write(",".join(columns) + "\n")
        for row in sorted(table):
            handle.write(",".join(value if isinstance(value, str) else f"{value:.5g}"
                                  for value in row) + "\n")
    os.replace(partial, path)


# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------

FILES = {
    "mos":    (("mos", MOS_COLUMNS),),
    "output": (("output", OUTPUT_COLUMNS),),
    "triode": (("triode", TRIODE_COLUMNS),),
    "rppd":   (("rppd", RPPD_COLUMNS), ("rppd_mismatch", MISMATCH_COLUMNS)),
}


def selection(text):
    names = tuple(dict.fromkeys(name.strip() for name in text.split(",")))
    unknown = [name for name in names if name not in TABLES]
    if unknown or not names:
        raise argparse.ArgumentTypeError(f"unknown table {','.join(unknown)}; "
                                         f"choose from {','.join(TABLES)}")
    return names


def sweep(out, run, tables=TABLES, parallel=PARALLEL):
    init = spiceinit()
    listed = jobs(tables)

    def one(job):
        return job, run_deck(build(job), os.path.join(run, job.name), init)

    # a few ngspice runs at a time
    found = {name: [] for table in tables for name, _ in FILES[table]}
    pool = ThreadPoolExecutor(max_workers=parallel)
    try:
        for job, text in pool.map(one, listed):
            try:
                found[job.table] += collect(job, text)
            except SweepError as error:
                raise SweepError(f"{os.path.join(run, job.name)}: {error}") from None
    finally:
        pool.shutdown(cancel_futures=True)

    # chosen tables only
    os.makedirs(out, exist_ok=True)
    written = {}
    for table in tables:
        for name, columns in FILES[table]:
            path = os.path.join(out, f"{name}.csv")
            write_table(path, columns, found[name])
            written[path] = len(found[name])
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the device tables from ngspice sweeps.")
    parser.add_argument("--out", default=os.path.join("miramp", "sizing", "tables"))
    parser.add_argument("--run", default=os.path.join("build", "sweep"))
    parser.add_argument("--tables", type=selection, default=TABLES,
                        help=f"comma-separated, from {','.join(TABLES)} (default all)")
    parser.add_argument("--parallel", type=int, default=PARALLEL,
                        help="ngspice runs at a time")
    args = parser.parse_args(argv)
    if args.parallel < 1:
        parser.error("--parallel must be at least 1")

    start = time.monotonic()
    try:
        written = sweep(args.out, args.run, args.tables, args.parallel)
    except SweepError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    for path, count in written.items():
        print(f"{path}: {count} rows")
    print(f"sweep: {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
