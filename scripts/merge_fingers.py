# Identical fingers of an extracted netlist written as one instance with a multiplier
#
# Magic extracts every finger of a kit MOS as a device of its own: the drawn input stage comes
# out as about 1,550 transistors where its schematic has 26 multi-finger ones, and every
# transient on it runs about six times slower. Fingers whose every terminal and parameter is the
# same, drain and source taken in either order (with their junction areas and perimeters
# exchanged), are written as one instance with m equal to their count. The kit's model
# multiplies every current and charge by m, so the circuit is the same to the simulator; its
# mismatch draws one sample for the m fingers with the sigma of their whole area, as for the
# schematic's multi-finger devices. Fingers are not merged into one wider device with ng
# fingers: the kit's PSP model then drops most of the gates' outer fringe capacitance
# (doc/failures.md). Every other line (capacitors, resistors, the wiring) passes unchanged.
import argparse
import re
import sys

from records import RecordError, spice_value

MOS = re.compile(r"^sg13_(lv|hv)_(n|p)mos$", re.I)
# drain-side parameter and its source-side twin
SIDES = (("ad", "as"), ("pd", "ps"))


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with its scale suffix, as a float."""
    try:
        return spice_value(text)
    except RecordError as error:
        raise NetlistError(str(error)) from None


def logical_lines(text):
    """The netlist's lines with '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def parse_mos(line):
    """(name, d, g, s, b, model, params) of a kit MOS instance line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or words[0][:1] not in "xX" or not MOS.match(words[5]):
        return None
    name, d, g, s, b, model = words[:6]
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"{name}: parameter without a value: {word!r}")
        key, text = word.split("=", 1)
        value(text)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{name}: no {key}")
    if value(params.get("m", "1")) != 1:
        raise NetlistError(f"{name}: m = {params['m']}; the netlist is already multiplied")
    return name, d, g, s, b, model, params


def canonical(d, s, params):
    """Drain and source in name order, with the junction parameters of each side kept on it."""
    params = {k: v for k, v in params.items()}
    if s < d:
        d, s = s, d
        for drain, source in SIDES:
            params[drain], params[source] = params.get(source), params.get(drain)
            for key in (drain, source):
                if params[key] is None:
                    del params[key]
    return d, s, params


def merge(text):
    """The netlist with identical fingers multiplied; returns (text, fingers read, instances)."""
    out, counts, first = [], {}, {}
    fingers = 0
    for line in logical_lines(text):
        device = parse_mos(line)
        if device is None:
            out.append(line)
            continue
        name, d, g, s, b, model, params = device
        fingers += 1
        d, s, params = canonical(d, s, params)
        # every parameter is a number, compared by value, so 0.38p and 3.8e-13 are one size
        key = (model.lower(), d, g, s, b,
               tuple(sorted((k, round(value(v), 21)) for k, v in params.items())))
        if key not in counts:
            counts[key] = 0
            first[key] = (name, d, g, s, b, model, params)
            out.append(key)
        counts[key] += 1
    if fingers == 0:
        raise NetlistError("no kit MOS device in the netlist")
    lines = []
    for item in out:
        if isinstance(item, tuple):
            name, d, g, s, b, model, params = first[item]
            words = [name, d, g, s, b, model]
            words += [f"{k}={v}" for k, v in params.items()]
            if counts[item] > 1:
                words.append(f"m={counts[item]}")
            lines.append(" ".join(words))
        else:
            lines.append(item)
    return "\n".join(lines) + "\n", fingers, len(counts)


def main():
    parser = argparse.ArgumentParser(description="identical fingers of an extracted netlist as one instance with m")
    parser.add_argument("netlist", help="extracted netlist, one device a finger")
    parser.add_argument("out", help="the netlist written with identical fingers multiplied")
    options = parser.parse_args()
    try:
        with open(options.netlist) as handle:
            text = handle.read()
        merged, fingers, instances = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(options.out, "w") as handle:
        handle.write(merged)
    print(f"# {options.netlist}: {fingers} fingers written as {instances} instances -> {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
