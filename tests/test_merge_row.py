# ==============================================================================
# test_merge_row.py: the row's extracted netlist folded into its devices
# ==============================================================================
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "merge_row.py")

EXTRACTED = """* dac_steer, extracted by Magic
.subckt dac_steer t1 clk tm1 outp outn avdd vss
X0 gpm1 sx avdd avdd sg13_lv_pmos ad=0.1p pd=1.4u as=0.2p ps=2u w=0.5u l=0.13u
X1 avdd sx gpm1 avdd sg13_lv_pmos ad=0.2p pd=2u as=0.1p ps=1.4u w=0.5u l=0.13u
X2 gpm1 sx avdd avdd sg13_lv_pmos ad=0.1p pd=1.4u as=0.2p ps=2u w=0.5u l=0.13u
X3 outp gpm1 tm1 vss sg13_lv_nmos ad=0.3p pd=2u as=0.2p ps=1.5u w=0.75u l=0.2u
X4 outn gnm1 tm1 vss sg13_lv_nmos ad=0.3p pd=2u as=0.2p ps=1.5u w=0.75u l=0.2u
X5 outn gpm1 cap_cmim w=1.65u l=1.65u
X6 outp gnl1 outp vss sg13_lv_nmos ad=0.1p pd=1.4u as=2p ps=30u w=0.23u l=0.13u
C0 outp outn 3e-17
C1 outp outn 2e-16
C2 gpm1 vss 1e-15
.ends dac_steer
"""


def run(tmp_path, text):
    source = tmp_path / "extracted.spice"
    target = tmp_path / "merged.spice"
    source.write_text(text)
    result = subprocess.run([sys.executable, SCRIPT, str(source), str(target)], capture_output=True, text=True)
    return result, target


def test_parallel_fingers_become_one_device(tmp_path):
    result, target = run(tmp_path, EXTRACTED)
    assert result.returncode == 0, result.stderr
    lines = target.read_text().splitlines()
    pmos = [line for line in lines if "sg13_lv_pmos" in line]
    assert len(pmos) == 1
    fields = pmos[0].split()
    params = dict(item.split("=") for item in fields[6:])
    assert fields[1:5] == ["gpm1", "sx", "avdd", "avdd"]
    assert float(params["w"]) == pytest.approx(1.5e-6)
    assert params["ng"] == "3"
    # drain areas 0.1 + 0.1 + 0.1 (X1 has its drain on avdd), source 0.2 * 3
    assert float(params["ad"]) == pytest.approx(0.3e-12)
    assert float(params["as"]) == pytest.approx(0.6e-12)
    assert sum("sg13_lv_nmos" in line for line in lines) == 3
    assert sum("cap_cmim" in line for line in lines) == 1


def test_device_on_one_net_counts_its_diffusion_once(tmp_path):
    result, target = run(tmp_path, EXTRACTED)
    assert result.returncode == 0, result.stderr
    line = [line for line in target.read_text().splitlines() if " gnl1 " in line]
    assert len(line) == 1
    params = dict(item.split("=") for item in line[0].split()[6:])
    # 0.1 + 2 um2 and 1.4 + 30 um of the net, half on each end
    assert float(params["ad"]) == pytest.approx(1.05e-12)
    assert float(params["as"]) == pytest.approx(1.05e-12)
    assert float(params["pd"]) == pytest.approx(15.7e-6)
    assert float(params["ps"]) == pytest.approx(15.7e-6)


def test_small_coupling_goes_to_ground_at_both_ends(tmp_path):
    result, target = run(tmp_path, EXTRACTED)
    assert result.returncode == 0, result.stderr
    caps = [line.split() for line in target.read_text().splitlines() if line[:1] in "cC"]
    coupling = [c for c in caps if "vss" not in c[1:3]]
    assert [c[1:3] for c in coupling] == [["outp", "outn"]]
    assert float(coupling[0][3]) == pytest.approx(2e-16)
    grounded = {c[1]: float(c[3]) for c in caps if c[2] == "vss" and c[0].startswith("cg")}
    assert grounded == {"outp": pytest.approx(3e-17), "outn": pytest.approx(3e-17)}


def test_unknown_element_or_garbled_line_fails(tmp_path):
    result, _ = run(tmp_path, EXTRACTED.replace("C2 gpm1 vss 1e-15", "R0 gpm1 vss 10"))
    assert result.returncode == 1
    result, _ = run(tmp_path, EXTRACTED.replace("w=0.5u l=0.13u\nX1", "w=0.5u\nX1"))
    assert result.returncode == 1
    result, _ = run(tmp_path, EXTRACTED.replace("3e-17", "three"))
    assert result.returncode == 1
    result, _ = run(tmp_path, "* empty\n")
    assert result.returncode == 1
