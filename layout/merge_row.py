# ==============================================================================
# merge_row.py: the simulated netlist of the drawn steering row
# ==============================================================================
"""Folds Magic's extracted dac_steer into the netlist that the benches simulate.

Magic writes every finger of every tile as its own device: an MSB driver is 16 tiles of
fingers. Fingers with the same gate, bulk, ends, model and length are one device here, with
their widths summed, ng the finger count and the drawn diffusion carried net by net, so the
row simulates with no more devices than its schematic (DR-17). Capacitors to ground are kept;
a coupling capacitor under THRESHOLD_F goes to ground at both of its ends, which keeps the
total and drops the smallest off-diagonal terms from the matrix.

usage: merge_row.py EXTRACTED OUT
"""
import sys
from collections import OrderedDict

THRESHOLD_F = 0.05e-15
GROUND = "vss"


class NetlistError(ValueError):
    pass


def number(text):
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    try:
        if text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text)
    except (ValueError, IndexError) as error:
        raise NetlistError(f"unreadable number {text!r}") from error


def parse_params(fields, line):
    params = OrderedDict()
    for item in fields:
        if "=" not in item:
            raise NetlistError(f"unreadable parameter {item!r} in {line!r}")
        key, value = item.split("=", 1)
        params[key.lower()] = value
    return params


def parse_mos(line):
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"short device line: {line!r}")
    name, drain, gate, source, bulk, model = fields[:6]
    params = parse_params(fields[6:], line)
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise NetlistError(f"device {name} has no {key}")
    return {"d": drain, "g": gate, "s": source, "b": bulk, "model": model, "params": params}


def merge(devices):
    groups = OrderedDict()
    for device in devices:
        ends = tuple(sorted((device["d"], device["s"])))
        key = (ends, device["g"], device["b"], device["model"], device["params"]["l"])
        groups.setdefault(key, []).append(device)
    merged = []
    for index, ((ends, gate, bulk, model, length), fingers) in enumerate(groups.items()):
        source = GROUND if GROUND in ends else ends[0]
        drain = ends[1] if ends[0] == source else ends[0]
        area = {drain: 0.0, source: 0.0}
        perimeter = {drain: 0.0, source: 0.0}
        for finger in fingers:
            area[finger["d"]] += number(finger["params"]["ad"])
            area[finger["s"]] += number(finger["params"]["as"])
            perimeter[finger["d"]] += number(finger["params"]["pd"])
            perimeter[finger["s"]] += number(finger["params"]["ps"])
        if drain == source:
            # a device with both ends on one net (the LSB neutralisation) holds that net's
            # diffusion once: Magic gives it to one end, and both ends would count it twice
            area = {drain: area[drain] / 2.0}
            perimeter = {drain: perimeter[drain] / 2.0}
        width = sum(number(finger["params"]["w"]) for finger in fingers)
        extra = " ".join(f"{key}={value}" for key, value in fingers[0]["params"].items()
                         if key not in ("w", "l", "ad", "as", "pd", "ps", "ng", "m"))
        merged.append(
            f"xf{index} {drain} {gate} {source} {bulk} {model} w={width:.5g} l={length} ng={len(fingers)} "
            f"ad={area[drain]:.5g} as={area[source]:.5g} pd={perimeter[drain]:.5g} ps={perimeter[source]:.5g}"
            + (f" {extra}" if extra else ""))
    return merged


def capacitors(lines):
    """Capacitor lines kept, and the grounded sum of those under THRESHOLD_F, net by net."""
    kept, grounded = [], OrderedDict()
    for line in lines:
        fields = line.split()
        if len(fields) != 4:
            raise NetlistError(f"unreadable capacitor {line!r}")
        name, a, b, value = fields
        farads = number(value)
        if GROUND in (a, b) or a == b or farads >= THRESHOLD_F:
            kept.append(line)
            continue
        for net in (a, b):
            grounded[net] = grounded.get(net, 0.0) + farads
    lumped = [f"cg{index} {net} {GROUND} {value:.4g}" for index, (net, value) in enumerate(grounded.items())]
    return kept + lumped


def main(source, target):
    try:
        lines = open(source).read().splitlines()
    except OSError as error:
        raise NetlistError(f"{source}: {error.strerror}") from error
    if any(line.startswith("+") for line in lines):
        raise NetlistError(f"{source}: continuation lines are not read here")
    head = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt dac_steer ")]
    tail = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(head) != 1 or not tail:
        raise NetlistError(f"{source}: no single dac_steer subcircuit")
    if GROUND not in lines[head[0]].split():
        raise NetlistError(f"{source}: dac_steer has no {GROUND} port")
    body = [line for line in lines[head[0] + 1:tail[-1]] if line.strip() and line[:1] != "*"]
    mos, others, caps = [], [], []
    for line in body:
        fields = line.split()
        if line[:1] in "Cc":
            caps.append(line)
        elif line[:1] in "Xx" and len(fields) > 5 and fields[5].startswith("sg13_"):
            mos.append(parse_mos(line))
        elif line[:1] in "Xx" and len(fields) > 3 and fields[3] == "cap_cmim":
            others.append(line)
        else:
            raise NetlistError(f"{source}: unexpected element {line!r}")
    if not mos:
        raise NetlistError(f"{source}: no transistors")
    merged = merge(mos)
    kept = capacitors(caps)
    with open(target, "w") as handle:
        handle.write("* dac_steer: Magic's extraction, parallel fingers merged, coupling under "
                     f"{THRESHOLD_F * 1e15:g} fF grounded\n")
        handle.write("* written by layout/merge_row.py; do not edit\n")
        handle.write(lines[head[0]] + "\n")
        handle.write("\n".join(merged + others + kept) + "\n")
        handle.write(".ends\n")
    print(f"merge_row: {len(mos)} fingers into {len(merged)} devices, {len(others)} MIM capacitors, "
          f"{len(caps)} capacitors into {len(kept)}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1], sys.argv[2])
    except NetlistError as error:
        print(f"merge_row: {error}", file=sys.stderr)
        sys.exit(1)
