"""gm/ID tables of sg13_lv MOS"""

import argparse
import csv
import math
import os
import subprocess
import sys
import time
from pathlib import Path

DEVICES = ("nmos", "pmos")
CORNERS = ("tt", "ss", "ff")
LENGTHS_UM = (0.13, 0.2, 0.3, 0.5, 1.0, 2.0, 5.0, 10.0)
DRAIN_VOLTAGES = (0.2, 0.4, 0.6)
WIDTH_UM = 5.0
FINGERS = 2
SUPPLY = 1.2
GATE_STEP = 0.005
GATE_POINTS = round(SUPPLY / GATE_STEP) + 1
TABLE_VDS = 0.4
TABLE_GM_ID = (8.0, 12.0, 16.0, 20.0)
ARTIFACT_LENGTHS_UM = (2.0, 5.0, 10.0)
ARTIFACT_GM_ID = 12.0
ARTIFACT_RATIO = 1.5
OSDI_LIBRARIES = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
OPERATING_POINT = ("ids", "gm", "gds", "cgg", "vdss", "vth", "sid", "sfl")
COLUMNS = ("l_um", "vds", "vgs", "id_per_w", "gm_id", "gm_gds", "ft_hz",
           "vdss", "vth", "sid_per_w", "sfl_per_w")
NGSPICE_TIMEOUT = 300
REPOSITORY = Path(__file__).resolve().parents[1]
DEFAULT_OUT = REPOSITORY / "build" / "gmid"


class GmidError(Exception):
    pass


def kit_folders():
    # locate models and OSDI libraries
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    ngspice_folder = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice"
    models = ngspice_folder / "models"
    osdi = ngspice_folder / "osdi"
    needed = [models / "cornerMOSlv.lib"]
    needed += [osdi / f"{name}.osdi" for name in OSDI_LIBRARIES]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        raise GmidError("missing kit file: " + ", ".join(missing))
    return models, osdi


def table_path(out, device, corner, temp):
    return Path(out) / f"{device}_{corner}_{float(temp):g}C.csv"


def instance_name(length_index, drain_index):
    return f"xm{length_index}_{drain_index}"


def vector_name(device, instance, quantity):
    return f"@n.{instance}.nsg13_lv_{device}[{quantity}]"


def write_deck(device, corner, temp, models, data_file):
    # header and corner
    lines = [f"* gm/ID sweep sg13_lv_{device} {corner} {float(temp):g} C",
             f".lib {models}/cornerMOSlv.lib mos_{corner}",
             f".temp {float(temp):g}"]
    # supply and gate source
    if device == "nmos":
        lines.append("vgs gate 0 0")
        source = "0"
    else:
        lines.append(f"vtop top 0 {SUPPLY:g}")
        lines.append("vgs top gate 0")
        source = "top"
    # one device per case
    vectors = []
    for length_index, length in enumerate(LENGTHS_UM):
        for drain_index, vds in enumerate(DRAIN_VOLTAGES):
            instance = instance_name(length_index, drain_index)
            drain = f"d{length_index}_{drain_index}"
            if device == "nmos":
                lines.append(f"vd{length_index}_{drain_index} {drain} 0 {vds:g}")
            else:
                lines.append(f"vd{length_index}_{drain_index} top {drain} {vds:g}")
            lines.append(f"{instance} {drain} gate {source} {source} sg13_lv_{device}"
                         f" w={WIDTH_UM:g}u l={length:g}u ng={FINGERS}")
            vectors += [vector_name(device, instance, quantity)
                        for quantity in OPERATING_POINT]
    # sweep and write operating points
    lines += [".control",
              "set num_threads=1",
              "set numdgt=9",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(vectors),
              f"dc vgs 0 {SUPPLY:g} {GATE_STEP:g}",
              f"wrdata {data_file} " + " ".join(vectors),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", vectors


def read_wrdata(path, vectors):
    # parse header and numeric rows
    if not path.is_file():
        raise GmidError(f"ngspice wrote no data file {path}")
    text = path.read_text().split("\n")
    header = text[0].split()
    missing = [name for name in vectors if name not in header]
    if missing:
        raise GmidError(f"{path}: missing vectors {missing[:3]}")
    rows = []
    for number, line in enumerate(text[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise GmidError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append(dict(zip(header, (float(field) for field in fields))))
        except ValueError as error:
            raise GmidError(f"{path}:{number}: {error}") from None
    if len(rows) != GATE_POINTS:
        raise GmidError(f"{path}: {len(rows)} sweep points, expected {GATE_POINTS}")
    return rows, header[0]


def run_sweep(device, corner, temp, out=DEFAULT_OUT):
    """Sweep one device at one corner and temperature; return the CSV path."""
    if device not in DEVICES:
        raise GmidError(f"unknown device {device!r}")
    if corner not in CORNERS:
        raise GmidError(f"unknown corner {corner!r}")
    models, osdi = kit_folders()
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    # write start-up file and deck
    (out / ".spiceinit").write_text(
        "".join(f"osdi '{osdi}/{name}.osdi'\n" for name in OSDI_LIBRARIES))
    stem = table_path(out, device, corner, temp).stem
    deck_path = out / f"{stem}.cir"
    data_path = out / f"{stem}.data"
    log_path = out / f"{stem}.log"
    data_path.unlink(missing_ok=True)
    table_path(out, device, corner, temp).unlink(missing_ok=True)
    deck, vectors = write_deck(device, corner, temp, models, data_path.name)
    deck_path.write_text(deck)
    # run ngspice
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(out), PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=out,
                                env=environment, capture_output=True, text=True,
                                timeout=NGSPICE_TIMEOUT)
    except FileNotFoundError:
        raise GmidError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise GmidError(f"ngspice timed out after {NGSPICE_TIMEOUT} s on {deck_path}") from None
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise GmidError(f"ngspice exit {result.returncode} on {deck_path}, see {log_path}")
    # reject logged errors
    errors = [line for line in log.splitlines()
              if "error" in line.lower() or "fatal" in line.lower()]
    if errors:
        raise GmidError(f"ngspice reported {errors[0].strip()!r}, see {log_path}")
    # check simulated temperature
    if f"TEMP = {float(temp):f}" not in log:
        raise GmidError(f"ngspice did not report TEMP = {float(temp):g}, see {log_path}")
    rows, scale = read_wrdata(data_path, vectors)
    # derive table columns
    width = WIDTH_UM * 1e-6
    table = []
    for length_index, length in enumerate(LENGTHS_UM):
        for drain_index, vds in enumerate(DRAIN_VOLTAGES):
            instance = instance_name(length_index, drain_index)
            for row in rows:
                point = {quantity: row[vector_name(device, instance, quantity)]
                         for quantity in OPERATING_POINT}
                if point["ids"] <= 0 or point["gds"] <= 0 or point["cgg"] <= 0:
                    raise GmidError(f"{device} L {length:g} um |VDS| {vds:g} V |VGS| "
                                    f"{row[scale]:g} V: non-positive ids, gds or cgg")
                table.append({
                    "l_um": length,
                    "vds": vds,
                    "vgs": row[scale],
                    "id_per_w": point["ids"] / width,
                    "gm_id": point["gm"] / point["ids"],
                    "gm_gds": point["gm"] / point["gds"],
                    "ft_hz": point["gm"] / (2 * math.pi * point["cgg"]),
                    "vdss": point["vdss"],
                    "vth": point["vth"],
                    "sid_per_w": point["sid"] / width,
                    "sfl_per_w": point["sfl"] / width,
                })
    # write CSV
    path = table_path(out, device, corner, temp)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for entry in table:
            writer.writerow({key: f"{value:.9g}" for key, value in entry.items()})
    return path


def read_table(path):
    # parse and check every column
    path = Path(path)
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise GmidError(f"{path}: missing columns {missing}")
        rows = []
        for number, record in enumerate(reader, start=2):
            try:
                if None in record:
                    raise ValueError("extra fields")
                row = {name: float(record[name]) for name in COLUMNS}
            except (TypeError, ValueError):
                raise GmidError(f"{path}:{number}: unparsed row {record}") from None
            if not all(math.isfinite(value) for value in row.values()):
                raise GmidError(f"{path}:{number}: non-finite value")
            rows.append(row)
    if not rows:
        raise GmidError(f"{path}: no rows")
    return rows


def select(rows, l_um, vds):
    # pick one sorted curve
    curve = [row for row in rows
             if math.isclose(row["l_um"], l_um, rel_tol=1e-6)
             and math.isclose(row["vds"], vds, rel_tol=1e-6)]
    if len(curve) < 2:
        lengths = sorted({row["l_um"] for row in rows})
        drains = sorted({row["vds"] for row in rows})
        raise GmidError(f"no curve at L {l_um:g} um |VDS| {vds:g} V "
                        f"(L {lengths}, |VDS| {drains})")
    curve.sort(key=lambda row: row["vgs"])
    if any(previous["vgs"] == following["vgs"]
           for previous, following in zip(curve, curve[1:])):
        raise GmidError(f"repeated |VGS| at L {l_um:g} um |VDS| {vds:g} V")
    return curve


def interpolate(curve, gm_id):
    # search above the gm/ID peak
    peak = max(range(len(curve)), key=lambda index: curve[index]["gm_id"])
    for lower, upper in zip(curve[peak:], curve[peak + 1:]):
        if lower["gm_id"] >= gm_id >= upper["gm_id"] and lower["gm_id"] > upper["gm_id"]:
            fraction = (lower["gm_id"] - gm_id) / (lower["gm_id"] - upper["gm_id"])
            return {name: lower[name] + fraction * (upper[name] - lower[name])
                    for name in COLUMNS}
    smallest = min(row["gm_id"] for row in curve[peak:])
    raise GmidError(f"gm/ID {gm_id:g} outside {smallest:.3g} to "
                    f"{curve[peak]['gm_id']:.3g} 1/V")


def lookup(device, l_um, vds, gm_id, corner="tt", temp=27, out=None):
    """Interpolate the table of one device at L (um), |VDS| (V) and gm/ID (1/V).

    Returns a dict of the CSV columns (vds, vgs, vdss and vth as magnitudes, id_per_w
    in A/m, noise per metre of width); sweeps with ngspice when the CSV is missing.
    """
    if device not in DEVICES:
        raise GmidError(f"unknown device {device!r}")
    out = DEFAULT_OUT if out is None else Path(out)
    path = table_path(out, device, corner, temp)
    if not path.is_file():
        run_sweep(device, corner, temp, out)
    return interpolate(select(read_table(path), l_um, abs(vds)), gm_id)


def print_table(tables, corner, temp):
    # print one line per point
    print(f"\ngm/ID table, {corner} {temp:g} C, |VDS| {TABLE_VDS:g} V, "
          f"W {WIDTH_UM:g} um ng {FINGERS}")
    print(f"{'device':6} {'L_um':>5} {'gm/ID':>5} {'|VGS|_V':>8} {'ID/W_A/m':>9} "
          f"{'gm/gds':>7} {'fT_GHz':>8} {'vdss_V':>7}")
    for device in DEVICES:
        for length in LENGTHS_UM:
            curve = select(tables[device], length, TABLE_VDS)
            for gm_id in TABLE_GM_ID:
                start = f"{device:6} {length:5g} {gm_id:5g}"
                try:
                    point = interpolate(curve, gm_id)
                except GmidError as error:
                    print(f"{start} not reached: {error}")
                    continue
                print(f"{start} {point['vgs']:8.3f} {point['id_per_w']:9.3g} "
                      f"{point['gm_gds']:7.1f} {point['ft_hz'] / 1e9:8.3g} "
                      f"{point['vdss']:7.3f}")


def artifact_verdict(tables, corner, temp):
    # compare PMOS with NMOS gm/gds at long L
    ratios = []
    for length in ARTIFACT_LENGTHS_UM:
        nmos = interpolate(select(tables["nmos"], length, TABLE_VDS), ARTIFACT_GM_ID)
        pmos = interpolate(select(tables["pmos"], length, TABLE_VDS), ARTIFACT_GM_ID)
        ratio = pmos["gm_gds"] / nmos["gm_gds"]
        ratios.append((length, ratio))
        print(f"artifact check L {length:g} um: PMOS gm/gds {pmos['gm_gds']:.1f}, "
              f"NMOS gm/gds {nmos['gm_gds']:.1f}, ratio {ratio:.2f}")
    flagged = [f"{length:g}" for length, ratio in ratios if ratio > ARTIFACT_RATIO]
    listing = ", ".join(f"L {length:g} um {ratio:.2f}x" for length, ratio in ratios)
    condition = (f"{corner} {temp:g} C, gm/ID {ARTIFACT_GM_ID:g}, |VDS| {TABLE_VDS:g} V, "
                 f"limit {ARTIFACT_RATIO:g}x")
    if flagged:
        print(f"verdict: PMOS long-L gm/gds is a model artifact ({condition}): "
              f"PMOS/NMOS {listing}; above the limit at L {', '.join(flagged)} um; "
              f"gain budgets take PMOS gm/gds no better than NMOS of the same L")
    else:
        print(f"verdict: no PMOS long-L gm/gds artifact ({condition}): PMOS/NMOS {listing}")
    return bool(flagged)


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="gm/ID characterisation of sg13_lv_nmos and sg13_lv_pmos")
    parser.add_argument("--corner", choices=CORNERS, default="tt",
                        help="model corner (default tt)")
    parser.add_argument("--temp", type=float, default=27.0,
                        help="temperature in C (default 27)")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT,
                        help="output folder (default build/gmid)")
    options = parser.parse_args(arguments)
    start = time.monotonic()
    try:
        tables = {}
        for device in DEVICES:
            # sweep one device
            print(f"sweep sg13_lv_{device} {options.corner} {options.temp:g} C: "
                  f"{len(LENGTHS_UM)} L x {len(DRAIN_VOLTAGES)} |VDS| x "
                  f"{GATE_POINTS} |VGS|", flush=True)
            began = time.monotonic()
            path = run_sweep(device, options.corner, options.temp, options.out)
            tables[device] = read_table(path)
            print(f"wrote {path} ({len(tables[device])} rows, "
                  f"{time.monotonic() - began:.1f} s)", flush=True)
        print_table(tables, options.corner, options.temp)
        print()
        artifact_verdict(tables, options.corner, options.temp)
    except GmidError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"done in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
