# ==============================================================================
# merge_devices.py: the simulated netlist of the drawn array
# ==============================================================================
"""Folds Magic's extracted dac_array into the netlist that the benches simulate.

Magic writes every finger as its own device and keeps the dummy ring, whose devices
have all four terminals on vss. Here each unit's fingers become one device with ng
fingers, carrying the drawn diffusion areas net by net, and the shorted dummies are
dropped; every capacitor is kept. A unit device is named after its schematic path
(xl1/xm2 becomes xl1_xm2, as Magic names the mid net xl1_mid), so benches can read
its operating point by name.

usage: merge_devices.py EXTRACTED OUT
"""
import re
import sys
from collections import OrderedDict

MID = re.compile(r"^(x\S+)_mid$")
ROLE = {"vcs": "xm1", "vcas": "xm2"}


class NetlistError(ValueError):
    pass


def parse_device(line):
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"short device line: {line!r}")
    name, drain, gate, source, bulk, model = fields[:6]
    params = OrderedDict()
    for item in fields[6:]:
        if "=" not in item:
            raise NetlistError(f"unreadable parameter {item!r} in {line!r}")
        key, value = item.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise NetlistError(f"device {name} has no {key}")
    return {"name": name, "d": drain, "g": gate, "s": source, "b": bulk, "model": model, "params": params}


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def unit_name(device, ends):
    """xl1_xm2 for the cascode of unit xl1, xm3_xu7_xm1 for a source; None elsewhere."""
    role = ROLE.get(device["g"])
    mids = [MID.match(net) for net in ends]
    mids = [match.group(1) for match in mids if match]
    if role is None or len(mids) != 1:
        return None
    return f"{mids[0]}_{role}"


def merge(devices):
    groups = OrderedDict()
    dropped = 0
    for device in devices:
        nets = {device["d"], device["g"], device["s"], device["b"]}
        if len(nets) == 1:
            dropped += 1
            continue
        ends = tuple(sorted((device["d"], device["s"])))
        key = (ends, device["g"], device["b"], device["model"], device["params"]["l"])
        groups.setdefault(key, []).append(device)

    merged, names = [], set()
    for index, ((ends, gate, bulk, model, length), fingers) in enumerate(groups.items()):
        # source: the end on vss or on a unit's mid node, as in the schematic; areas summed net by net
        source = next((net for net in ends if net == "vss"), None) \
            or next((net for net in ends if MID.match(net)), fingers[0]["s"])
        drain = ends[1] if ends[0] == source else ends[0]
        area = {drain: 0.0, source: 0.0}
        perimeter = {drain: 0.0, source: 0.0}
        for finger in fingers:
            area[finger["d"]] += number(finger["params"]["ad"])
            area[finger["s"]] += number(finger["params"]["as"])
            perimeter[finger["d"]] += number(finger["params"]["pd"])
            perimeter[finger["s"]] += number(finger["params"]["ps"])
        width = sum(number(finger["params"]["w"]) for finger in fingers)
        name = unit_name(fingers[0], ends) or f"x{index}"
        if name in names:
            raise NetlistError(f"two devices named {name}")
        names.add(name)
        extra = " ".join(f"{key}={value}" for key, value in fingers[0]["params"].items()
                         if key not in ("w", "l", "ad", "as", "pd", "ps", "ng"))
        merged.append(
            f"{name} {drain} {gate} {source} {bulk} {model} w={width:.4g} l={length} ng={len(fingers)} "
            f"ad={area[drain]:.5g} as={area[source]:.5g} pd={perimeter[drain]:.5g} ps={perimeter[source]:.5g}"
            + (f" {extra}" if extra else ""))
    return merged, dropped


def main(source, target):
    try:
        lines = open(source).read().splitlines()
    except OSError as error:
        raise NetlistError(f"{source}: {error.strerror}") from error
    if any(line.startswith("+") for line in lines):
        raise NetlistError(f"{source}: continuation lines are not read here")
    head = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt dac_array ")]
    tail = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(head) != 1 or not tail:
        raise NetlistError(f"{source}: no single dac_array subcircuit")
    body = lines[head[0] + 1:tail[-1]]
    devices = [parse_device(line) for line in body if line[:1] in "Xx"]
    others = [line for line in body if line and line[:1] not in "Xx"]
    if not devices or any(line[:1] not in "Cc*" for line in others):
        raise NetlistError(f"{source}: unexpected elements in dac_array")
    merged, dropped = merge(devices)
    with open(target, "w") as handle:
        handle.write("* dac_array: Magic's extraction, fingers merged and shorted dummies dropped\n")
        handle.write("* written by layout/merge_devices.py; do not edit\n")
        handle.write(lines[head[0]] + "\n")
        handle.write("\n".join(merged + others) + "\n")
        handle.write(".ends\n")
    print(f"merge_devices: {len(devices)} devices, {dropped} shorted dropped, {len(merged)} written, "
          f"{sum(1 for line in others if line[:1] in 'Cc')} capacitors")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1], sys.argv[2])
    except NetlistError as error:
        print(f"merge_devices: {error}", file=sys.stderr)
        sys.exit(1)
