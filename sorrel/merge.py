"""Merge the parallel fingers of Magic's ota1 extraction into one device each, for the long benches.

Magic writes every finger as its own device, about 400 for ota1, which doubles the run time of the transient
benches. Fingers with the same model, length, gate, bulk and pair of source and drain nets become one device
with the summed width, junction areas and perimeters and nf set to their count. Capacitors, resistors and the
wiring capacitance are copied unchanged, so the netlist is the same circuit.

Run as: python3 -m sorrel.merge build/extracted/ota1.spice build/extracted/ota1_merged.spice
"""
import sys

from sorrel.measure import MeasureError, read_text, spice_lines

SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number with an optional scale suffix (3.1k, 2meg, 0.5u)."""
    lowered = text.lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if lowered.endswith(suffix):
            return float(lowered[: -len(suffix)]) * SCALE[suffix]
    return float(lowered)


def parse_device(line):
    words = line.split()
    nets = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            name, _, value = word.partition("=")
            try:
                params[name.lower()] = number(value)
            except ValueError:
                raise MeasureError(f"parameter {word} of {words[0]} is not a number") from None
    return words[0], nets[:-1], nets[-1], params


def merge(text):
    lines = spice_lines(text)
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise MeasureError("expected one subcircuit")
    head, body, tail = lines[: starts[0] + 1], lines[starts[0] + 1: ends[0]], lines[ends[0]:]

    groups = {}
    order = []
    others = []
    for line in body:
        if line[0] in "Xx":
            name, nets, model, params = parse_device(line)
            if "fet" in model and len(nets) == 4:
                if "w" not in params or "l" not in params:
                    raise MeasureError(f"{name} has no w or l")
                drain, gate, source, bulk = nets
                key = (model, round(params["l"], 6), gate, bulk, tuple(sorted((drain, source))))
                if key not in groups:
                    groups[key] = {"nets": nets, "params": {p: 0.0 for p in SUMMED}, "nf": 0}
                    order.append(key)
                group = groups[key]
                flipped = drain != group["nets"][0]
                for parameter in SUMMED:
                    source_name = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(parameter, parameter)
                    group["params"][parameter] += params.get(source_name if flipped else parameter, 0.0)
                group["nf"] += int(round(params.get("nf", 1)))
                continue
        others.append(line)

    merged = []
    for index, key in enumerate(order):
        model, length, _, _, _ = key
        group = groups[key]
        values = " ".join(f"{name}={group['params'][name]:.6g}" for name in SUMMED)
        merged.append(f"Xf{index} {' '.join(group['nets'])} {model} l={length:g} nf={group['nf']} {values}")
    count = sum(group["nf"] for group in groups.values())
    note = f"* {count} fingers merged into {len(merged)} devices by sorrel.merge"
    return "\n".join(head + [note] + merged + others + tail) + "\n", count, len(merged)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m sorrel.merge EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        text, fingers, devices = merge(read_text(argv[1]))
    except MeasureError as error:
        print(f"sorrel.merge: {error}", file=sys.stderr)
        return 1
    if devices == 0:
        print("sorrel.merge: no transistor found", file=sys.stderr)
        return 1
    with open(argv[2], "w") as out:
        out.write(text)
    print(f"sorrel.merge: {fingers} fingers into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
