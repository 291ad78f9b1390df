import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "merge_devices.py")

EXTRACTED = """* dac_array, extracted by Magic
.subckt dac_array tl1 tm1 vcas vcs vss
X0 xl1_mid vcas tl1 vss sg13_lv_nmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=0.5u pre_layout=0
X1 tl1 vcas xl1_mid vss sg13_lv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=0.5u pre_layout=0
X2 vss vss vss vss sg13_lv_nmos ad=2.04p pd=12.68u as=0 ps=0 w=6u l=0.5u pre_layout=0
X3 vss vcs xl1_mid vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=3u pre_layout=0
X4 xl1_mid vcs vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=3u pre_layout=0
X5 tm1 vcas xm1_xu2_mid vss sg13_lv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=0.5u pre_layout=0
C0 tl1 tm1 1.5e-16
.ends dac_array
"""


def run(tmp_path, text):
    source = tmp_path / "extracted.spice"
    target = tmp_path / "merged.spice"
    source.write_text(text)
    result = subprocess.run([sys.executable, SCRIPT, str(source), str(target)], capture_output=True, text=True)
    devices = {}
    if result.returncode == 0:
        for line in target.read_text().splitlines():
            if line.startswith("x"):
                fields = line.split()
                params = dict(item.split("=") for item in fields[6:])
                devices[fields[0]] = (fields[1:5], params)
    return result, devices, target


def test_fingers_merge_and_take_schematic_names(tmp_path):
    result, devices, target = run(tmp_path, EXTRACTED)
    assert result.returncode == 0, result.stderr
    assert set(devices) == {"xl1_xm2", "xl1_xm1", "xm1_xu2_xm2"}
    terminals, params = devices["xl1_xm2"]
    assert terminals == ["tl1", "vcas", "xl1_mid", "vss"]
    assert float(params["w"]) == 12e-6 and params["ng"] == "2"
    # drain on tl1: the shared middle strip, 1.14 p a finger; the two outer strips on mid
    assert float(params["ad"]) == 2.28e-12 and float(params["as"]) == 4.08e-12
    terminals, params = devices["xl1_xm1"]
    assert terminals == ["xl1_mid", "vcs", "vss", "vss"]
    assert "C0 tl1 tm1 1.5e-16" in target.read_text()


def test_shorted_dummy_is_dropped_and_counted(tmp_path):
    result, devices, _ = run(tmp_path, EXTRACTED)
    assert "1 shorted dropped" in result.stdout
    assert all(len(set(terminals)) > 1 for terminals, _ in devices.values())


def test_garbled_device_fails(tmp_path):
    result, _, _ = run(tmp_path, EXTRACTED.replace("w=5u l=3u pre_layout=0\nX4", "w=5u l=3u pre_layout\nX4"))
    assert result.returncode == 1 and "unreadable parameter" in result.stderr


def test_missing_subcircuit_fails(tmp_path):
    result, _, _ = run(tmp_path, EXTRACTED.replace(".subckt dac_array", ".subckt other"))
    assert result.returncode == 1 and "no single dac_array" in result.stderr


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"), str(tmp_path / "out")],
                            capture_output=True, text=True)
    assert result.returncode == 1
