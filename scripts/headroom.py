# Headroom of every MOS device at idle and at both swing peaks
import argparse
import math
import os
import sys

RECORD = "headroom.txt"
POINTS = ("idle", "low", "high")
PEAKS = ("low", "high")
FLAG_MV = 30.0
MOS_CELLS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
PASSIVE_CELLS = ("rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim")
MISSING = "?????????"


class HeadroomError(Exception):
    """A netlist or record that is missing, garbled or incomplete."""


def statements(path):
    """Lower-case SPICE statements of a file, continuations joined, comments dropped."""
    if not os.path.isfile(path):
        raise HeadroomError(f"{path}: missing file")
    joined = []
    with open(path) as handle:
        for line in handle:
            text = line.split("$")[0].strip().lower()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+") and joined:
                joined[-1] += " " + text[1:].strip()
            else:
                joined.append(text)
    return joined


def netlist(paths):
    """Subcircuit bodies by name, and the top-level instances, of the given files."""
    cells, top = {}, []
    for path in paths:
        body = None
        for text in statements(path):
            words = text.split()
            # stop at the control block
            if words[0] in (".control", ".end"):
                break
            if words[0] == ".subckt":
                body = cells.setdefault(words[1], [])
            elif words[0] == ".ends":
                body = None
            elif words[0].startswith("x"):
                (top if body is None else body).append(words)
    return cells, top


def mos_devices(cells, instances, prefix=""):
    """Paths of every kit MOS device under the instances, in netlist order."""
    devices = []
    for words in instances:
        positional = [word for word in words if "=" not in word]
        path, cell = prefix + words[0], positional[-1]
        if cell in MOS_CELLS:
            devices.append((path, cell))
        elif cell in cells:
            devices += mos_devices(cells, cells[cell], path + ".")
        elif cell not in PASSIVE_CELLS:
            raise HeadroomError(f"instance {path}: no definition of subcircuit {cell}")
    return devices


def simulator_name(path, cell):
    """ngspice's name of the kit device inside a MOS subcircuit instance."""
    return f"n.{path}.n{cell}"


def number(line_number, text):
    try:
        value = float(text)
    except ValueError:
        raise HeadroomError(f"{RECORD}:{line_number}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise HeadroomError(f"{RECORD}:{line_number}: non-finite number {text!r}")
    return value


def read_record(path, devices):
    """Vod and (VDS, vdss) of each device at each point of a headroom record."""
    if not os.path.isfile(path):
        raise HeadroomError(f"{path}: missing file")
    names = {simulator_name(*device): device[0] for device in devices}
    vod, values = {}, {}
    point, columns = None, None
    with open(path) as handle:
        lines = list(enumerate(handle, 1))
    if not lines or lines[0][1].strip() != "headroom operating points":
        raise HeadroomError(f"{path}: no title line 'headroom operating points'")
    for line_number, line in lines[1:]:
        words = line.split()
        if not words:
            continue
        # start a point
        if words[0] == "point" and len(words) == 2 and words[1] in POINTS:
            point = words[1]
            if point in vod:
                raise HeadroomError(f"{path}:{line_number}: point {point} given twice")
            vod[point], columns = None, None
        elif point is None:
            raise HeadroomError(f"{path}:{line_number}: line before the first point: {line.strip()!r}")
        elif words[0] == "vod" and len(words) == 3 and words[1] == "=":
            vod[point] = number(line_number, words[2])
        # match show's truncated names to the netlist's devices
        elif words[0] == "device":
            columns = []
            for shown in words[1:]:
                matches = [name for name in names if name.startswith(shown)]
                if len(matches) > 1:
                    raise HeadroomError(f"{path}:{line_number}: {shown} is ambiguous: {matches}")
                columns.append(names[matches[0]] if matches else None)
        elif words[0] in ("vds", "vdss") and columns is not None:
            if len(words) != len(columns) + 1:
                raise HeadroomError(f"{path}:{line_number}: {len(words) - 1} values for "
                                    f"{len(columns)} devices")
            for device, text in zip(columns, words[1:]):
                if device is None:
                    continue
                if text == MISSING:
                    raise HeadroomError(f"{path}:{line_number}: no {words[0]} for {device}")
                entry = values.setdefault((device, point), {})
                if words[0] in entry:
                    raise HeadroomError(f"{path}:{line_number}: {words[0]} of {device} given twice")
                entry[words[0]] = number(line_number, text)
        elif words[0] != "model" and not words[0].endswith(":"):
            raise HeadroomError(f"{path}:{line_number}: unparsed line {line.strip()!r}")
    # check completeness
    for point in POINTS:
        if vod.get(point) is None:
            raise HeadroomError(f"{path}: no Vod at point {point}")
        for device, _ in devices:
            entry = values.get((device, point), {})
            if sorted(entry) != ["vds", "vdss"]:
                raise HeadroomError(f"{path}: {device} has no VDS and vdss at point {point}")
    return vod, {key: (entry["vds"], entry["vdss"]) for key, entry in values.items()}


def operating_points(folder):
    """Devices of a run folder in netlist order, Vod by point, and (VDS, vdss) by device and point."""
    cells, top = netlist([os.path.join(folder, "cells.spice"), os.path.join(folder, "run.sp")])
    devices = mos_devices(cells, top)
    if not devices:
        raise HeadroomError(f"{folder}: no MOS device in the netlist")
    vod, values = read_record(os.path.join(folder, RECORD), devices)
    return [device for device, _ in devices], vod, values


def headroom(folder):
    """Vod by point, and VDS - vdss (mV) of each device at each point, in netlist order."""
    devices, vod, values = operating_points(folder)
    table = {device: {point: 1e3 * (values[device, point][0] - values[device, point][1])
                      for point in POINTS}
             for device in devices}
    return vod, table


def smallest(table):
    """Device, peak and headroom (mV) of the smallest VDS - vdss at either peak."""
    return min(((device, peak, margins[peak]) for device, margins in table.items()
                for peak in PEAKS), key=lambda entry: entry[2])


def main():
    parser = argparse.ArgumentParser(description="headroom table from headroom.txt")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    options = parser.parse_args()
    if not options.dir:
        parser.error("no --dir given and SIGNOFF_DIR is not set")
    try:
        vod, table = headroom(options.dir)
    except HeadroomError as error:
        sys.exit(f"headroom: {error}")
    # print table
    print(f"# VDS - vdss in mV; Vod idle {vod['idle']:+.3f} V, low {vod['low']:+.3f} V, "
          f"high {vod['high']:+.3f} V; * below {FLAG_MV:g} mV at a peak")
    print(f"# {'device':24} {'idle':>7} {'low':>7} {'high':>7}")
    for device, margins in table.items():
        flag = " *" if min(margins[peak] for peak in PEAKS) < FLAG_MV else ""
        print(f"# {device:24} " + " ".join(f"{margins[point]:7.1f}" for point in POINTS) + flag)
    device, peak, value = smallest(table)
    print(f"# smallest at a peak: {device} at {peak}, {value:.1f} mV")
    print(f"headroom_min_mv = {value:.4g}")


if __name__ == "__main__":
    main()
