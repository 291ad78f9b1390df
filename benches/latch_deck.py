# ==============================================================================
# latch_deck.py: writes benches/latch.sp
# ==============================================================================
"""Writes the latch bench: setup and hold of the driver latch at its d input.

Run `python3 benches/latch_deck.py` after any change here; the deck is committed.

dac_clkbuf drives 15 n=1 and 15 n=16 dac_driver, as in the converter. Each driver's d comes
from a kit sg13g2_buf_2 on dvdd, fed by its own source, and d toggles once a cycle at an
offset from the clk-port edge that differs for every driver and cycle: EDGES edges a driver,
so each kind sees 15 x EDGES offsets from OFFSET_FIRST_PS to OFFSET_LAST_PS, neighbours on
opposite data edges. Each driver's gates carry a real dac_switch pair on a bench current
source (the unit's or the segment's current), its drains at avdd. analysis/post_latch.py
reads the waveform and finds, per kind, the least setup (d before ck) with every capture
right and on time, and the least hold (d after ck) with every capture kept.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches.linearity_deck import CPU_LINE  # noqa: E402

DRIVERS = 15
EDGES = 6                       # judged rising edges of clk a driver, at 2 .. 7 ns
FIRST_EDGE_NS = 2.0             # clk starts at 1 ns; edge 0 (1 ns) takes the start level
OFFSET_FIRST_PS = -400.0        # source change against the clk-port edge midpoint
OFFSET_LAST_PS = 150.0          # MSB setup reaches 200 ps at ss_cold; hold is below 0
EDGE_PS = 50.0
UNIT_UA = {1: 15.625, 16: 250.0}


def offsets_ps():
    """Offset of driver p (0..14) at edge k (1..EDGES): one grid a kind, p * EDGES + k - 1."""
    count = DRIVERS * EDGES
    step = (OFFSET_LAST_PS - OFFSET_FIRST_PS) / (count - 1)
    return {(p, k): OFFSET_FIRST_PS + (p * EDGES + k - 1) * step for p in range(DRIVERS) for k in range(1, EDGES + 1)}


def data_source(name, node, offsets):
    """PWL toggling once a cycle: level after edge k's change is k mod 2."""
    points = ["0 0"]
    for k in range(1, EDGES + 1):
        start = (FIRST_EDGE_NS + k - 1) * 1e3 + 25.0 + offsets[k]
        old, new = (k - 1) % 2, k % 2
        points += [f"{start:.1f}p {{{old}*dvdd}}", f"{start + EDGE_PS:.1f}p {{{new}*dvdd}}"]
    return f"v{name} {node} 0 pwl({' '.join(points)})"


# the driver's nodes that dac_driver_wiring loads, in its port order
WIRED_NODES = ["m", "mb", "m2", "sx", "sy", "ex", "ey", "f", "gpb", "gpc", "gnb", "gnc"]


def deck():
    offsets = offsets_ps()
    rule = "* " + "=" * 78
    lines = [
        "latch bench: setup and hold of the driver latch, 15 n=1 and 15 n=16 drivers",
        rule,
        "* latch.sp: setup and hold of the driver latch at d",
        rule,
        "* Written by benches/latch_deck.py; edit that file and run it again, not this deck.",
        "* d toggles once a cycle at a different offset from the clk-port edge for every driver and",
        "* cycle; analysis/post_latch.py judges each capture from the waveform.",
        ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        "vav avdd 0 {vdd}",
        "vdv dvdd 0 {dvdd}",
        "* clk port through 50 ohm, 50 ps edges, 1 GHz from 1 ns",
        "vclk clks 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)",
        "rclk clks clk 50",
        "xcb clk ck ckb avdd 0 dac_clkbuf",
        "* the row's estimated clock wiring and each driver's internal wiring",
        "* (spice/dac_steer_wiring.spice); the output buses and data lines are not this bench's",
        ".include spice/dac_steer_wiring.spice",
        "xwck ck ckb 0 dac_clock_wiring",
    ]
    for kind, n in (("l", 1), ("m", 16)):
        lines.append(f"* n={n} drivers, each on a real switch pair at the {UNIT_UA[n]} uA of its source"
                     + " and its neutralisation")
        for p in range(DRIVERS):
            mine = {k: offsets[(p, k)] for k in range(1, EDGES + 1)}
            lines += [
                data_source(f"s{kind}{p}", f"s{kind}{p}", mine),
                f"xb{kind}{p} d{kind}{p} s{kind}{p} dvdd 0 sg13g2_buf_2",
                f"xd{kind}{p} d{kind}{p} ck ckb gp{kind}{p} gn{kind}{p} avdd 0 dac_driver n={n}",
                f"xs{kind}{p} t{kind}{p} gp{kind}{p} gn{kind}{p} avdd avdd 0 dac_switch n={n}",
                f"it{kind}{p} t{kind}{p} 0 {UNIT_UA[n]}u",
            ]
            # the pair's neutralisation devices load its gates
            neut = "dac_neut_msb" if n > 1 else "0 dac_neut_lsb"
            lines.append(f"xn{kind}{p} gp{kind}{p} gn{kind}{p} avdd avdd {neut}")
            nodes = " ".join(f"xd{kind}{p}.{net}" for net in WIRED_NODES)
            lines.append(f"xw{kind}{p} {nodes} gp{kind}{p} gn{kind}{p} 0 dac_driver_wiring n={n}")
    lines.append("* defined start: every output latch at gp low, as in the chain decks")
    for kind in "lm":
        lines.append(".ic " + " ".join(f"v(gp{kind}{p})=0" for p in range(DRIVERS)))
    names = ["v(clk)", "v(ck)"] + [f"v({net}{kind}{p})" for kind in "lm" for p in range(DRIVERS) for net in ("d", "gp", "gn")]
    lines += [".save v(avdd)"] + [".save " + " ".join(names[k:k + 8]) for k in range(0, len(names), 8)]
    stop_ns = FIRST_EDGE_NS + EDGES - 1 + 0.6
    columns = " ".join(["clk", "ck"] + [f"{net}{kind}{p}" for kind in "lm" for p in range(DRIVERS) for net in ("d", "gp", "gn")])
    lines += [
        ".control",
        "set num_threads=1",
        "option klu",
        # output every 2 ps, steps up to 5 ps: within 0.25 ps of a 2 ps step limit at tt, at
        # four fifths of the CPU (the offsets' grid is 7.5 ps)
        f"tran 2p {stop_ns:.2f}n 0 5p",
        "let vdd_v = v(avdd)[0]",
        "echo \"vdd_v = $&vdd_v\"",
    ]
    lines += [f"let {name[2:-1]} = {name}" for name in names]
    lines += [
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata latch.dat {columns}",
        "echo \"latch_done = 1\"",
        CPU_LINE,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "latch.sp")
    with open(path, "w") as handle:
        handle.write(deck())


if __name__ == "__main__":
    main()
