# Error budget of the transimpedance amplifier
import argparse
import functools
import glob
import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy

import gmid
import headroom
from records import RecordError, number, read_table

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "signoff/tia.toml"
LIMITS = ROOT / "signoff" / "tia.limits.toml"
OWN_RUNS = ROOT / "build" / "budget"
SIGNOFF_RUNS = ROOT / "build" / "signoff"
DUT = "xdut."
LEAVES = ("tia_bias", "tia_inp", "tia_out", "tia_cmfb", "tia_fb")
RECORDS = {"headroom": "headroom.txt", "ac": "run.log", "ealoop": "ea_idle_dm.dat",
           "gain": "run.log", "noisesplit": "noise_parts.txt"}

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
IQ_WINDOW_PCT = 30.0
# noise points: corner and gain step; the low step's run folder carries signoff's suffix of lo=1
NOISE_POINTS = (("tt", "high"), ("ss_hot", "high"), ("ss_hot", "low"))
STEP_SUFFIX = {"high": "", "low": "_lo_1.0"}
IQ_SUPPLIES = (1.08, 1.20, 1.32)
OUTPUT_LEVEL = 0.4
VR_LEVEL = 0.80      # divider reference vr at tt, from the iq bench's operating point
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
# budget at ss_hot by gain step, pA/rtHz; the rows add in power to no more than the total. At the
# low step the stage's rows and the output stage's grow with the noise transconductance (5.45 to
# 5.98 mS: Rf2 and the input network's admittance), the feedback resistors with their halved
# resistance, and the input network's resistors add their own row; Cc at o1 is the same at
# both steps
NOISE_BUDGET = {
    "high": {"stage-1 pair": 13.85, "folding sinks": 7.5, "top sources": 4.6, "cascodes": 0.8,
             "stage-1 tail, bias, Cc": 0.3, "feedback resistors": 4.45, "output stage": 3.6,
             "total": 17.4},
    "low": {"stage-1 pair": 15.0, "folding sinks": 8.15, "top sources": 4.97, "cascodes": 0.85,
            "input network": 1.2, "stage-1 tail, bias, Cc": 0.3, "feedback resistors": 6.27,
            "output stage": 4.0, "total": 19.5},
}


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


def rppd(w_um, l_um):
    return RPPD_SHEET * l_um / w_um + RPPD_HEADS / w_um


# netlist and gm/ID tables

def spice_number(text):
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumk])?", text)
    if not match:
        raise BudgetError(f"not a SPICE number: {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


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


def ratio(instance):
    _, w, l = sizes()[instance]
    return w / l


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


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

def run_folder(bench, corner, simulate, failures, step="high"):
    """Run folder of a bench at a corner and gain step: run now, or else the newest that exists."""
    point = corner + STEP_SUFFIX[step]
    own = OWN_RUNS / bench / point
    expected = RECORDS[bench]
    if simulate:
        print(f"# running {bench} at {corner}, {step} step", flush=True)
        try:
            # the schematic of every block: the budget reads devices by their schematic names
            result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner,
                                     "--schematic", "--out", str(own), "-j", "1"]
                                    + (["--at", "lo=1"] if step == "low" else []), cwd=ROOT,
                                    capture_output=True, text=True)
        except FileNotFoundError:
            raise BudgetError("signoff not found; --no-sim uses the runs that exist") from None
        folder = own / "spec" / bench / point
        output = (result.stdout + result.stderr).splitlines()
        if not (folder / expected).is_file():
            failures.append(f"signoff sim {bench} --corner {corner} exited {result.returncode} "
                            f"and wrote no {expected}: {' '.join(output[-3:])}")
            return None
        # a row missed at a corner it does not name also exits non-zero
        if result.returncode != 0:
            print(f"# {bench} {corner}: signoff sim exited {result.returncode}: "
                  + "; ".join(line.strip() for line in output if "missed" in line))
        return folder
    # signoff run names the low step's folders lo_1, signoff sim lo_1.0
    candidates = [own / "spec" / bench / point]
    candidates += [pathlib.Path(path) for folder in sorted({point, point.removesuffix(".0")}) for path in
                   glob.glob(str(SIGNOFF_RUNS / "*" / "spec" / bench / folder))]
    existing = [path for path in candidates if (path / expected).is_file()]
    return max(existing, key=lambda path: (path / expected).stat().st_mtime, default=None)


def name(folder):
    """Run folder as printed, marked when its cells are not the ones in cells/ now."""
    if not folder:
        return "not run"
    leaves = headroom.netlist([str(ROOT / "cells" / f"{cell}.spice") for cell in LEAVES])[0]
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

def stage_one(corner, vds, sweep):
    """Stage-1 devices at their mirror currents, and the output-stage devices."""
    # follow the lines: pbi from IBIAS, nbi from pbi, the top-source reference from nbi
    pbi = IBIAS * ratio("xbias.xmn3") / ratio("xbias.xmn0")
    nbi = pbi * ratio("xbias.xmp5") / ratio("xbias.xmp4")
    tail = pbi * ratio("xinp.xmt") / ratio("xbias.xmp4")
    sink = nbi * ratio("xinp.xms1") / ratio("xbias.xmni")
    top = nbi * ratio("xinp.xmbt") / ratio("xbias.xmni") * ratio("xinp.xmu1") / ratio("xinp.xmut")
    error_amplifier = IBIAS * ratio("xoutp.xpt") / ratio("xbias.xmnb") / 2
    currents = {"xinp.xm1": tail / 2, "xinp.xms1": sink, "xinp.xmk1": tail / 2 + top - sink,
                "xinp.xmc1": top, "xinp.xmd1": top, "xinp.xmu1": top,
                "xoutp.xmp": IQ, "xoutp.xmn": IQ, "xoutp.xpa": error_amplifier}
    return {instance: Device(instance, current, vds.get(instance, NOMINAL_VDS), corner, sweep)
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
    # R1 is four equal segments in series, R2 one more
    r1 = sum(rppd(*sizes()[f"xoutp.xr1{segment}"][1:]) for segment in "abcd")
    g = 1 + r1 / rppd(*sizes()["xoutp.xr2"][1:])
    mu = devices["xoutp.xpa"].gm * rppd(*sizes()["xoutp.xrmp"][1:])
    t = mu * (devices["xoutp.xmp"].gm + devices["xoutp.xmn"].gm) * RL / g
    return a1, g, t, open_loop_gain(a1, g, t)


def input_network(step, frequency=FREQUENCY):
    """Admittance (S, complex) of one side's input network at the low step: its capacitor and
    resistor in series from the input to the switch, whose few ohms are left out; none at the
    high step, where the switch is open."""
    if step != "low":
        return 0j
    capacitance = CMIM_AREA * math.prod(sizes()["xinp.xcn1"][1:])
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


def compensation():
    """Capacitance at each o1 (F): Cc, the same at both steps."""
    return CMIM_AREA * math.prod(sizes()["xinp.xcc1"][1:])


def noise_estimate(devices, corner, step="high"):
    """Hand noise (A/rtHz referred to Id) by row at a gain step."""
    kelvin = corners()[corner]["temp"] + 273.15
    pair, sink, steer = devices["xinp.xm1"], devices["xinp.xms1"], devices["xinp.xmk1"]
    ncas, pcas, top = devices["xinp.xmc1"], devices["xinp.xmd1"], devices["xinp.xmu1"]
    # cascodes degenerated by the resistance at their sources
    down = parallel(1 / pair.gds, 1 / sink.gds, 1 / steer.gds)
    cascode = (ncas.noise() / (1 + ncas.gm * down) ** 2
               + pcas.noise() / (1 + pcas.gm / top.gds) ** 2)
    # output stage through stage 1's gain at 1 MHz, which Cc sets at both steps
    a1 = pair.gm / (2 * math.pi * FREQUENCY * compensation())
    amplifier = devices["xoutp.xpa"]
    # input-referred voltage noise, both sides, V^2/Hz
    voltage = {"stage-1 pair": 2 * pair.noise() / pair.gm ** 2,
               "folding sinks": 2 * (sink.noise() + steer.noise()) / pair.gm ** 2,
               "top sources": 2 * top.noise() / pair.gm ** 2,
               "cascodes": 2 * cascode / pair.gm ** 2,
               "output stage": 2 * 2 * 2 * amplifier.noise() / amplifier.gm ** 2 / a1 ** 2}
    rows = dict.fromkeys(NOISE_ROWS, 0.0)
    rows.update({row: math.sqrt(value) * noise_transconductance(step) for row, value in voltage.items()})
    rows["feedback resistors"] = feedback_noise(kelvin, step)
    rows["input network"] = input_network_noise(kelvin, step)
    return rows


def iq_terms(devices, vdd_values):
    """Iq terms (%, 1 sigma or systematic) of one output stage at the given devices."""
    mp, mn, amplifier = devices["xoutp.xmp"], devices["xoutp.xmn"], devices["xoutp.xpa"]
    gp, gn = mp.gm_id, mn.gm_id
    corner, sweep = mp.corner, mp.sweep
    mu = amplifier.gm * rppd(*sizes()["xoutp.xrmp"][1:])
    size = {instance: value[1:] for instance, value in sizes().items()}

    def gm_id(instance, current):
        return Device(instance, current, NOMINAL_VDS, corner, sweep).gm_id

    def offset(kind, instance):
        # mirror of the EA branch, referred to the input by its gm over the pair's
        load = gm_id(instance, amplifier.current) / amplifier.gm_id
        return load * math.sqrt(2 / math.prod(size[instance])) * MISMATCH_VT[kind]

    # EA offset: pair and mirrors, the NMOS side folded through three
    pair = math.sqrt(2 / math.prod(size["xoutp.xpa"])) * MISMATCH_VT["nmos"]
    offset_p = math.hypot(pair, offset("pmos", "xoutp.xpc"))
    offset_n = math.sqrt(pair ** 2 + offset("pmos", "xoutp.xnc") ** 2
                         + offset("pmos", "xoutp.xnd") ** 2 + offset("nmos", "xoutp.xng") ** 2)
    terms = [("EA offset x mu", "random",
              100 * shared_sigma(gp * mu * offset_p, gn * mu * offset_n, gp, gn),
              f"mu {mu:.1f}, offsets P {1e3 * offset_p:.2f} mV, N {1e3 * offset_n:.2f} mV")]
    # replica against its output device
    replica_p = mirror_sigma("pmos", gp, size["xoutp.xmp"], size["xoutp.xmpr"])
    replica_n = mirror_sigma("nmos", gn, size["xoutp.xmn"], size["xoutp.xmnr"])
    terms.append(("replica mismatch", "random", 100 * shared_sigma(replica_p, replica_n, gp, gn),
                  f"P {100 * replica_p:.2f} %, N {100 * replica_n:.2f} %"))
    # replica feeds from the nb and pb lines
    line_n, line_p = gm_id("xbias.xmnb", IBIAS), gm_id("xbias.xmp0", IBIAS)
    feed_p = math.sqrt(mirror_sigma("nmos", line_n, size["xoutp.xpsk"], size["xbias.xmnb"]) ** 2
                       + mirror_sigma("pmos", line_p, size["xbias.xmp1"], size["xbias.xmp0"]) ** 2
                       + mirror_sigma("pmos", line_p, size["xoutp.xpls"], size["xbias.xmp0"]) ** 2)
    feed_n = mirror_sigma("pmos", line_p, size["xoutp.xnsr"], size["xbias.xmp0"])
    terms.append(("mirror ratio", "random", 100 * shared_sigma(feed_p, feed_n, gp, gn),
                  f"P feed {100 * feed_p:.2f} %, N feed {100 * feed_n:.2f} %"))
    terms.append(("IBIAS mirror", "random",
                  100 * mirror_sigma("nmos", gm_id("xbias.xmn0", IBIAS), size["xbias.xmn1"],
                                     size["xbias.xmn0"]),
                  "xmn1 against xmn0, both sides alike"))
    # replica VDS against the output device's at the output level
    # the replica drain sits one follower VGS under vr (body effect left out), MP's at the output
    follower = Device("xoutp.xmlc", IBIAS * ratio("xoutp.xpls") / ratio("xbias.xmp0"),
                      NOMINAL_VDS, corner, sweep)
    drain_p = VR_LEVEL - follower.vgs
    replica_p = Device("xoutp.xmpr", IQ / 4, 0.8, corner, sweep)
    replica_n = Device("xoutp.xmnr", IQ / 4, OUTPUT_LEVEL, corner, sweep)
    error_n = (OUTPUT_LEVEL - replica_n.vgs) * mn.gds / mn.gm * gn
    worst, notes = 0.0, []
    for vdd in vdd_values:
        step = drain_p - OUTPUT_LEVEL
        value = 100 * shared(step * mp.gds / mp.gm * gp, error_n, gp, gn)
        silicon = 100 * shared(step * mp.nmos_gds() / mp.gm * gp, error_n, gp, gn)
        notes.append(f"{vdd:g} V {value:+.1f} ({silicon:+.1f})")
        worst = max(worst, value, silicon, key=abs)
    terms.append(("replica VDS error", "systematic", worst,
                  ", ".join(notes) + " %; brackets: PMOS gds as NMOS"))
    return terms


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
        simulated, split = runs.get(("noisesplit", corner + STEP_SUFFIX[step])), None
        if simulated:
            parts, _, refer = noise_parts(simulated)
            split = dict.fromkeys(NOISE_ROWS, 0.0)
            for device, value in parts.items():
                split[noise_row(device)] += (value * refer) ** 2
            split = {row: math.sqrt(value) for row, value in split.items()}
        columns += [hand, split]
        runs_used.append(f"# noisesplit {corner}, {step} step: {name(simulated)}")
    header = "".join(f"{corner + ' ' + step + ' ' + kind:>18}"
                     for corner, step in NOISE_POINTS for kind in ("hand", "sim"))
    print(f"{'row':22}{header}" + "".join(f"{'budget ' + step:>13}" for step in NOISE_BUDGET))

    def total(column, rows):
        return math.sqrt(sum(column[row] ** 2 for row in rows)) if column else None

    lines = [(row, [column[row] if column else None for column in columns]) for row in NOISE_ROWS]
    lines += [(row, [total(column, rows) for column in columns])
              for row, rows in (("stage 1", STAGE_ONE), ("rest", REST), ("total", NOISE_ROWS))]
    for row, values in lines:
        print(f"{row:22}" + "".join(f"{'not run':>18}" if value is None else f"{1e12 * value:18.2f}"
                                    for value in values)
              + "".join(f"{budget.get(row, ''):>13}" for budget in NOISE_BUDGET.values()))
    print("\n".join(runs_used))
    print("# hand: tail, cmfb and bias move only the common mode and count 0; budget columns at ss_hot")
    # hold each step's simulated total at ss_hot to its budget
    for (corner, step), column in zip(NOISE_POINTS, columns[1::2]):
        if corner != "ss_hot":
            continue
        limit = NOISE_BUDGET[step]["total"]
        if column is None:
            print(f"# ss_hot {step} step: not run, so not held to its budget of {limit:g} pA/rtHz")
            continue
        value = 1e12 * total(column, NOISE_ROWS)
        verdict = "within" if value <= limit else "over"
        print(f"# ss_hot {step} step: .noise {value:.2f} pA/rtHz, {verdict} its budget of {limit:g}")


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


def iq_table(runs, sweep):
    print(f"\nIq of one output stage at tt, % of its value (within +-{IQ_WINDOW_PCT:g} % at 3 sigma)")
    folder = runs.get(("headroom", "tt"))
    try:
        devices = stage_one("tt", idle_vds(folder) if folder else {}, sweep)
        terms = iq_terms(devices, IQ_SUPPLIES)
    except (BudgetError, gmid.GmidError) as error:
        print(f"# no hand estimate: {error}")
        return
    print(f"{'hand   term':24}{'kind':>12}{'value %':>10}  basis")
    for term, kind, value, basis in terms:
        print(f"{'hand   ' + term:24}{kind:>12}{value:10.2f}  {basis}")
    total = three_sigma_sum([value for _, kind, value, _ in terms if kind == "random"],
                            [value for _, kind, value, _ in terms if kind == "systematic"])
    verdict = "within" if total <= IQ_WINDOW_PCT else "outside"
    print(f"{'hand   3 sigma sum':24}{'':>12}{total:10.2f}  {verdict} +-{IQ_WINDOW_PCT:g} %")
    print("# Pelgrom terms from the kit's lv MOS mismatch parameters (delvto 3.9 and 2.2 mV um, "
          "factuo 0.5 and 0.33 % um, NMOS and PMOS, one device); gm/ID from the tables, "
          f"output devices at Iq {1e6 * IQ:g} uA and the idle VDS of {name(folder)}, replicas at Iq/4")
    # simulated Iq: the newest iq run of each tt point; a post or a command prints iq_ua
    logs = [path for pattern in ("post.log", "command.log")
            for path in glob.glob(str(SIGNOFF_RUNS / "*" / "spec" / "iq" / "tt*" / pattern))]
    newest = {}
    for log in sorted(logs, key=os.path.getmtime):
        newest[pathlib.Path(log).parent.name] = pathlib.Path(log)
    if not newest:
        print("sim    Iq at tt: no iq run in build/signoff")
        return
    samples, folders = [], set()
    for point, log in sorted(newest.items()):
        try:
            value = printed(log, "iq_ua")
        except BudgetError as error:
            print(f"{'sim    Iq ' + point:24}{'':>12}{'none':>10}  {error} (running or failed)")
            continue
        if "_sample_" in point:
            samples.append(value)
            folders.add(name(log.parent).replace(point, "tt_sample_*"))
        else:
            print(f"{'sim    Iq ' + point:24}{'':>12}{value:10.1f}  uA, {name(log.parent)}")
    if samples:
        mean, sigma = numpy.mean(samples), numpy.std(samples, ddof=1)
        print(f"{'sim    Iq mismatch':24}{'random':>12}{100 * sigma / mean:10.2f}  1 sigma %, "
              f"3 sigma {300 * sigma / mean:.1f} %, {len(samples)} samples, mean {mean:.1f} uA, "
              f"{min(samples):.1f} to {max(samples):.1f} uA, {', '.join(sorted(folders))}")


def main():
    parser = argparse.ArgumentParser(description="error budget: noise, gain, headroom and Iq")
    parser.add_argument("--no-sim", action="store_true",
                        help="use the runs that exist, run no bench and sweep no table")
    options = parser.parse_args()
    simulate = not options.no_sim
    corner_names = list(corners())
    failures, runs = [], {}
    # run or find every bench
    plan = [("headroom", corner) for corner in corner_names]
    plan += [(bench, corner) for bench in ("gain", "ac", "ealoop") for corner in corner_names]
    try:
        for bench, corner in plan:
            runs[bench, corner] = run_folder(bench, corner, simulate, failures)
        for corner, step in NOISE_POINTS:
            runs["noisesplit", corner + STEP_SUFFIX[step]] = run_folder("noisesplit", corner, simulate,
                                                                         failures, step)
        noise_table(runs, simulate)
        gain_table(corner_names, runs, simulate)
        headroom_table(corner_names, runs)
        iq_table(runs, simulate)
    except (BudgetError, RecordError, headroom.HeadroomError, gmid.GmidError) as error:
        failures.append(str(error))
    if failures:
        sys.exit("budget: " + "\nbudget: ".join(failures))


if __name__ == "__main__":
    main()
