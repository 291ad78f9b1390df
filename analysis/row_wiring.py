# ==============================================================================
# row_wiring.py: wiring budgets of the extracted steering row
# ==============================================================================
"""Reads the simulated netlist of dac_steer (layout/merge_row.py) and prints the wiring
figures that the row is budgeted on: ck and ckb, both outputs and what they couple to, and
each driver node's wiring share in the LSB and MSB drivers.

Wiring is the sum of the extracted capacitors on a net, a coupling capacitor counted on both
of its nets. A node's device capacitance is estimated from the drawn devices: gate area at
COX plus both overlaps, junction area at CJ and perimeter at CJSW, the kit's lv values
rounded; the share is wiring over that estimate.

usage: row_wiring.py NETLIST
"""
import os
import re
import sys
from collections import defaultdict

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))

from merge_row import NetlistError, number  # noqa: E402

COX = 10e-15 / 1e-12          # F/m2, lv gate at its operating point, rounded
COV = 0.3e-15 / 1e-6          # F/m a side, gate-drain and gate-source overlap
CJ = 1e-15 / 1e-12            # F/m2
CJSW = 0.1e-15 / 1e-6         # F/m
NODES = ["m", "mb", "m2", "sx", "sy", "ex", "ey", "f", "gpb", "gpc", "gnb", "gnc"]
GATE = re.compile(r"^g[pn][lm]\d+$")
TAIL = re.compile(r"^t[lm]\d+$")


def read(text):
    """(capacitors [(a, b, farads)], devices [(d, g, s, params)]) of the dac_steer subcircuit."""
    lines = text.splitlines()
    heads = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt dac_steer ")]
    if len(heads) != 1:
        raise NetlistError("no single dac_steer subcircuit")
    capacitors, devices = [], []
    for line in lines[heads[0] + 1:]:
        if line.lower().startswith(".ends"):
            return capacitors, devices
        fields = line.split()
        if not fields or line[:1] == "*":
            continue
        if line[:1] in "cC":
            if len(fields) != 4:
                raise NetlistError(f"unreadable capacitor {line!r}")
            capacitors.append((fields[1], fields[2], number(fields[3])))
        elif line[:1] in "xX" and len(fields) > 5 and fields[5].startswith("sg13_"):
            params = {}
            for item in fields[6:]:
                if "=" not in item:
                    raise NetlistError(f"unreadable parameter {item!r}")
                key, value = item.split("=", 1)
                params[key.lower()] = value
            try:
                values = {key: number(params[key]) for key in ("w", "l", "ad", "as", "pd", "ps")}
            except KeyError as error:
                raise NetlistError(f"device without {error}: {line!r}") from error
            devices.append((fields[1], fields[2], fields[3], values))
        elif line[:1] in "xX" and len(fields) > 3 and fields[3] == "cap_cmim":
            continue
        else:
            raise NetlistError(f"unexpected element {line!r}")
    raise NetlistError("dac_steer has no .ends")


def wiring(capacitors):
    """Total wiring a net, and coupling a net pair, in F."""
    total = defaultdict(float)
    pair = defaultdict(float)
    for a, b, farads in capacitors:
        total[a] += farads
        if b != a:
            total[b] += farads
        pair[(a, b)] += farads
        pair[(b, a)] += farads
    return total, pair


def device_load(devices):
    """Estimated device capacitance a net, in F."""
    load = defaultdict(float)
    for drain, gate, source, v in devices:
        load[gate] += v["w"] * v["l"] * COX + 2 * v["w"] * COV
        load[drain] += v["ad"] * CJ + v["pd"] * CJSW
        load[source] += v["as"] * CJ + v["ps"] * CJSW
    return load


def coupling(pair, net, match):
    return sum(value for (a, b), value in pair.items() if a == net and match(b))


def figures(text):
    capacitors, devices = read(text)
    total, pair = wiring(capacitors)
    load = device_load(devices)
    if not total.get("ck") or not total.get("outp"):
        raise NetlistError("no wiring on ck or outp")
    result = {
        "ck_wiring_ff": total["ck"] * 1e15,
        "ck_gates_ff": load["ck"] * 1e15,
        "ckb_wiring_ff": total["ckb"] * 1e15,
        "ckb_gates_ff": load["ckb"] * 1e15,
        "devices": len(devices),
        "capacitors": len(capacitors),
    }
    for out, other in (("outp", "outn"), ("outn", "outp")):
        between = pair.get((out, other), 0.0)
        # the other output's coupling counts twice: it moves the other way
        result[f"{out}_bus_ff"] = (total[out] + between) * 1e15
        result[f"{out}_to_{other}_ff"] = between * 1e15
        result[f"{out}_to_gates_ff"] = coupling(pair, out, GATE.match) * 1e15
        result[f"{out}_to_tails_ff"] = coupling(pair, out, TAIL.match) * 1e15
    for node in NODES + ["gp", "gn"]:
        for kind in "lm":
            shares = []
            for index in range(1, 16):
                net = f"g{node[1]}{kind}{index}" if node in ("gp", "gn") else f"xd{kind}{index}_{node}"
                if load.get(net, 0.0) <= 0.0:
                    raise NetlistError(f"no devices on {net}")
                shares.append(total.get(net, 0.0) / load[net])
            result[f"share_{node}_{kind}_pct"] = 100 * sum(shares) / len(shares)
        result[f"share_{node}_gap_pts"] = result[f"share_{node}_m_pct"] - result[f"share_{node}_l_pct"]
    return result


def main(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from error
    for name, value in figures(text).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1])
    except NetlistError as error:
        print(f"row_wiring: {error}", file=sys.stderr)
        sys.exit(1)
