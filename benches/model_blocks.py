# ==============================================================================
# model_blocks.py: block run of the model's static parameters
# ==============================================================================
"""Writes the operating-point deck from which the model takes its static parameters.

The sfdr command bench writes it at its own corner, on $SIGNOFF_HEADER and $SIGNOFF_NETLIST
(the extracted dac_array), and analysis/model_fit.py reads what it prints:

- the current of each LSB unit and each segment, switched on, with outp held at avdd, and
  its output conductance g = dI/dV from a second operating point at avdd - OUTPUT_STEP_V;
- the resistance of one dac_load at LOAD_TEST_MA.

The circuit is the linearity bench's (dac_vi, dac_bias, dac_array, 30 dac_switch), with the
two outputs held by sources in place of the loads, and the same path to full scale: all off,
then all on (the bias loop would not start from full scale on some samples).
"""
from benches.linearity_deck import CPU_LINE, SEGMENTS, UNITS, circuit, state_off, switch_current

# outp from avdd down past the lowest output at full scale (ff_hot: 1.08 V - 0.24 V)
OUTPUT_STEP_V = 0.25
LOAD_TEST_MA = 2.0


def outputs():
    return [
        "* outputs held: outp at avdd, then avdd - step; outn at avdd",
        "vop outp 0 {vdd}",
        "von outn 0 {vdd}",
        f"* the outp load alone at {LOAD_TEST_MA} mA: its resistance",
        "xrl rl rn avdd avdd 0 dac_load",
        f"irl rl 0 {LOAD_TEST_MA}m",
    ]


def currents():
    """Each on current at outp = avdd, uA; kept for the conductance."""
    lines = []
    for name, kind in (("i_lsb", "l"), ("i_seg", "m")):
        for k in UNITS:
            lines += [f"let {name}{k} = {switch_current(f'xs{kind}{k}')}", f"echo \"{name}{k} = $&{name}{k}\""]
    return lines


def conductances():
    """Each output conductance, nS: the current's fall over the step, printed as a difference
    so that it keeps its digits (echo gives six)."""
    lines = []
    for name, kind in (("lsb", "l"), ("seg", "m")):
        for k in UNITS:
            lines += [f"let x = ({{$pon}}.i_{name}{k} - {switch_current(f'xs{kind}{k}')})*1e3/{OUTPUT_STEP_V}",
                      f"echo \"g_{name}{k}_ns = $&x\""]
    return lines


def deck(header):
    """Deck text; header lists the files to include (models and cells)."""
    lines = [
        "* model_blocks: static parameters of the model, written by benches/model_blocks.py",
    ]
    lines += [f".include {path}" for path in header]
    lines += circuit(outputs()) + state_off()
    lines += [
        "* load resistance, ohm",
        f"let r = (v(avdd) - v(rl))/{LOAD_TEST_MA}e-3",
        "echo \"r_load_ohm = $&r\"",
        "* all on at outp = avdd",
        "alter vsel dc = 1",
        "op",
        "let v1 = v(outp)",
        "echo \"v_high_v = $&v1\"",
        "let ifs = -i(vop)*1e3",
        "echo \"fs_high_ma = $&ifs\"",
        "set pon = $curplot",
    ]
    lines += currents()
    lines += [
        f"* all on at outp = avdd - {OUTPUT_STEP_V} V",
        f"let v2 = v(avdd) - {OUTPUT_STEP_V}",
        "alter vop dc = $&v2",
        "op",
        "let v2 = v(outp)",
        "echo \"v_low_v = $&v2\"",
        "let ifs = -i(vop)*1e3",
        "echo \"fs_low_ma = $&ifs\"",
    ]
    lines += conductances()
    lines += ["echo \"blocks_done = 1\"", CPU_LINE, ".endc", ".end"]
    return "\n".join(lines) + "\n"


__all__ = ["deck", "OUTPUT_STEP_V", "SEGMENTS"]
