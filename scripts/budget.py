# Error budget of the transimpedance amplifier
import argparse
import concurrent.futures
import functools
import glob
import math
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

import numpy

import gmid
import headroom
import power
from records import RecordError, number, read_table, spice_value

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "signoff/tia.toml"
# the crossings of the specification's ranges add their corners to the sign-off configuration
CROSSINGS = "benches/crossings.toml"
LIMITS = ROOT / "signoff" / "tia.limits.toml"
OWN_RUNS = ROOT / "build" / "budget"
SIGNOFF_RUNS = ROOT / "build" / "signoff"
DUT = "xdut."
LEAVES = ("tia_bias", "tia_inp", "tia_out", "tia_cmfb", "tia_fb")
RECORDS = {"headroom": "headroom.txt", "ac": "run.log", "ealoop": "ea_idle_dm.dat",
           "gain": "run.log", "noisesplit": "noise_parts.txt", "power": "power.txt",
           "iq": "command.log"}

# design values of the architecture
BOLTZMANN = 1.380649e-23
IBIAS = 20e-6
IQ = 200e-6
RL = 560.0
RF = 2000.0
NOISE_GAIN = 11.0
NOISE_TRANSCONDUCTANCE = 5.45e-3
# the low step's switched branch, Rf2 = Rf1, in parallel
RF2 = 2000.0
FREQUENCY = 1e6
FLAG_MV = 30.0
# the shared pair's Iq budget: 3-sigma mismatch and corner spread against the typical value
IQ_MISMATCH_PCT = 15.0
IQ_SPREAD = (0.85, 1.15)
# the locked window of one side's Iq
IQ_WINDOW_UA = (130.0, 270.0)
# Iq runs: every corner at both supplies, the lowest crossing at its supply, and 30 fixed
# seeds at tt and at the two extreme corners, each at its own supply
IQ_SUPPLIES = (1.08, 1.32)
IQ_CROSSINGS = (("x_ss_cold_bcs", 1.08),)
IQ_SAMPLES = 30
IQ_SAMPLE_POINTS = (("tt", 1.2), ("ss_cold", 1.08), ("ff_hot", 1.32))
# a 1 mV source in series with one gate copy's gate, in a copy of the project
OFFSET_MV = 1.0
OFFSET_COPIES = ("xcpp", "xcnn")
# noise points: corner and gain step; the low step's run folder carries signoff's suffix of lo=1
NOISE_POINTS = (("tt", "high"), ("ss_hot", "high"), ("ss_hot", "low"),
                ("x_ff_hot_low", "high"), ("x_ff_hot_low", "low"))
STEP_SUFFIX = {"high": "", "low": "_lo_1.0"}
# the headroom runs give every hand estimate its VDS, so they run at the noise corners too
EXTRA_HEADROOM = ("x_ff_hot_low",)
POWER_CORNER = "tt"
NOMINAL_VDS = 0.4

# rppd and cap_cmim: sheet ohm/sq, ohm um of the two heads, F/um2
RPPD_SHEET = 258.4
RPPD_HEADS = 70.0
CMIM_AREA = 1.5e-15

# kit mismatch, one device, 1 sigma: threshold V um, current factor um
MISMATCH_VT = {"nmos": 3.9e-3, "pmos": 2.2e-3}
MISMATCH_BETA = {"nmos": 5.0e-3, "pmos": 3.3e-3}

# noise rows: name, block instances, device instances (None: the rest of the block)
NOISE_BLOCKS = (
    ("stage-1 pair", ("xinp",), ("xm1", "xm2")),
    ("folding sinks", ("xinp",), ("xms1", "xms2", "xmk1", "xmk2")),
    ("top sources", ("xinp",), ("xmu1", "xmu2")),
    ("cascodes", ("xinp",), ("xmc1", "xmc2", "xmd1", "xmd2")),
    ("input network", ("xinp",), ("xrn1", "xrn2", "xsn", "xtn1", "xtn2")),
    ("stage-1 tail, bias, Cc", ("xinp",), None),
    ("feedback resistors", ("xfb",), None),
    ("output stage", ("xoutp", "xoutn"), None),
    ("cmfb", ("xcmfb",), None),
    ("bias", ("xbias",), None),
)
NOISE_ROWS = tuple(row for row, _, _ in NOISE_BLOCKS)
STAGE_ONE = ("stage-1 pair", "folding sinks", "top sources", "cascodes", "stage-1 tail, bias, Cc")
REST = ("output stage", "cmfb", "bias")
# budget by gain step, pA/rtHz: the high step's at ss_hot, the low step's at ss_hot and at
# x_ff_hot_low; the rows add in power to no more than the total. At the low step the stage's
# rows and the output stage's grow with the noise transconductance (5.45 to 5.98 mS: Rf2 and
# the input network's admittance), the feedback resistors with their halved resistance, and
# the input network's resistors add their own row; Cc at o1 is the same at both steps
NOISE_BUDGET = {
    "high": {"stage-1 pair": 13.85, "folding sinks": 7.5, "top sources": 4.6, "cascodes": 0.8,
             "stage-1 tail, bias, Cc": 0.3, "feedback resistors": 4.45, "output stage": 3.6,
             "total": 17.4},
    "low": {"stage-1 pair": 15.0, "folding sinks": 8.15, "top sources": 4.97, "cascodes": 0.85,
            "input network": 1.2, "stage-1 tail, bias, Cc": 0.3, "feedback resistors": 6.27,
            "output stage": 4.0, "total": 19.6},
}
# where each step's budget holds
NOISE_BUDGET_CORNERS = {"high": ("ss_hot",), "low": ("ss_hot", "x_ff_hot_low")}


class BudgetError(Exception):
    """A missing table, run or record."""


# arithmetic

def parallel(*resistances):
    return 1 / sum(1 / value for value in resistances)


def open_loop_gain(a1, g, t):
    """A0 = A1 G T / (1 + T): stage 1 times the closed local loop of the output stage."""
    return a1 * g * t / (1 + t)


def zt_error_pct(a0):
    """Transimpedance error of the main loop, noise gain 11 over A0, in %."""
    return 100 * NOISE_GAIN / a0


def shared(delta_p, delta_n, gm_id_p, gm_id_n):
    """Iq change (fraction) when each output device alone would move by delta: the local
    loop balances the two currents, so each side counts by the other's gm/ID."""
    return (gm_id_n * delta_p + gm_id_p * delta_n) / (gm_id_p + gm_id_n)


def shared_sigma(sigma_p, sigma_n, gm_id_p, gm_id_n):
    """1 sigma of shared() for independent sides."""
    return math.hypot(gm_id_n * sigma_p, gm_id_p * sigma_n) / (gm_id_p + gm_id_n)


def three_sigma_sum(sigmas, systematics):
    """3 sigma of the independent random terms plus the systematic terms in full."""
    return 3 * math.sqrt(sum(value ** 2 for value in sigmas)) + sum(abs(value) for value in systematics)


def mirror_sigma(kind, gm_id, first, second):
    """1 sigma current ratio error (fraction) of two devices given as (w_um, l_um)."""
    areas = [1 / (w * l) for w, l in (first, second)]
    return math.hypot(gm_id * MISMATCH_VT[kind], MISMATCH_BETA[kind]) * math.sqrt(sum(areas))


def device_sigma(kind, gm_id, size):
    """1 sigma current error (fraction) of one device (w_um, l_um) at a fixed gate voltage."""
    return math.hypot(gm_id * MISMATCH_VT[kind], MISMATCH_BETA[kind]) / math.sqrt(size[0] * size[1])


def vgs_sigma(kind, gm_id, size):
    """1 sigma gate-voltage error (V) of one diode (w_um, l_um) at a fixed current."""
    return math.hypot(MISMATCH_VT[kind], MISMATCH_BETA[kind] / gm_id) / math.sqrt(size[0] * size[1])


def copy_sensitivity(gm_id_p, gm_id_n, resistance):
    """Iq change (fraction) per ampere of current into one output gate.

    The current moves that gate alone by its resistance; the local loop moves both gates
    together until the MP and MN currents balance again, so Iq changes by the two devices'
    gm/ID in series. A current into gp lowers Iq, one into gn raises it."""
    return gm_id_p * gm_id_n / (gm_id_p + gm_id_n) * resistance


def rppd(w_um, l_um):
    return RPPD_SHEET * l_um / w_um + RPPD_HEADS / w_um


# netlist and gm/ID tables

def spice_number(text):
    try:
        return spice_value(text)
    except RecordError as error:
        raise BudgetError(str(error)) from None


@functools.lru_cache
def sizes():
    """(kind, w_um, l_um) of every instance of the cells, as 'block.instance' of the top."""
    paths = [ROOT / "cells" / f"{cell}.spice" for cell in ("tia",) + LEAVES]
    cells, _ = headroom.netlist([str(path) for path in paths])
    found = {}
    for words in cells["tia"]:
        cell = [word for word in words if "=" not in word][-1]
        for device in cells.get(cell, []):
            settings = dict(word.split("=") for word in device if "=" in word)
            kind = [word for word in device if "=" not in word][-1]
            kind = kind.removeprefix("sg13_lv_")
            found[f"{words[0]}.{device[0]}"] = (kind, 1e6 * spice_number(settings["w"]),
                                                1e6 * spice_number(settings["l"]))
    return found


def plate_area(capacitor):
    """Area (um2) of one capacitor drawn as MIM units, xcn1a, xcn1b and so on."""
    units = [size for name, size in sizes().items() if name.startswith(capacitor)]
    if not units:
        raise KeyError(capacitor)
    return sum(w * l for _, w, l in units)


def ratio(instance):
    _, w, l = sizes()[instance]
    return w / l


@functools.lru_cache
def corners():
    """Every corner by name: the specification's and the crossings', with the configuration
    that holds it."""
    found = {}
    for config, path in ((CONFIG, LIMITS), (CROSSINGS, ROOT / CROSSINGS)):
        with open(path, "rb") as handle:
            for corner in tomllib.load(handle).get("corner", []):
                found[corner["name"]] = dict(corner, config=config)
    return found


def signoff_corners():
    return [name for name, corner in corners().items() if corner["config"] == CONFIG]


@functools.lru_cache
def curve(kind, l_um, vds, process, temp, sweep):
    path = gmid.table_path(gmid.DEFAULT_OUT, kind, process, temp)
    if not path.is_file():
        if not sweep:
            raise BudgetError(f"no gm/ID table {path.name}")
        print(f"# sweeping gm/ID table {path.name}", flush=True)
        gmid.run_sweep(kind, process, temp)
    return gmid.select(table_rows(path), l_um, vds)


@functools.lru_cache
def table_rows(path):
    return gmid.read_table(path)


def bracket(grid, value):
    """Grid points around value and their linear weights; value clipped to the grid."""
    value = min(max(value, grid[0]), grid[-1])
    upper = next(index for index, point in enumerate(grid) if point >= value)
    if grid[upper] == value:
        return [(grid[upper], 1.0)]
    low, high = grid[upper - 1], grid[upper]
    fraction = (value - low) / (high - low)
    return [(low, 1 - fraction), (high, fraction)]


class Device:
    """Operating point of one device from the gm/ID tables at its current, size and VDS.

    Off-grid L and VDS are interpolated between table points of the same current per square."""

    def __init__(self, instance, current, vds, corner, sweep=True):
        kind, self.w, self.l = sizes()[instance]
        self.kind, self.current, self.corner = kind, current, corner
        setting = corners()[corner]
        self.process, self.temp = setting["process"], setting["temp"]
        self.sweep = sweep
        sums = {}
        for length, length_weight in bracket(gmid.LENGTHS_UM, self.l):
            for drain, drain_weight in bracket(gmid.DRAIN_VOLTAGES, vds):
                rows = curve(kind, length, drain, self.process, self.temp, sweep)
                point = at_density(rows, current / (self.w * 1e-6) * length / self.l)
                gm_per_width = point["gm_id"] * point["id_per_w"]
                point["gamma"] = point["sid_per_w"] / gm_per_width
                point["flicker_area"] = point["sfl_per_w"] * length / gm_per_width ** 2
                for name in ("gm_id", "gm_gds", "vdss", "vgs", "gamma", "flicker_area"):
                    sums[name] = sums.get(name, 0.0) + length_weight * drain_weight * point[name]
        self.gm_id, self.gm_gds, self.vdss, self.vgs = (sums[name] for name in
                                                        ("gm_id", "gm_gds", "vdss", "vgs"))
        self.gm = self.gm_id * current
        self.gds = self.gm / self.gm_gds
        self.vds = vds
        # drain noise: thermal and flicker at 1 Hz, A^2/Hz
        self.thermal = sums["gamma"] * self.gm
        self.flicker = sums["flicker_area"] * self.gm ** 2 / (self.w * 1e-6 * self.l)

    def noise(self, frequency=FREQUENCY):
        return self.thermal + self.flicker / frequency

    def nmos_gds(self):
        """gds with the NMOS self-gain of the same L, VDS and gm/ID."""
        gain = 0.0
        for length, length_weight in bracket(gmid.LENGTHS_UM, self.l):
            for drain, drain_weight in bracket(gmid.DRAIN_VOLTAGES, self.vds):
                rows = curve("nmos", length, drain, self.process, self.temp, self.sweep)
                gain += length_weight * drain_weight * gmid.interpolate(rows, self.gm_id)["gm_gds"]
        return self.gm / gain


def at_density(rows, density):
    """Table columns at a drain current per width (A/m), log-interpolated along the gate sweep."""
    levels = numpy.log([row["id_per_w"] for row in rows])
    if numpy.any(numpy.diff(levels) <= 0):
        raise BudgetError("drain current is not increasing along the gate sweep")
    if not levels[0] < math.log(density) < levels[-1]:
        raise BudgetError(f"{density:.3g} A/m outside the table")
    return {name: float(numpy.interp(math.log(density), levels, [row[name] for row in rows]))
            for name in gmid.COLUMNS}


# runs

class Job:
    """One signoff sim of a bench on the schematic of every block, and the run folders it
    writes under its own folder in build/budget: the budget reads devices by their schematic
    names."""

    def __init__(self, bench, corner, points, out, step="high", at=(), samples=0, jobs=1,
                 project=ROOT, fallback=True, prepare=None):
        self.bench, self.corner, self.points, self.out = bench, corner, points, out
        self.step, self.at, self.samples, self.jobs = step, at, samples, jobs
        self.project, self.fallback, self.prepare = project, fallback, prepare

    def command(self):
        command = ["signoff", "sim", corners()[self.corner]["config"], self.bench, "--corner",
                   self.corner, "--schematic", "--samples", str(self.samples), "--out",
                   str(self.out), "-j", str(self.jobs)]
        for setting in (("lo=1",) if self.step == "low" else ()) + tuple(self.at):
            command += ["--at", setting]
        return command

    def folder(self, point):
        return self.out / "spec" / self.bench / point

    def run(self):
        """Run the bench; the folders that hold its record, and what went wrong."""
        if self.prepare:
            self.prepare()
        command = self.command()
        print("# running " + " ".join(command[2:]), flush=True)
        try:
            result = subprocess.run(command, cwd=self.project, capture_output=True, text=True)
        except FileNotFoundError:
            raise BudgetError("signoff not found; --no-sim uses the runs that exist") from None
        output = (result.stdout + result.stderr).splitlines()
        found = {point: self.folder(point) for point in self.points
                 if (self.folder(point) / RECORDS[self.bench]).is_file()}
        failures = []
        if len(found) < len(self.points):
            missing = [point for point in self.points if point not in found]
            failures.append(f"{' '.join(command[2:])} exited {result.returncode} and wrote no "
                            f"{RECORDS[self.bench]} at {', '.join(missing)}: {' '.join(output[-3:])}")
        elif result.returncode != 0:
            # a row missed at a corner it does not name also exits non-zero
            print(f"# {self.bench} {self.corner}: signoff sim exited {result.returncode}: "
                  + "; ".join(line.strip() for line in output if "missed" in line))
        return found, failures

    def existing(self):
        """The newest folder of each point that holds its record: this job's own, or one of a
        sign-off run in build/signoff (which names the low step's folders lo_1, where signoff
        sim names them lo_1.0)."""
        found = {}
        for point in self.points:
            candidates = [self.folder(point)]
            if self.fallback:
                candidates += [pathlib.Path(path) for folder in sorted({point, point.removesuffix(".0")})
                               for path in glob.glob(str(SIGNOFF_RUNS / "*" / "spec" / self.bench / folder))]
            existing = [path for path in candidates if (path / RECORDS[self.bench]).is_file()]
            if existing:
                found[point] = max(existing, key=lambda path: (path / RECORDS[self.bench]).stat().st_mtime)
        return found


def bench_job(bench, corner, step="high"):
    """A bench at one corner and step, in build/budget/BENCH/POINT."""
    point = corner + STEP_SUFFIX[step]
    return Job(bench, corner, [point], OWN_RUNS / bench / point, step=step)


def iq_point(corner, vdd):
    """signoff's folder name of an iq run at a corner and supply."""
    return f"{corner}_vdd_{vdd:g}"


def run_jobs(jobs, simulate, failures, parallel=1):
    """Folders by (bench, point) of every job: run now, at most parallel at once, or else the
    newest that exist."""
    if not simulate:
        return {(job.bench, point): folder for job in jobs for point, folder in job.existing().items()}
    folders = {}
    with concurrent.futures.ThreadPoolExecutor(max(1, parallel)) as pool:
        for job, (found, failed) in zip(jobs, pool.map(Job.run, jobs)):
            folders.update({(job.bench, point): folder for point, folder in found.items()})
            failures += failed
    return folders


def sample_folders(job, point):
    """Sample folders of a mismatch run at one point, by sample number."""
    found = {}
    for path in glob.glob(str(job.folder(point + "_sample_*"))):
        folder = pathlib.Path(path)
        if (folder / RECORDS[job.bench]).is_file():
            found[int(folder.name.rsplit("_", 1)[1])] = folder
    return found


# the scratch copy of the project for a run with one gate copy offset

def offset_project(target, copy, millivolts):
    """A copy of what the iq bench needs, at target, with a dc source of millivolts in series
    with the gate of one tia_out instance (none if copy is None)."""
    if target.exists():
        shutil.rmtree(target)
    for folder in ("cells", "scripts"):
        shutil.copytree(ROOT / folder, target / folder, ignore=shutil.ignore_patterns("__pycache__"))
    (target / "benches").mkdir(parents=True)
    shutil.copy(ROOT / "benches" / "iq.sp", target / "benches" / "iq.sp")
    (target / "signoff").mkdir()
    for config in ("tia.toml", "tia.limits.toml"):
        shutil.copy(ROOT / "signoff" / config, target / "signoff" / config)
    if copy is None:
        return
    path = target / "cells" / "tia_out.spice"
    lines = path.read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [copy]]
    if len(found) != 1:
        raise BudgetError(f"{path}: {len(found)} instances {copy}, expected one")
    words = lines[found[0]].split()
    gate = words[2]
    words[2] = f"{gate}_offset"
    # the source lifts the gate above the net it copies
    lines[found[0]:found[0] + 1] = [" ".join(words), f"voffset {gate}_offset {gate} dc {millivolts:g}m"]
    path.write_text("\n".join(lines) + "\n")


def offset_job(copy):
    """The iq bench at tt and 1.20 V in a copy of the project with one gate copy offset by
    OFFSET_MV (copy None: the copy without it)."""
    folder = OWN_RUNS / "iqoffset" / (copy or "none")
    return Job("iq", "tt", [iq_point("tt", 1.2)], folder / "run", at=("vdd=1.2",),
               project=folder / "project", fallback=False,
               prepare=lambda: offset_project(folder / "project", copy, OFFSET_MV))


def iq_jobs():
    """Iq at every corner and both supplies, at the lowest crossing, and the mismatch runs."""
    spread = [Job("iq", corner, [iq_point(corner, vdd) for vdd in IQ_SUPPLIES], OWN_RUNS / "iq" / corner,
                  at=("vdd=" + ",".join(f"{vdd:g}" for vdd in IQ_SUPPLIES),))
              for corner in signoff_corners()]
    spread += [Job("iq", corner, [iq_point(corner, vdd)], OWN_RUNS / "iq" / iq_point(corner, vdd),
                   at=(f"vdd={vdd:g}",)) for corner, vdd in IQ_CROSSINGS]
    samples = [Job("iq", corner, [iq_point(corner, vdd)], OWN_RUNS / "iqsamples" / iq_point(corner, vdd),
                   at=(f"vdd={vdd:g}",), samples=IQ_SAMPLES, jobs=2, fallback=False)
               for corner, vdd in IQ_SAMPLE_POINTS]
    offsets = [offset_job(copy) for copy in (None,) + OFFSET_COPIES]
    return spread, samples, offsets


def name(folder, cells=ROOT / "cells"):
    """Run folder as printed, marked when its cells are not the ones in cells/ now."""
    if not folder:
        return "not run"
    leaves = headroom.netlist([str(cells / f"{cell}.spice") for cell in LEAVES])[0]
    ran = headroom.netlist([str(folder / "cells.spice")])[0]
    current = all(leaves.get(cell) == body for cell, body in ran.items())
    return str(folder.relative_to(ROOT)) + ("" if current else " (older cells)")


def printed(path, figure):
    """Last 'figure = number' line of a log."""
    if not path.is_file():
        raise BudgetError(f"{path}: missing file")
    values = re.findall(rf"^{figure} = (\S+)$", path.read_text(), re.MULTILINE)
    if not values:
        raise BudgetError(f"{path}: no {figure}")
    return number(path, 0, values[-1])


def low_frequency_loop_gain(folder):
    frequency, real, imaginary = read_table(str(folder / "ea_idle_dm.dat"), ["frequency", "t", "t"])
    return abs(complex(real[0], imaginary[0])), frequency[0]


def idle_vds(folder):
    """VDS at idle by 'block.instance', from a headroom run."""
    devices, _, values = headroom.operating_points(str(folder))
    return {device.removeprefix(DUT): values[device, "idle"][0] for device in devices}


def noise_parts(folder):
    """Output noise (V/rtHz) by device, total, and the factor that refers it to Id."""
    path = folder / "noise_parts.txt"
    if not path.is_file():
        raise BudgetError(f"{path}: missing file")
    values = {}
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        key, equals, text = line.rpartition(" = ")
        if not equals:
            raise BudgetError(f"{path}:{line_number}: unparsed line {line!r}")
        values.setdefault(key.strip(), []).append(number(path, line_number, text.strip()))
    if not all(key in values for key in ("frequency", "onoise_spectrum", "inoise_spectrum")):
        raise BudgetError(f"{path}: no frequency, onoise_spectrum or inoise_spectrum")
    total, inoise = values.pop("onoise_spectrum")[0], values.pop("inoise_spectrum")[0]
    values.pop("frequency")
    # keep device totals; their parts follow each as DEVICE_PART
    devices = {}
    for key in sorted(values):
        if not any(key.startswith(device + "_") for device in devices):
            devices[key] = values[key][0]
    added = math.sqrt(sum(value ** 2 for value in devices.values()))
    if not math.isclose(added, total, rel_tol=1e-6):
        raise BudgetError(f"{folder}: device parts add to {added:.4g} V/rtHz, total {total:.4g}")
    return devices, total, 2 * inoise / total


def noise_row(device):
    """Noise row of an ngspice device name such as onoise_n.xdut.xinp.xm1.nsg13_lv_pmos."""
    block, instance = (device.split(".") + ["", "", "", ""])[2:4]
    for row, blocks, instances in NOISE_BLOCKS:
        if block in blocks and (instances is None or instance in instances):
            return row
    raise BudgetError(f"device {device} is in no noise row")


# hand estimates

def output_currents():
    """Design currents (A) of one output stage's devices, followed from IBIAS by their ratios;
    the output devices at Iq."""
    line = IBIAS * ratio("xbias.xmn1") / ratio("xbias.xmn0")
    nb = line * ratio("xbias.xmp1") / ratio("xbias.xmp0")
    tail = nb * ratio("xoutp.xet") / ratio("xbias.xmnb")
    sink = nb * ratio("xoutp.xpsk") / ratio("xbias.xmnb")
    follower = line * ratio("xoutp.xpls") / ratio("xbias.xmp0")
    currents = {"xoutp.xmp": IQ, "xoutp.xmn": IQ, "xoutp.xet": tail,
                "xoutp.xmpr": sink - follower, "xoutp.xpsk": sink, "xoutp.xpls": follower,
                "xoutp.xmnr": line * ratio("xoutp.xnsr") / ratio("xbias.xmp0"),
                "xoutp.xnsr": line * ratio("xoutp.xnsr") / ratio("xbias.xmp0"),
                "xoutp.xsp": nb * ratio("xoutp.xbcp") / ratio("xbias.xmnb"),
                "xoutp.xsn": line * ratio("xoutp.xbcn") / ratio("xbias.xmp0")}
    # the pair's halves, their loads and every copy of them
    for instance in ("xea", "xeb", "xla", "xlb", "xcpp", "xcpn", "xcpm", "xdnm", "xcnn", "xcnp",
                     "xkpn", "xknp"):
        currents[f"xoutp.{instance}"] = tail / 2
    for instance, diode in (("xlcp", "xoutp.xsp"), ("xlcn", "xoutp.xsn")):
        currents[f"xoutp.{instance}"] = currents[diode]
    return currents


def stage_one(corner, vds, sweep):
    """Stage-1 devices at their mirror currents, and the output-stage devices."""
    # follow the lines: pbi from IBIAS, nbi from pbi, the top-source reference from nbi
    pbi = IBIAS * ratio("xbias.xmn3") / ratio("xbias.xmn0")
    nbi = pbi * ratio("xbias.xmp5") / ratio("xbias.xmp4")
    tail = pbi * ratio("xinp.xmt") / ratio("xbias.xmp4")
    sink = nbi * ratio("xinp.xms1") / ratio("xbias.xmni")
    top = nbi * ratio("xinp.xmbt") / ratio("xbias.xmni") * ratio("xinp.xmu1") / ratio("xinp.xmut")
    currents = {"xinp.xm1": tail / 2, "xinp.xms1": sink, "xinp.xmk1": tail / 2 + top - sink,
                "xinp.xmc1": top, "xinp.xmd1": top, "xinp.xmu1": top}
    currents.update(output_currents())
    return {instance: Device(instance, current, abs(vds.get(instance, NOMINAL_VDS)), corner, sweep)
            for instance, current in currents.items()}


def gain_estimate(devices, silicon=False):
    """A1, G, T and A0 from the devices; silicon takes PMOS gds as an NMOS's."""
    def ro(device):
        return 1 / (device.nmos_gds() if silicon and device.kind == "pmos" else device.gds)
    pair, sink, steer = devices["xinp.xm1"], devices["xinp.xms1"], devices["xinp.xmk1"]
    ncas, pcas, top = devices["xinp.xmc1"], devices["xinp.xmd1"], devices["xinp.xmu1"]
    down = ncas.gm * ro(ncas) * parallel(ro(pair), ro(sink), ro(steer))
    up = pcas.gm * ro(pcas) * ro(top)
    a1 = pair.gm * parallel(down, up)
    r1, r2 = divider()
    g = 1 + r1 / r2
    mu = devices["xoutp.xea"].gm * rppd(*sizes()["xoutp.xrmp"][1:])
    t = mu * (devices["xoutp.xmp"].gm + devices["xoutp.xmn"].gm) * RL / g
    return a1, g, t, open_loop_gain(a1, g, t)


def input_network(step, frequency=FREQUENCY):
    """Admittance (S, complex) of one side's input network at the low step: its capacitor and
    resistor in series from the input to the switch, whose few ohms are left out; none at the
    high step, where the switch is open."""
    if step != "low":
        return 0j
    capacitance = CMIM_AREA * plate_area("xinp.xcn1")
    resistance = rppd(*sizes()["xinp.xrn1"][1:])
    return 1 / (resistance + 1 / (2j * math.pi * frequency * capacitance))


def noise_transconductance(step):
    """Admittance that refers the stage's voltage noise to Id: at the low step the switched Rf2
    adds its conductance and the input network its admittance."""
    if step != "low":
        return NOISE_TRANSCONDUCTANCE
    return abs(NOISE_TRANSCONDUCTANCE + 1 / RF2 + input_network(step))


def feedback_noise(kelvin, step):
    """Current noise of both sides' feedback resistors, A/rtHz referred to Id."""
    conductance = 1 / RF + (1 / RF2 if step == "low" else 0.0)
    return math.sqrt(2 * 4 * BOLTZMANN * kelvin * conductance)


def input_network_noise(kelvin, step):
    """Current noise of both sides' input-network resistors, A/rtHz referred to Id: each
    resistor's voltage noise drives its branch's admittance into the input."""
    return math.sqrt(2 * 4 * BOLTZMANN * kelvin * input_network(step).real)


# cap_cmim's area capacitance at the kit's passive corners, over its typical
CAP_CORNER = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}


def compensation(corner=None):
    """Capacitance at each o1 (F): Cc, the same at both steps; at a corner's passives if given."""
    scale = CAP_CORNER[corners()[corner].get("cap", "typ")] if corner else 1.0
    return scale * CMIM_AREA * plate_area("xinp.xcc1")


def noise_estimate(devices, corner, step="high"):
    """Hand noise (A/rtHz referred to Id) by row at a gain step."""
    kelvin = corners()[corner]["temp"] + 273.15
    pair, sink, steer = devices["xinp.xm1"], devices["xinp.xms1"], devices["xinp.xmk1"]
    ncas, pcas, top = devices["xinp.xmc1"], devices["xinp.xmd1"], devices["xinp.xmu1"]
    # cascodes degenerated by the resistance at their sources
    down = parallel(1 / pair.gds, 1 / sink.gds, 1 / steer.gds)
    cascode = (ncas.noise() / (1 + ncas.gm * down) ** 2
               + pcas.noise() / (1 + pcas.gm / top.gds) ** 2)
    # input-referred voltage noise, both sides, V^2/Hz
    voltage = {"stage-1 pair": 2 * pair.noise() / pair.gm ** 2,
               "folding sinks": 2 * (sink.noise() + steer.noise()) / pair.gm ** 2,
               "top sources": 2 * top.noise() / pair.gm ** 2,
               "cascodes": 2 * cascode / pair.gm ** 2,
               "output stage": 2 * output_stage_noise(devices) / stage_one_gain(devices, corner) ** 2}
    rows = dict.fromkeys(NOISE_ROWS, 0.0)
    rows.update({row: math.sqrt(value) * noise_transconductance(step) for row, value in voltage.items()})
    rows["feedback resistors"] = feedback_noise(kelvin, step)
    rows["input network"] = input_network_noise(kelvin, step)
    return rows


def stage_one_gain(devices, corner, frequency=FREQUENCY):
    """Stage 1's gain at 1 MHz, which Cc at o1 sets at both steps: the pair's gm into Cc, less
    the share of its current that the folding node keeps. The node's own conductance (the pair's,
    the sinks') takes part of it from the cascode's source, whose input admittance falls with
    o1's impedance over the cascode's output resistance."""
    pair, sink, steer, ncas = (devices[instance] for instance in
                               ("xinp.xm1", "xinp.xms1", "xinp.xmk1", "xinp.xmc1"))
    load = 1 / (2j * math.pi * frequency * compensation(corner))
    entry = (ncas.gm + ncas.gds) / (1 + ncas.gds * load)
    share = entry / (entry + pair.gds + sink.gds + steer.gds)
    return abs(share * pair.gm * load)


def gate_weights(devices):
    """Shares of a current into gp and into gn that the local loop refers to the pair: a
    current into one gate moves that gate alone, where the pair moves both."""
    gmp, gmn = devices["xoutp.xmp"].gm, devices["xoutp.xmn"].gm
    return gmp / (gmp + gmn), gmn / (gmp + gmn)


def divider():
    """R1 and R2 (ohm) of the output stage's divider: R1 four equal segments, R2 one more."""
    r1 = sum(rppd(*sizes()[f"xoutp.xr1{segment}"][1:]) for segment in "abcd")
    return r1, rppd(*sizes()["xoutp.xr2"][1:])


def output_stage_noise(devices, frequency=FREQUENCY):
    """Voltage noise (V^2/Hz) of one output stage referred to its input vi.

    The one error-amplifier pair reaches both gates alike through the copies, and so do its
    loads and the nm diode and its feed, each with the gain of a unit mirror; a gate copy
    reaches one gate only, weighted by that gate's share of the output current, and so does
    each Rmu, whose voltage drives its gate's resistance. The divider's resistors sit at the
    pair's other input, x."""
    pair = devices["xoutp.xea"]
    kelvin = pair.temp + 273.15
    weight_p, weight_n = gate_weights(devices)
    both = 2 * pair.noise(frequency) + sum(devices[f"xoutp.{instance}"].noise(frequency)
                                           for instance in ("xla", "xlb", "xcpm", "xdnm"))
    one = (weight_p ** 2 * (devices["xoutp.xcpp"].noise(frequency) + devices["xoutp.xcnp"].noise(frequency))
           + weight_n ** 2 * (devices["xoutp.xcpn"].noise(frequency) + devices["xoutp.xcnn"].noise(frequency)))
    rmu = rppd(*sizes()["xoutp.xrmp"][1:])
    resistance = gate_resistances(devices)
    gates = 4 * BOLTZMANN * kelvin / rmu * (weight_p ** 2 * (rmu / resistance["gp"]) ** 2
                                            + weight_n ** 2 * (rmu / resistance["gn"]) ** 2)
    return (both + one + gates) / pair.gm ** 2 + 4 * BOLTZMANN * kelvin * parallel(*divider())


# the output stage's Iq

# the gate that each copy drives, and whether it sources into it (+1) or sinks from it (-1)
COPY_GATES = {"xcpp": ("gp", 1), "xcpn": ("gn", 1), "xcnn": ("gn", -1), "xcnp": ("gp", -1)}


def gate_resistances(devices):
    """Resistance (ohm) at gp and at gn: Rmu to the replica's gate, whose level moves by the
    current over the replica's gm, in parallel with the near copy's output resistance."""
    rmu = rppd(*sizes()["xoutp.xrmp"][1:])
    return {"gp": parallel(rmu + 1 / devices["xoutp.xmpr"].gm, 1 / devices["xoutp.xcpp"].gds),
            "gn": parallel(rmu + 1 / devices["xoutp.xmnr"].gm, 1 / devices["xoutp.xcnn"].gds)}


def gate_sensitivities(devices):
    """Iq change (fraction) per ampere into gp and into gn."""
    gp, gn = devices["xoutp.xmp"].gm_id, devices["xoutp.xmn"].gm_id
    return {gate: sign * copy_sensitivity(gp, gn, resistance)
            for (gate, resistance), sign in zip(gate_resistances(devices).items(), (-1, 1))}


def copy_offset_pct(devices, copy, millivolts):
    """Iq change (%) for a dc source of millivolts in series with one copy's gate: it lifts the
    gate, so a pmos copy sources less and an nmos copy sinks more."""
    gate, sign = COPY_GATES[copy]
    device = devices[f"xoutp.{copy}"]
    change = -device.gm * 1e-3 * millivolts if "pmos" in device.kind else device.gm * 1e-3 * millivolts
    return 100 * gate_sensitivities(devices)[gate] * sign * change


def iq_terms(devices):
    """Random Iq terms (% of Iq, 1 sigma) of one output stage at the given devices, each with
    its basis."""
    mp, mn = devices["xoutp.xmp"], devices["xoutp.xmn"]
    gp, gn = mp.gm_id, mn.gm_id
    corner, sweep = mp.corner, mp.sweep
    size = {instance: value[1:] for instance, value in sizes().items()}
    sensitivity = gate_sensitivities(devices)

    def sigma(instance):
        device = devices[instance]
        return device_sigma(device.kind, device.gm_id, size[instance])

    def copies(instances):
        # each copy's own error into its gate
        return math.sqrt(sum((sensitivity[COPY_GATES[copy][0]] * devices[f"xoutp.{copy}"].current
                              * sigma(f"xoutp.{copy}")) ** 2 for copy in instances))

    resistance = gate_resistances(devices)
    basis = (f"{1e-3 * resistance['gp']:.2f} and {1e-3 * resistance['gn']:.2f} kohm at gp and gn, "
             f"{abs(sensitivity['gp']) * 1e-6:.3f} and {sensitivity['gn'] * 1e-6:.3f} % per uA")
    pmos, nmos = ("xcpp", "xcpn"), ("xcnn", "xcnp")
    terms = [("pmos copies xcpp : xcpn", 100 * copies(pmos),
              f"{devices['xoutp.xcpp'].current * 1e6:.1f} uA each at gm/ID {devices['xoutp.xcpp'].gm_id:.1f}, "
              f"{100 * sigma('xoutp.xcpp'):.2f} % each; {basis}"),
             ("nmos copies xcnn : xcnp", 100 * copies(nmos),
              f"{devices['xoutp.xcnn'].current * 1e6:.1f} uA each at gm/ID {devices['xoutp.xcnn'].gm_id:.1f}, "
              f"{100 * sigma('xoutp.xcnn'):.2f} % each")]
    # replica against its output device; the local loop balances the two sides
    replica_p = mirror_sigma("pmos", gp, size["xoutp.xmp"], size["xoutp.xmpr"])
    replica_n = mirror_sigma("nmos", gn, size["xoutp.xmn"], size["xoutp.xmnr"])
    terms.append(("replicas : MP, MN", 100 * shared_sigma(replica_p, replica_n, gp, gn),
                  f"P {100 * replica_p:.2f} %, N {100 * replica_n:.2f} %"))
    # replica feeds: the pmos replica takes the sink's current less the follower's, the sink
    # from the nb line (xmp1 into xmnb), the follower and the nmos replica from the pb line
    lines = {instance: Device(instance, IBIAS, NOMINAL_VDS, corner, sweep)
             for instance in ("xbias.xmp0", "xbias.xmp1", "xbias.xmnb", "xbias.xmn0")}
    devices = dict(devices, **lines)
    sink, follower = devices["xoutp.xpsk"].current, devices["xoutp.xpls"].current
    share_sink, share_follower = sink / (sink - follower), follower / (sink - follower)
    side_p, side_n = gn / (gp + gn), gp / (gp + gn)
    coefficients = {"xoutp.xpsk": side_p * share_sink, "xbias.xmnb": -side_p * share_sink,
                    "xbias.xmp1": side_p * share_sink, "xoutp.xpls": -side_p * share_follower,
                    "xbias.xmp0": side_p * (share_follower - share_sink) - side_n,
                    "xoutp.xnsr": side_n}
    feeds = math.sqrt(sum((value * sigma(instance)) ** 2 for instance, value in coefficients.items()))
    terms.append(("replica feeds", 100 * feeds,
                  f"pmos replica {1e6 * sink:.0f} less {1e6 * follower:.0f} uA: xpsk, xmnb, xmp1 at "
                  f"{share_sink:.2f}, xpls at {share_follower:.2f}; xnsr; xmp0 in both"))
    terms.append(("IBIAS mirror", 100 * mirror_sigma("nmos", devices["xbias.xmn0"].gm_id,
                                                     size["xbias.xmn1"], size["xbias.xmn0"]),
                  "xmn1 against xmn0: every output-stage line, both sides alike"))
    # cascode-gate stacks: the far copy's drain lies at the stack's two diodes less the cascode's
    # VGS, where the near copy's lies at the output device's VGS; the level error moves the far
    # copy's current by its output conductance
    levels = {}
    for copy, chain, feed in (("xcpn", ("xsp", "xlcp", "xkpn", "xmp"), ("xbcp", "xbias.xmnb")),
                              ("xcnp", ("xsn", "xlcn", "xknp", "xmn"), ("xbcn", "xbias.xmp0"))):
        stack = [f"xoutp.{instance}" for instance in chain]
        level = math.sqrt(sum(vgs_sigma(devices[instance].kind, devices[instance].gm_id, size[instance]) ** 2
                              for instance in stack))
        # the stack's feed moves both its diodes
        feed_kind = devices[feed[1]].kind
        fed = mirror_sigma(feed_kind, devices[feed[1]].gm_id, size[f"xoutp.{feed[0]}"], size[feed[1]])
        level = math.hypot(level, fed * sum(1 / devices[instance].gm_id for instance in stack[:2]))
        far = devices[f"xoutp.{copy}"]
        levels[copy] = (level, sensitivity[COPY_GATES[copy][0]] * far.gds * level)
    terms.append(("cascode-gate levels", 100 * math.hypot(*(value for _, value in levels.values())),
                  f"pk {1e3 * levels['xcpn'][0]:.1f} mV, nk {1e3 * levels['xcnp'][0]:.1f} mV at 1 sigma "
                  "through the far copies' output conductance"))
    return terms


def iq_systematic(devices, vds):
    """Iq change (%) that the idle levels of a headroom run give against the design's equal
    levels: the far copies' VDS against the near ones', and the replicas' against their output
    devices'; with the PMOS gds taken as an NMOS's of the same L beside it."""
    sensitivity = gate_sensitivities(devices)
    found = {}
    for label, silicon in (("model", False), ("silicon", True)):
        def gds(instance):
            device = devices[instance]
            return device.nmos_gds() if silicon and device.kind == "pmos" else device.gds
        # a far copy with more VDS than the near one carries more current into (or out of) its gate
        copies = sum(sensitivity[COPY_GATES[copy][0]] * COPY_GATES[copy][1] * gds(f"xoutp.{copy}")
                     * (vds[f"xoutp.{copy}"] - vds[f"xoutp.{near}"])
                     for copy, near in (("xcpn", "xcpp"), ("xcnp", "xcnn")))
        mp, mn = devices["xoutp.xmp"], devices["xoutp.xmn"]
        replicas = shared((vds["xoutp.xmp"] - vds["xoutp.xmpr"]) * gds("xoutp.xmp") / mp.current,
                          (vds["xoutp.xmn"] - vds["xoutp.xmnr"]) * gds("xoutp.xmn") / mn.current,
                          mp.gm_id, mn.gm_id)
        found[label] = (100 * copies, 100 * replicas)
    return found


# tables

def gain_table(corner_names, runs, sweep):
    print("\nGain: A0 = A1 G T / (1 + T), zt error 11/A0; the ac bench's zt_err_pct beside it")
    print(f"{'figure':34}" + "".join(f"{corner:>10}" for corner in corner_names))
    rows = {key: [] for key in ("a1", "a1sim", "a1peak", "g", "t", "a0", "err", "a0s", "errs",
                                "tsim", "errsim")}
    for corner in corner_names:
        folder = runs.get(("headroom", corner))
        try:
            devices = stage_one(corner, idle_vds(folder) if folder else {}, sweep)
            a1, g, t, a0 = gain_estimate(devices)
            silicon = gain_estimate(devices, silicon=True)[3]
            values = (20 * math.log10(a1), g, t, 20 * math.log10(a0), zt_error_pct(a0),
                      20 * math.log10(silicon), zt_error_pct(silicon))
        except (BudgetError, gmid.GmidError) as error:
            print(f"# {corner}: no hand estimate: {error}")
            values = (None,) * 7
        for key, value in zip(("a1", "g", "t", "a0", "err", "a0s", "errs"), values):
            rows[key].append(value)
        ealoop, ac, gain = (runs.get((bench, corner)) for bench in ("ealoop", "ac", "gain"))
        rows["a1sim"].append(printed(gain / "run.log", "a1_db") if gain else None)
        rows["a1peak"].append(printed(gain / "run.log", "a1_peak_db") if gain else None)
        rows["tsim"].append(low_frequency_loop_gain(ealoop)[0] if ealoop else None)
        rows["errsim"].append(printed(ac / "run.log", "zt_err_pct") if ac else None)
    labels = {"a1": "hand   A1 (dB, budget >= 54)", "a1sim": "sim    A1 at idle (gain)",
              "a1peak": "sim    A1 at the high peak (gain)", "g": "hand   G = 1 + R1/R2",
              "t": "hand   T (budget >= 4)", "tsim": "sim    T at 100 kHz (ealoop idle dm)",
              "a0": "hand   A0 (dB, budget >= 66)", "err": "hand   zt error 11/A0 (%)",
              "a0s": "hand   A0, PMOS gds as NMOS (dB)", "errs": "hand   11/A0, PMOS gds as NMOS (%)",
              "errsim": "sim    zt_err_pct (ac)"}
    for key, label in labels.items():
        print(f"{label:34}" + "".join("   not run" if value is None else f"{value:10.3g}"
                                      for value in rows[key]))
    for bench in ("headroom", "gain", "ealoop", "ac"):
        for corner in corner_names:
            print(f"# {bench} {corner}: {name(runs.get((bench, corner)))}")
    print("# hand: gm/ID tables at the cells' sizes and mirror currents, VDS from the headroom "
          f"run's idle point (else {NOMINAL_VDS:g} V), rppd at its typical sheet")


def noise_split(folder):
    """Simulated noise (A/rtHz referred to Id) by row, from a noisesplit run."""
    parts, _, refer = noise_parts(folder)
    split = dict.fromkeys(NOISE_ROWS, 0.0)
    for device, value in parts.items():
        split[noise_row(device)] += (value * refer) ** 2
    return {row: math.sqrt(value) for row, value in split.items()}


def root_sum(column, rows):
    """Rows of a noise column added in power."""
    return math.sqrt(sum(column[row] ** 2 for row in rows))


def worst(values):
    """The key and value of the largest of the values that were found (not None)."""
    found = {key: value for key, value in values.items() if value is not None}
    if not found:
        return None, None
    key = max(found, key=found.get)
    return key, found[key]


def noise_table(runs, sweep):
    print("\nNoise at 1 MHz referred to Id, pA/rtHz (hand: gm/ID, thermal and flicker, through "
          f"gm1 and {1e3 * noise_transconductance('high'):.2f} mS, "
          f"{1e3 * noise_transconductance('low'):.2f} mS at the low step; sim: .noise by device)")
    columns, runs_used = [], []
    for corner, step in NOISE_POINTS:
        folder = runs.get(("headroom", corner))
        try:
            devices = stage_one(corner, idle_vds(folder) if folder else {}, sweep)
            hand = noise_estimate(devices, corner, step)
        except (BudgetError, gmid.GmidError) as error:
            print(f"# {corner} {step}: no hand estimate: {error}")
            hand = None
        simulated = runs.get(("noisesplit", corner + STEP_SUFFIX[step]))
        columns += [hand, noise_split(simulated) if simulated else None]
        runs_used.append(f"# noisesplit {corner}, {step} step: {name(simulated)}; "
                         f"hand at the idle VDS of {name(folder)}")
    print(f"{'':22}" + "".join(f"{corner + ' ' + step:>20}" for corner, step in NOISE_POINTS)
          + "".join(f"{'budget':>10}" for _ in NOISE_BUDGET))
    print(f"{'row':22}" + "".join(f"{'hand':>10}{'sim':>10}" for _ in NOISE_POINTS)
          + "".join(f"{step:>10}" for step in NOISE_BUDGET))
    lines = [(row, [column[row] if column else None for column in columns]) for row in NOISE_ROWS]
    lines += [(row, [root_sum(column, rows) if column else None for column in columns])
              for row, rows in (("stage 1", STAGE_ONE), ("rest", REST), ("total", NOISE_ROWS))]
    for row, values in lines:
        print(f"{row:22}" + "".join(f"{'not run':>10}" if value is None else f"{1e12 * value:10.2f}"
                                    for value in values)
              + "".join(f"{budget.get(row, ''):>10}" for budget in NOISE_BUDGET.values()))
    print("\n".join(runs_used))
    print("# hand: tail, cmfb and bias move only the common mode and count 0; the output stage is its "
          "one pair, the pair's loads and the nm diode and feed at both gates, and the four gate copies "
          "at one gate each, through stage 1's gain at 1 MHz; budget columns: "
          + "; ".join(f"{step} step at {' and '.join(where)}" for step, where in NOISE_BUDGET_CORNERS.items()))
    # hold each step's simulated total to its budget where it holds, and name the worst
    totals = {(corner, step): root_sum(column, NOISE_ROWS) if column else None
              for (corner, step), column in zip(NOISE_POINTS, columns[1::2])}
    for step, where in NOISE_BUDGET_CORNERS.items():
        limit = NOISE_BUDGET[step]["total"]
        for corner in where:
            value = totals.get((corner, step))
            if value is None:
                print(f"# {corner} {step} step: not run, so not held to its budget of {limit:g} pA/rtHz")
                continue
            verdict = "within" if 1e12 * value <= limit else "over"
            print(f"# {corner} {step} step: .noise {1e12 * value:.2f} pA/rtHz, {verdict} its budget of {limit:g}")
        point, value = worst({(corner, step): totals.get((corner, step)) for corner in where})
        if point:
            print(f"# {step} step: the worse of {' and '.join(where)} is {point[0]}, {1e12 * value:.2f} pA/rtHz")


def headroom_table(corner_names, runs):
    print(f"\nHeadroom VDS - vdss (mV) at the swing peaks low (Vod -0.5 V) and high (+0.5 V); "
          f"* below {FLAG_MV:g} mV")
    tables = {}
    for corner in corner_names:
        folder = runs.get(("headroom", corner))
        tables[corner] = headroom.headroom(str(folder))[1] if folder else None
    devices = next((list(table) for table in tables.values() if table), [])
    print(f"{'':22}" + "".join(f"{corner:>14}" for corner in corner_names))
    print(f"{'sim    device':22}" + "".join(f"{peak:>7}" for _ in corner_names for peak in headroom.PEAKS))
    for device in devices:
        values = [tables[corner][device][peak] if tables[corner] else None
                  for corner in corner_names for peak in headroom.PEAKS]
        flag = " *" if any(value is not None and value < FLAG_MV for value in values) else ""
        print(f"{'sim    ' + device.removeprefix(DUT):22}"
              + "".join("    ---" if value is None else f"{value:7.0f}" for value in values) + flag)
    for corner in corner_names:
        if tables[corner]:
            device, peak, value = headroom.smallest(tables[corner])
            print(f"# {corner}: smallest {value:.1f} mV, {device.removeprefix(DUT)} at {peak}; "
                  f"{name(runs[('headroom', corner)])}")
        else:
            print(f"# {corner}: headroom not run")


def iq_figures(folder):
    """Iq (uA) of an iq run and its typical mismatch-free reference (uA), from its log."""
    log = folder / RECORDS["iq"]
    value, ratio = printed(log, "iq_ua"), printed(log, "iq_ratio")
    if ratio <= 0:
        raise BudgetError(f"{log}: iq_ratio {ratio:g} is not positive")
    return value, value / ratio


def spread(ratios):
    """The lowest and the highest of the ratios by point, as ((point, ratio), (point, ratio))."""
    if not ratios:
        raise BudgetError("no ratio to spread")
    low = min(ratios, key=ratios.get)
    high = max(ratios, key=ratios.get)
    return (low, ratios[low]), (high, ratios[high])


def sample_statistics(values):
    """Mean, 1 sigma (sample), lowest and highest of a list of Iq values (uA)."""
    if len(values) < 2:
        raise BudgetError(f"{len(values)} samples, at least 2 needed")
    return (float(numpy.mean(values)), float(numpy.std(values, ddof=1)), min(values), max(values))


def iq_table(runs, iq, sweep, failures):
    """Iq of the output stage: the hand terms at tt, the simulated corner spread and mismatch runs;
    a record that cannot be read goes to failures."""
    spread_jobs, sample_jobs, offset_jobs = iq
    print(f"\nIq of one output stage (one error-amplifier pair for both gates); budget: 3-sigma mismatch "
          f"within +-{IQ_MISMATCH_PCT:g} %, corner spread within {IQ_SPREAD[0]:g} to {IQ_SPREAD[1]:g} "
          "of the typical mismatch-free value")
    folder = runs.get(("headroom", "tt"))
    devices = None
    try:
        vds = idle_vds(folder) if folder else {}
        devices = stage_one("tt", vds, sweep)
        terms = iq_terms(devices)
    except (BudgetError, gmid.GmidError, headroom.HeadroomError) as error:
        print(f"# no hand estimate: {error}")
        terms = []
    if terms:
        print(f"{'hand   term at tt':34}{'1 sigma %':>10}  basis")
        for term, value, basis in terms:
            print(f"{'hand   ' + term:34}{value:10.2f}  {basis}")
        total = three_sigma_sum([value for _, value, _ in terms], [])
        verdict = "within" if total <= IQ_MISMATCH_PCT else "outside"
        print(f"{'hand   3-sigma sum':34}{total:10.2f}  {verdict} +-{IQ_MISMATCH_PCT:g} %")
        print("# an offset of the pair, its loads, the nm diode and its feed move both gates alike, which "
              "the loops remove (the EA tail moves Iq through the gates' small idle currents only); "
              "Pelgrom terms from the kit's lv MOS mismatch parameters (delvto 3.9 and 2.2 mV um, factuo "
              "0.5 and 0.33 % um, NMOS and PMOS, one device), gm/ID from the tables at the design "
              f"currents and the idle VDS of {name(folder)}")
    # the sensitivity of Iq to one copy, by hand and from the iq bench with a source at its gate
    reference = runs.get(("iqoffset", "none"))
    for copy in OFFSET_COPIES:
        offset = runs.get(("iqoffset", copy))
        hand = f"{copy_offset_pct(devices, copy, OFFSET_MV):+.2f} %" if devices else "none"
        simulated = "not run"
        if reference and offset:
            try:
                base, changed = iq_figures(reference)[0], iq_figures(offset)[0]
                simulated = f"{100 * (changed / base - 1):+.2f} % ({base:.2f} to {changed:.2f} uA)"
            except (BudgetError, RecordError) as error:
                failures.append(str(error))
                simulated = "none"
        copied = offset.parents[3] / "project" / "cells" if offset else None
        print(f"{'check  ' + copy + f' gate +{OFFSET_MV:g} mV':34}{hand:>10}  sim {simulated}, "
              f"{name(offset, copied)} against {name(reference)}")
    if devices and folder:
        try:
            found = iq_systematic(devices, {key: abs(value) for key, value in idle_vds(folder).items()})
            (copies, replicas), (silicon_copies, silicon_replicas) = found["model"], found["silicon"]
            print(f"{'hand   systematic at tt':34}{copies + replicas:+10.2f}  far copies' VDS {copies:+.2f} %, "
                  f"replicas' VDS {replicas:+.2f} % (PMOS gds as NMOS: {silicon_copies:+.2f}, "
                  f"{silicon_replicas:+.2f} %), idle levels of {name(folder)}; in the typical value, "
                  "not in the mismatch sum")
        except (BudgetError, gmid.GmidError, headroom.HeadroomError) as error:
            print(f"# no systematic terms: {error}")
    # corner spread: every corner at both supplies, and the lowest crossing
    print(f"{'sim    Iq':22}{'corner':>14}{'vdd':>6}{'uA':>9}{'ratio':>8}  run folder")
    ratios, typicals = {}, {}
    for job in spread_jobs:
        for point in job.points:
            folder = runs.get(("iq", point))
            vdd = point.rsplit("_", 1)[1]
            try:
                value, typical = iq_figures(folder) if folder else (None, None)
            except (BudgetError, RecordError) as error:
                print(f"{'sim    Iq':22}{job.corner:>14}{vdd:>6}{'none':>9}")
                failures.append(str(error))
                continue
            if value is None:
                print(f"{'sim    Iq':22}{job.corner:>14}{vdd:>6}{'not run':>9}")
                continue
            ratios[point], typicals[point] = value / typical, typical
            print(f"{'sim    Iq':22}{job.corner:>14}{vdd:>6}{value:9.1f}{value / typical:8.3f}  {name(folder)}")
    # the budget's spread over every corner at both supplies; the crossing beside it
    crossing = {point for job in spread_jobs if job.corner not in signoff_corners() for point in job.points}
    groups = [("corner spread", {point: value for point, value in ratios.items() if point not in crossing})]
    if crossing & set(ratios):
        groups.append(("with the crossing", ratios))
    for label, group in groups:
        if not group:
            print(f"sim    {label}: no iq run")
            continue
        (low_point, low), (high_point, high) = spread(group)
        verdict = "within" if IQ_SPREAD[0] <= low and high <= IQ_SPREAD[1] else "outside"
        print(f"{'sim    ' + label:34}{low:10.3f}  to {high:.3f} of the typical {typicals[low_point]:.1f} uA "
              f"(tt, 27 C, 1.20 V, mismatch-free: each run's own reference), {low_point} to {high_point}: "
              f"{verdict} {IQ_SPREAD[0]:g} to {IQ_SPREAD[1]:g}")
    # the mismatch runs
    for job in sample_jobs:
        point = job.points[0]
        folders = sample_folders(job, point)
        label = f"sim    {IQ_SAMPLES} samples {job.corner} {point.rsplit('_', 1)[1]} V"
        if not folders:
            print(f"{label:34}{'not run':>10}  {job.folder(point + '_sample_*').relative_to(ROOT)}")
            continue
        values, bad, first = [], [], folders[min(folders)]
        for sample, folder in sorted(folders.items()):
            try:
                values.append(iq_figures(folder)[0])
            except (BudgetError, RecordError) as error:
                bad.append(f"sample {sample}: {error}")
        missing = [sample for sample in range(1, IQ_SAMPLES + 1) if sample not in folders]
        # a mismatch run short of samples does not stand for its corner
        failures.extend(f"{job.corner} {point}: {line}" for line in
                        bad + [f"sample {sample}: no run" for sample in missing])
        try:
            mean, sigma, lowest, highest = sample_statistics(values)
        except BudgetError as error:
            print(f"{label:34}{'none':>10}  {error}")
            continue
        outside = sum(not IQ_WINDOW_UA[0] <= value <= IQ_WINDOW_UA[1] for value in values)
        verdict = "within" if 300 * sigma / mean <= IQ_MISMATCH_PCT else "outside"
        print(f"{label:34}{100 * sigma / mean:10.2f}  1 sigma % of the mean {mean:.1f} uA ({sigma:.1f} uA; "
              f"3 sigma {300 * sigma / mean:.1f} %, {verdict} +-{IQ_MISMATCH_PCT:g} %), {lowest:.1f} to "
              f"{highest:.1f} uA, {outside} of {len(values)} outside {IQ_WINDOW_UA[0]:g} to "
              f"{IQ_WINDOW_UA[1]:g} uA; {name(first).replace(first.name, point + '_sample_*')}")


def power_limit():
    """The power row's limit (mW) from the locked limits."""
    with open(LIMITS, "rb") as handle:
        rows = [row for row in tomllib.load(handle).get("spec", []) if row["name"] == "power"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise BudgetError(f"{LIMITS}: no power row with a max")
    return rows[0]["max"]


def power_table(runs):
    """Supply current and power branch by branch at tt from the power bench."""
    folder = runs.get(("power", POWER_CORNER))
    corner = corners()[POWER_CORNER]
    print(f"\nPower at {POWER_CORNER} ({corner['temp']:g} C, {corner['vdd']:.2f} V), branch by branch from the "
          "supply at the end of a power-up (power bench, schematic)")
    if not folder:
        print(f"# power {POWER_CORNER}: not run")
        return
    vdd, idd, bias, table = power.branches(str(folder))
    added = power.check_sum(idd, [bias] + [current for _, _, current, _ in table])
    print(f"{'block':8}{'branch':46}{'uA':>9}{'uW':>9}{'share %':>9}  devices")
    rows = [("bench", power.BIAS_SOURCE, bias, ("iib",))]
    rows += [(block.removeprefix(DUT), branch, current, members) for block, branch, current, members in table]
    subtotals = {}
    for block, branch, current, members in rows:
        subtotals[block] = subtotals.get(block, 0.0) + current
        print(f"{block:8}{branch:46}{1e6 * current:9.2f}{1e6 * current * vdd:9.1f}"
              f"{100 * current / idd:9.2f}  {' '.join(members)}")
    for block, current in subtotals.items():
        print(f"{block:8}{'subtotal':46}{1e6 * current:9.2f}{1e6 * current * vdd:9.1f}{100 * current / idd:9.2f}")
    limit = power_limit()
    verdict = "within" if 1e3 * idd * vdd <= limit else "over"
    print(f"{'total':8}{'branches added':46}{1e6 * added:9.2f}{1e6 * added * vdd:9.1f}")
    print(f"{'total':8}{'supply':46}{1e6 * idd:9.2f}{1e6 * idd * vdd:9.1f}  {1e3 * idd * vdd:.3f} mW, "
          f"{verdict} the {limit:g} mW row")
    print(f"# power {POWER_CORNER}: {name(folder)}; the branches add to the supply's current within "
          f"{1e6 * abs(added - idd) / idd:.1f} ppm")


def main():
    parser = argparse.ArgumentParser(description="error budget: noise, gain, headroom, Iq and power")
    parser.add_argument("--no-sim", action="store_true",
                        help="use the runs that exist, run no bench and sweep no table")
    parser.add_argument("-j", "--jobs", type=int, default=2,
                        help="benches run at once, one ngspice each (default 2)")
    options = parser.parse_args()
    simulate = not options.no_sim
    corner_names = signoff_corners()
    failures = []
    # run or find every bench: one ngspice each, several at once; the mismatch runs one after
    # another, each on as many cores
    plan = [bench_job("headroom", corner) for corner in corner_names + list(EXTRA_HEADROOM)]
    plan += [bench_job(bench, corner) for bench in ("gain", "ac", "ealoop") for corner in corner_names]
    plan += [bench_job("noisesplit", corner, step) for corner, step in NOISE_POINTS]
    plan += [bench_job("power", POWER_CORNER)]
    spread_jobs, sample_jobs, offset_jobs = iq_jobs()
    try:
        runs = run_jobs(plan + spread_jobs, simulate, failures, options.jobs)
        for job in offset_jobs:
            found = run_jobs([job], simulate, failures)
            runs[("iqoffset", job.out.parent.name)] = found.get(("iq", job.points[0]))
        for job in sample_jobs:
            run_jobs([job], simulate, failures)
        noise_table(runs, simulate)
        gain_table(corner_names, runs, simulate)
        headroom_table(corner_names + list(EXTRA_HEADROOM), runs)
        iq_table(runs, (spread_jobs, sample_jobs, offset_jobs), simulate, failures)
        power_table(runs)
    except (BudgetError, RecordError, headroom.HeadroomError, gmid.GmidError) as error:
        failures.append(str(error))
    if failures:
        sys.exit("budget: " + "\nbudget: ".join(failures))


if __name__ == "__main__":
    main()
