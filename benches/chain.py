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

LEVELS = ["dac_core.spice", "dac_steer_wiring.spice", "dac_top.spice", "dac_logic_cosim.spice"]
STDCELL_SPICE = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SEGMENTS = 15
PROGRESS_NS = 20
TMAX_PS = 10
# the ramp judges 0.3 ns window means of one code a period: 40 ps gave 0.0326 LSB, 20 ps
# 0.0325 and 10 ps 0.034 at tt; the steps bench's settling band keeps 10 ps
RAMP_TMAX_PS = 40
# the chain decks' Newton and truncation tolerance, and why a deck takes its value
RELTOL = 1e-3
RELTOL_REASON = {1e-3: "the same figures to four digits at half the CPU",
                 5e-3: "period means within 0.16 LSB of 1e-3 at two thirds of the CPU"}

# CPU seconds of the run, read from /proc ($$ is ngspice's process id; its rusage gives wall time)
CPU_LINE = ("shell python3 -c \"import os; f = open('/proc/$$/stat').read().rsplit(')', 1)[1].split(); "
            "print(chr(10) + 'cpu_s', '=', round((int(f[11]) + int(f[12])) / os.sysconf('SC_CLK_TCK'), 2))\"")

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


SETTLING_BAND = "the settling band must see the clock spikes"


def trtol_lines(fine):
    """ngspice cuts trtol from 7 to 1 for the whole circuit once it holds an XSPICE device
    (here the logic's bridges and d_cosim). The steps bench keeps 1: its settling band sees
    the clock's feedthrough spikes (about 0.5 LSB at ff_cold), which trtol 7 with reltol 1e-3
    steps over (settle 0.60 ns instead of 3.64 ns at ff_cold; 3.64 ns again with trtol 7 and
    reltol 1e-4). The ramp bench and the sfdr bench's warm-up and 3/256 runs judge means over
    0.3 ns windows and whole periods, and take 7: two thirds of the CPU; on the steps deck at tt
    its window means moved by at most 0.003 LSB. The sfdr bench's near-Nyquist run keeps 1
    (benches/sfdr.py). fine is False, True (the settling band) or the reason why a deck keeps 1."""
    if fine:
        reason = SETTLING_BAND if fine is True else fine
        return [f"* trtol stays at 1 (XSPICE's cut): {reason}"]
    return ["* trtol 7, the analog default: this bench judges window and period means only",
            "set xtrtol=7"]


def tran_lines(stop_ns, progress, tmax_ps=TMAX_PS):
    """The transient; with progress it pauses every PROGRESS_NS to print the simulated time,
    which a batch run does not print. Each pause clears its stop condition, since a kept one
    stops the run again at the next time step."""
    tran = f"tran 5p {stop_ns:.3f}n 0 {tmax_ps}p"
    if not progress:
        return [tran]
    lines = []
    pause = PROGRESS_NS
    while pause < stop_ns:
        lines += [f"stop when time > {pause}n",
                  tran if pause == PROGRESS_NS else "resume",
                  "let simulated = time[length(time) - 1]",
                  "echo \"simulated $&simulated s\"",
                  "delete all"]
        pause += PROGRESS_NS
    lines.append("resume" if len(lines) else tran)
    return lines


def deck(codes, title, stop_edges_after=LATENCY + 2, waveform="chain.dat", header=None, levels=True,
         monitors=False, fine=False, progress=False, tmax_ps=TMAX_PS, reltol=RELTOL):
    """Deck text; codes[k] is taken at rising edge k. fine (True, or its reason) keeps XSPICE's trtol of 1;
    progress prints the simulated time as the run goes."""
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
        "* defined start for the 30 driver latches (gp low): an operating point can leave a",
        "* cross-coupled pair at mid-rail, and its later fall kicked vcas by 150 mV, which the",
        "* bias took tens of ns to recover",
    ]
    for kind in "lm":
        lines.append(".ic " + " ".join(f"v(xtop.xcore.xsteer.gp{kind}{index})=0" for index in range(1, SEGMENTS + 1)))
    lines += [
        "",
        f"* mixer input estimate, {LOAD_PF} pF cap_cmim on each output",
        f"xcp outp 0 cap_cmim w={side:.2f}u l={side:.2f}u",
        f"xcn outn 0 cap_cmim w={side:.2f}u l={side:.2f}u",
        "",
        ".save v(outp) v(outn) i(vavdd) v(clk)",
    ]
    lines += monitor_saves() if monitors else []
    lines += [
        ".control",
        "set num_threads=1",
    ]
    lines += trtol_lines(fine)
    lines += [
        "* KLU: faster on the whole chain; this deck has no noise analysis",
        "option klu",
        f"* reltol {reltol:g} here (1e-4 for the other benches): {RELTOL_REASON[reltol]}",
        f"option reltol={reltol:g}",
    ]
    lines += tran_lines(stop_ns, progress, tmax_ps)
    lines += [
        "let vout = v(outn) - v(outp)",
    ]
    lines += monitor_measures() if monitors else []
    lines += [
        "let iavdd = -i(vavdd)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {waveform} vout iavdd",
        "echo \"chain_done = 1\"",
        CPU_LINE,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---- tail and cascode monitors ----

def array_nodes(kind, index):
    """Tail, cascode source and cascode device of unit index (LSB) or of segment index's
    first unit (MSB), by their names in the drawn array's netlist (xl1/mid is xl1_mid,
    xl1/xm2 is xl1_xm2: layout/merge_devices.py)."""
    tail = f"xtop.xcore.t{kind}{index}"
    unit = f"xtop.xcore.xarray.xl{index}" if kind == "l" else f"xtop.xcore.xarray.xm{index}_xu1"
    return tail, f"{unit}_mid", f"@n.{unit}_xm2.nsg13_lv_nmos[vdss]"


def monitor_saves():
    names = []
    for kind in "lm":
        for index in range(1, SEGMENTS + 1):
            tail, mid, vdss = array_nodes(kind, index)
            names += [f"v({tail})", f"v({mid})", vdss]
    return [".save " + " ".join(names[k:k + 6]) for k in range(0, len(names), 6)]


def running_min(result, names):
    lines = [f"let {result} = {names[0]}"]
    for name in names[1:]:
        lines.append(f"let {result} = ({result} + {name} - abs({result} - {name})) / 2")
    return lines


def monitor_measures():
    """Lowest tail and lowest cascode margin (tail - mid - vdss) once the clock runs, over
    every LSB unit and every segment, so the segment with the least tail capacitance is in."""
    lines = ["* lowest tail and cascode margin once the clock runs: source and cascode stay saturated"]
    for kind in "lm":
        tails, margins = [], []
        for index in range(1, SEGMENTS + 1):
            tail, mid, vdss = array_nodes(kind, index)
            lines.append(f"let cas{kind}{index} = v({tail}) - v({mid}) - {vdss}")
            lines.append(f"meas tran tail{kind}{index}_min min v({tail}) from={FIRST_RISE_NS}n")
            lines.append(f"meas tran cas{kind}{index}_min min cas{kind}{index} from={FIRST_RISE_NS}n")
            tails.append(f"tail{kind}{index}_min")
            margins.append(f"cas{kind}{index}_min")
        lines += running_min(f"tail_{kind}", tails)
        lines += running_min(f"cascode_{kind}", margins)
    lines += running_min("tail_min", ["tail_l", "tail_m"])
    lines += running_min("cascode_min", ["cascode_l", "cascode_m"])
    lines += [
        "let cascode_l_mv = 1000 * cascode_l",
        "let cascode_m_mv = 1000 * cascode_m",
        "let cascode_mv = 1000 * cascode_min",
        "echo \"tail_min_v = $&tail_min\"",
        "echo \"cascode_margin_lsb_mv = $&cascode_l_mv\"",
        "echo \"cascode_margin_msb_mv = $&cascode_m_mv\"",
        "echo \"cascode_margin_mv = $&cascode_mv\"",
    ]
    return lines


def step_codes():
    return [code for code in STEP_CODES for _ in range(STEP_HOLD)]


def ramp_codes():
    # four warm-up cycles at zero, then every code once
    return [0] * 4 + list(range(256))


def write_committed():
    root = os.path.dirname(os.path.abspath(__file__))
    note = "* Written by benches/chain.py; edit that file and run it again, not this deck"
    for name, codes in (("steps", step_codes()), ("ramp", ramp_codes())):
        banner = f"* {'=' * 78}\n* {name}.sp: whole converter on a code sequence at 1 GS/s\n* {'=' * 78}"
        text = deck(codes, f"{name}: whole converter on a code sequence at 1 GS/s\n{banner}\n{note}",
                    waveform=f"{name}.dat", monitors=name == "steps", fine=name == "steps",
                    tmax_ps=TMAX_PS if name == "steps" else RAMP_TMAX_PS)
        with open(os.path.join(root, f"{name}.sp"), "w") as handle:
            handle.write(text)


if __name__ == "__main__":
    write_committed()
    sys.exit(0)
