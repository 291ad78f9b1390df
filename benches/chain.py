# ==============================================================================
# chain.py: whole-chain decks for the steps, ramp and sfdr benches
# ==============================================================================
"""Writes the ngspice deck that runs dac_top on a code sequence.

The steps and ramp decks are written by this module (`python3 benches/chain.py`)
and committed; the sfdr command bench writes its own at each corner.
"""
import math
import os
import sys

PERIOD_NS = 1.0
EDGE_NS = 0.05
CLOCK_START_NS = 5.0        # clock held low while the supply and bias are up
FIRST_RISE_NS = 5.5         # first rising edge at the clk port
RESET_RELEASE_NS = 3.0
LATENCY = 2                 # code taken at edge n is latched by the driver at edge n+2
LOAD_PF = 0.5               # mixer input estimate on each output
CMIM_FF_PER_UM2 = 1.5

LEVELS = ["dac_core.spice", "dac_top.spice", "dac_logic_cosim.spice"]
STDCELL_SPICE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

STEP_CODES = [128, 0, 255, 0, 15, 16, 15, 127, 128, 127, 239, 240, 239]
STEP_HOLD = 4


def rise_ns(edge):
    """Time of rising edge number edge (0 is the first) at the clk port."""
    return FIRST_RISE_NS + edge * PERIOD_NS


def bit_source(name, node, codes, bit, level):
    """PWL for one data bit, changing on the falling edge before each rising edge."""
    points = []
    value = (codes[0] >> bit) & 1
    points.append((0.0, value))
    for edge, code in enumerate(codes[1:], start=1):
        new = (code >> bit) & 1
        if new != value:
            change = rise_ns(edge) - PERIOD_NS / 2
            points.append((change, value))
            points.append((change + EDGE_NS, new))
            value = new
    text = " ".join(f"{t:.3f}n {level if v else 0}" for t, v in points)
    lines = [f"v{name} {node}_src 0 pwl({text})"]
    lines.append(f"r{name} {node}_src {node} 50")
    return lines


def deck(codes, title, stop_edges_after=LATENCY + 2, waveform="chain.dat", header=None, levels=True):
    """Deck text; codes[k] is taken at rising edge k."""
    stop_ns = rise_ns(len(codes) - 1 + stop_edges_after)
    side = math.sqrt(LOAD_PF * 1000 / CMIM_FF_PER_UM2)
    lines = [title]
    if header:
        lines += [f".include {path}" for path in header]
    if levels:
        lines += [f".include spice/{name}" for name in LEVELS]
    lines.append(f".include {STDCELL_SPICE}")
    lines += [
        "",
        "* supplies",
        "vavdd avdd 0 {vdd}",
        "vdvdd dvdd 0 {dvdd}",
        "",
        "* clock through 50 ohm, 50 ps edges, held low until the clock starts",
        f"vclk clk_src 0 pulse(0 {{dvdd}} {FIRST_RISE_NS - EDGE_NS / 2:.3f}n {EDGE_NS}n {EDGE_NS}n "
        f"{PERIOD_NS / 2 - EDGE_NS}n {PERIOD_NS}n)",
        "rclk clk_src clk 50",
        "",
        "* reference through 1 kohm and 20 pF",
        "vvref vref_src 0 0.4",
        "rvref vref_src vref 1k",
        "cvref vref 0 20p",
        "",
        "* reset released while the clock is low",
        f"vrst rst_src 0 pwl(0 0 {RESET_RELEASE_NS}n 0 {RESET_RELEASE_NS + EDGE_NS}n {{dvdd}})",
        "rrst rst_src rst_n 50",
        "",
        "* data, changing on the falling edge",
    ]
    for bit in range(8):
        lines += bit_source(f"d{bit}", f"d{bit}", codes, bit, "{dvdd}")
    lines += [
        "",
        "* converter",
        "xtop d0 d1 d2 d3 d4 d5 d6 d7 rst_n clk vref outp outn avdd dvdd 0 dac_top",
        "",
        f"* mixer input estimate, {LOAD_PF} pF cap_cmim on each output",
        f"xcp outp 0 cap_cmim w={side:.2f}u l={side:.2f}u",
        f"xcn outn 0 cap_cmim w={side:.2f}u l={side:.2f}u",
        "",
        ".save v(outp) v(outn) i(vavdd) v(clk) v(xtop.xcore.tl1) v(xtop.xcore.tm1)",
        ".control",
        "set num_threads=1",
        f"tran 5p {stop_ns:.3f}n 0 10p",
        "let vout = v(outn) - v(outp)",
        "* lowest switch tail once the clock runs: source and cascode must stay saturated",
        f"meas tran tail_lsb_min min v(xtop.xcore.tl1) from={FIRST_RISE_NS}n",
        f"meas tran tail_msb_min min v(xtop.xcore.tm1) from={FIRST_RISE_NS}n",
        "let tail_min = (tail_lsb_min + tail_msb_min - abs(tail_lsb_min - tail_msb_min)) / 2",
        "echo \"tail_min_v = $&tail_min\"",
        "let iavdd = -i(vavdd)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {waveform} vout iavdd",
        "echo \"chain_done = 1\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def step_codes():
    return [code for code in STEP_CODES for _ in range(STEP_HOLD)]


def ramp_codes():
    # four warm-up cycles at zero, then every code once
    return [0] * 4 + list(range(256))


def write_committed():
    root = os.path.dirname(os.path.abspath(__file__))
    note = "* Written by benches/chain.py; edit that file and run it again, not this deck"
    for name, codes in (("steps", step_codes()), ("ramp", ramp_codes())):
        text = deck(codes, f"{name}: whole converter on a code sequence at 1 GS/s\n{note}",
                    waveform=f"{name}.dat")
        with open(os.path.join(root, f"{name}.sp"), "w") as handle:
            handle.write(text)


if __name__ == "__main__":
    write_committed()
    sys.exit(0)
