# Supply current and power of every branch, from the power bench's record
import math
import os
import sys

import headroom
from records import RecordError, number, print_figures, run_folder

RECORD = "power.txt"
TITLE = "power at the end of a power-up"
SUPPLY = "vdd"
MISSING = "?????????"
# the record's figures: supply voltage and current at the last point, the bench's bias source
FIGURES = ("vsupply", "idd", "iibias")
# the devices' currents from vdd must add to the supply's within this fraction
SUM_TOLERANCE = 0.001
RESISTOR = "rppd"

# branches of each block: name and the instances that draw their current from vdd
BRANCHES = {
    "tia_bias": (
        ("output-stage lines pb, nb", ("xmp0", "xmp1")),
        ("stage-1 and cmfb lines pbi, nbi", ("xmp4", "xmp5")),
        ("cascode gates ncas, pcas", ("xmp2", "xrpc")),
        ("divider reference vr", ("xmp6", "xmp3")),
    ),
    "tia_inp": (
        ("stage-1 tail", ("xmt",)),
        ("folded branches (top sources)", ("xmu1", "xmu2")),
        ("top-source reference", ("xmut",)),
        ("select buffer", ("xi1p", "xi2p")),
    ),
    "tia_out": (
        ("Iq (MP)", ("xmp",)),
        ("error amplifier (pair's loads)", ("xla", "xlb")),
        ("gate copies", ("xcpp", "xcpn", "xcpm")),
        ("replicas and their feeds", ("xmpr", "xpls", "xnsr")),
        ("cascode-gate stacks", ("xbcn", "xsp")),
    ),
    "tia_cmfb": (
        ("proportional tails", ("xmta", "xmtb")),
        ("integral tail", ("xmti",)),
    ),
    "tia_fb": (
        ("select buffer", ("xi1p", "xi2p")),
    ),
}
BIAS_SOURCE = "bias current into ibias (the bench's source)"


def circuit(paths):
    """Subcircuits of the given files as (ports, instances), and the top-level instances."""
    cells, top, body = {}, [], None
    for path in paths:
        for text in headroom.statements(path):
            words = text.split()
            if words[0] in (".control", ".end"):
                break
            if words[0] == ".subckt":
                body = []
                cells[words[1]] = (words[2:], body)
            elif words[0] == ".ends":
                body = None
            elif words[0].startswith("x"):
                (top if body is None else body).append(words)
    return cells, top


def elements(cells, instances, nets=None, prefix="", block=None):
    """Kit MOS devices and rppd resistors under the instances: (path, cell, block cell,
    instance, terminal nets of the top level)."""
    found = []
    for words in instances:
        positional = [word for word in words if "=" not in word]
        path, cell, pins = prefix + words[0], positional[-1], positional[1:-1]
        outer = [(nets or {}).get(pin, pin if not prefix else prefix + pin) for pin in pins]
        if cell in headroom.MOS_CELLS or cell == RESISTOR:
            found.append((path, cell, block, words[0], outer))
        elif cell in cells:
            ports, body = cells[cell]
            if len(ports) != len(pins):
                raise RecordError(f"instance {path}: {len(pins)} pins for {len(ports)} ports of {cell}")
            inner = dict(zip(ports, outer))
            # nets of the block, named by their path, unless they are ports
            names = {}
            for statement in body:
                for pin in [word for word in statement if "=" not in word][1:-1]:
                    names.setdefault(pin, inner.get(pin, f"{path}.{pin}"))
            found += elements(cells, body, names, path + ".", cell)
        elif cell not in headroom.PASSIVE_CELLS:
            raise RecordError(f"instance {path}: no definition of subcircuit {cell}")
    return found


def simulator_name(path, cell):
    """ngspice's name of the kit device inside a MOS or rppd subcircuit instance."""
    return f"n.{path}.nr1" if cell == RESISTOR else headroom.simulator_name(path, cell)


def read_record(path, names):
    """The record's figures, and each named device's values ('ids' or 'ibody') by name."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: missing file")
    with open(path) as handle:
        lines = list(enumerate(handle, 1))
    if not lines or lines[0][1].strip() != TITLE:
        raise RecordError(f"{path}: no title line {TITLE!r}")
    figures, values, columns = {}, {}, None
    for line_number, line in lines[1:]:
        words = line.split()
        if not words:
            continue
        if len(words) == 3 and words[1] == "=" and words[0] in FIGURES:
            if words[0] in figures:
                raise RecordError(f"{path}:{line_number}: {words[0]} given twice")
            figures[words[0]] = number(path, line_number, words[2])
        elif words[0] == "device":
            # match show's truncated names to the netlist's devices
            columns = []
            for shown in words[1:]:
                matches = [name for name in names if name.startswith(shown)]
                if len(matches) > 1:
                    raise RecordError(f"{path}:{line_number}: {shown} is ambiguous: {matches}")
                columns.append(matches[0] if matches else None)
        elif words[0] in ("ids", "ibody") and columns is not None:
            if len(words) != len(columns) + 1:
                raise RecordError(f"{path}:{line_number}: {len(words) - 1} values for "
                                  f"{len(columns)} devices")
            for device, text in zip(columns, words[1:]):
                if device is None or text == MISSING:
                    continue
                entry = values.setdefault(device, {})
                if words[0] in entry:
                    raise RecordError(f"{path}:{line_number}: {words[0]} of {device} given twice")
                entry[words[0]] = number(path, line_number, text)
        elif words[0] != "model" and not words[0].endswith(":"):
            raise RecordError(f"{path}:{line_number}: unparsed line {line.strip()!r}")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return figures, values


def supply_current(cell, nets, value):
    """Current (A) that a device draws from vdd, from its ids or ibody and its terminals.

    The kit's MOS ids is positive from drain to source for nmos and from source to drain for
    pmos; r3_cmc's ibody is the current from its second terminal to its first."""
    if cell == RESISTOR:
        first, second = nets[0] == SUPPLY, nets[1] == SUPPLY
        return (-value if first else 0.0) + (value if second else 0.0)
    drain, source = nets[0] == SUPPLY, nets[2] == SUPPLY
    sign = 1.0 if "pmos" in cell else -1.0
    return sign * ((value if source else 0.0) - (value if drain else 0.0))


def branches(folder, groups=None):
    """Supply voltage, total current and the bias source's current (A) of a run folder, and
    each block's branches in netlist order: (block instance, branch, current, devices)."""
    groups = groups or BRANCHES
    cells, top = circuit([os.path.join(folder, "cells.spice"), os.path.join(folder, "run.sp")])
    found = elements(cells, top)
    if not found:
        raise RecordError(f"{folder}: no device in the netlist")
    names = {simulator_name(path, cell): (path, cell, block, instance, nets)
             for path, cell, block, instance, nets in found}
    path = os.path.join(folder, RECORD)
    figures, values = read_record(path, names)
    # every device with a drain, source or resistor end on vdd, into its block's branch
    drawn = {}
    blocks = {where.rsplit(".", 1)[0]: block for where, _, block, _, _ in found if block in groups}
    for name, (device, cell, block, instance, nets) in names.items():
        ends = nets[:2] if cell == RESISTOR else (nets[0], nets[2])
        if SUPPLY not in ends:
            continue
        wanted = "ibody" if cell == RESISTOR else "ids"
        if wanted not in values.get(name, {}):
            raise RecordError(f"{path}: no {wanted} for {device}, which is on {SUPPLY}")
        if block not in groups:
            raise RecordError(f"{device} draws from {SUPPLY} and its block {block} has no branches")
        if not any(instance in members for _, members in groups[block]):
            raise RecordError(f"{device} draws from {SUPPLY} and is in no branch of {block}")
        drawn[device] = supply_current(cell, nets, values[name][wanted])
    # each block's branches in the order given; every device a branch names draws from vdd
    table = []
    for block_path, block in blocks.items():
        for label, members in groups[block]:
            absent = [member for member in members if f"{block_path}.{member}" not in drawn]
            if absent:
                raise RecordError(f"{block_path} branch {label!r}: {', '.join(absent)} not on {SUPPLY}")
            table.append((block_path, label, sum(drawn[f"{block_path}.{member}"] for member in members),
                          members))
    return figures["vsupply"], figures["idd"], figures["iibias"], table


def check_sum(total, parts):
    """The parts must add to the total within SUM_TOLERANCE."""
    added = sum(parts)
    if not math.isclose(added, total, rel_tol=SUM_TOLERANCE):
        raise RecordError(f"branches add to {1e6 * added:.2f} uA against the supply's "
                          f"{1e6 * total:.2f} uA")
    return added


def main():
    folder = run_folder("supply current and power branch by branch from power.txt")
    try:
        vdd, idd, bias, table = branches(folder)
        check_sum(idd, [bias] + [current for _, _, current, _ in table])
    except (RecordError, headroom.HeadroomError) as error:
        sys.exit(f"power: {error}")
    print(f"# {'block':12} {'branch':34} {'uA':>9} {'uW':>9}")
    print(f"# {'bench':12} {BIAS_SOURCE:34} {1e6 * bias:9.2f} {1e6 * bias * vdd:9.1f}")
    for block, branch, current, _ in table:
        print(f"# {block.removeprefix('xdut.'):12} {branch:34} {1e6 * current:9.2f} {1e6 * current * vdd:9.1f}")
    print_figures({"p_mw": 1e3 * idd * vdd, "idd_ma": 1e3 * idd})


if __name__ == "__main__":
    main()
