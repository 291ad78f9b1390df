# ==============================================================================
# test_row_wiring.py: wiring budgets read from the row's netlist
# ==============================================================================
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from analysis import row_wiring  # noqa: E402

SCRIPT = os.path.join(ROOT, "analysis", "row_wiring.py")
NODES = row_wiring.NODES


def netlist(lsb_wire_ff=1.0, msb_wire_ff=4.0, outp_gate_ff=0.5, outn_gate_ff=0.2):
    """A row whose every driver node holds one nmos gate of 1 x 0.1 um (1 fF + 0.6 fF of
    overlap in the estimate) and the given wiring to ground."""
    lines = [".subckt dac_steer t1 clk outp outn avdd vss"]
    k = 0
    for kind, wire in (("l", lsb_wire_ff), ("m", msb_wire_ff)):
        for index in range(1, 16):
            for node in NODES:
                net = f"xd{kind}{index}_{node}"
                lines.append(f"X{k} vss {net} vss vss sg13_lv_nmos w=1u l=0.1u ad=0 as=0 pd=0 ps=0")
                lines.append(f"C{k} {net} vss {wire}f")
                k += 1
            for net in (f"gp{kind}{index}", f"gn{kind}{index}"):
                lines.append(f"X{k} vss {net} vss vss sg13_lv_nmos w=1u l=0.1u ad=0 as=0 pd=0 ps=0")
                lines.append(f"C{k} {net} vss {wire}f")
                k += 1
    lines += [
        "X900 vss ck vss vss sg13_lv_nmos w=2u l=0.1u ad=0 as=0 pd=0 ps=0",
        "X901 ck vss vss vss sg13_lv_nmos w=2u l=0.1u ad=1p as=0 pd=2u ps=0",
        "X902 vss ckb vss vss sg13_lv_nmos w=1u l=0.1u ad=0 as=0 pd=0 ps=0",
        "C900 ck vss 30f",
        "C901 ck ckb 5f",
        "C902 outp vss 10f",
        "C903 outn vss 12f",
        "C904 outp outn 3f",
        f"C905 outp gpl1 {outp_gate_ff}f",
        f"C906 outn gnm2 {outn_gate_ff}f",
        "C907 outp tm3 0.7f",
        "X903 outn gpm1 cap_cmim w=1.65u l=1.65u",
        ".ends dac_steer",
    ]
    return "\n".join(lines) + "\n"


def test_known_row():
    result = row_wiring.figures(netlist())
    # ck: 30 + 5 fF of wiring; gate 2 x 0.1 um2 x 10 fF + 2 x 2 um x 0.3 fF, junction 1 um2 + 2 um
    assert result["ck_wiring_ff"] == pytest.approx(35.0)
    assert result["ck_gates_ff"] == pytest.approx(2.0 + 1.2 + 1.0 + 0.2)
    assert result["ckb_wiring_ff"] == pytest.approx(5.0)
    # outp: 10 + 3 + 0.5 + 0.7 fF, the other output counted twice
    assert result["outp_bus_ff"] == pytest.approx(14.2 + 3.0)
    assert result["outn_bus_ff"] == pytest.approx(15.2 + 3.0)
    assert result["outp_to_gates_ff"] == pytest.approx(0.5)
    assert result["outn_to_gates_ff"] == pytest.approx(0.2)
    assert result["outp_to_tails_ff"] == pytest.approx(0.7)
    assert result["outn_to_tails_ff"] == pytest.approx(0.0)
    # every node: 1.6 fF of devices, 1 fF (LSB) and 4 fF (MSB) of wiring
    assert result["share_sx_l_pct"] == pytest.approx(62.5)
    assert result["share_sx_m_pct"] == pytest.approx(250.0)
    assert result["share_sx_gap_pts"] == pytest.approx(187.5)
    # gnm2 also holds 0.2 fF to outn, gpl1 0.5 fF to outp: one of 15 drivers each
    assert result["share_gn_gap_pts"] == pytest.approx(187.5 + 100 * 0.2 / 1.6 / 15)
    assert result["share_gp_gap_pts"] == pytest.approx(187.5 - 100 * 0.5 / 1.6 / 15)


def test_gap_sign_follows_the_larger_share():
    result = row_wiring.figures(netlist(lsb_wire_ff=4.0, msb_wire_ff=1.0))
    assert result["share_m_gap_pts"] == pytest.approx(-187.5)


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(row_wiring.NetlistError):
        row_wiring.figures(netlist().replace("C900 ck vss 30f", "C900 ck vss thirty"))
    with pytest.raises(row_wiring.NetlistError):
        row_wiring.figures(netlist().replace("X0 vss xdl1_m vss vss sg13_lv_nmos w=1u l=0.1u ad=0 as=0 pd=0 ps=0\n", ""))
    with pytest.raises(row_wiring.NetlistError):
        row_wiring.figures(netlist().replace(".ends dac_steer", ""))
    with pytest.raises(row_wiring.NetlistError):
        row_wiring.figures(netlist().replace("C902 outp vss 10f\n", "R1 outp vss 10\n"))
    missing = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice")], capture_output=True, text=True)
    assert missing.returncode == 1
