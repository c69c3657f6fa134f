# Finger merge tests

import importlib.util
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "merge_fingers.py"

spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NETLIST = """* cell, extracted by Magic
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=1 ps=4 w=5 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15
X3 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 a vss 1e-15
.ends cell"""


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def test_fingers_fold_with_their_geometry():
    print("test_merge_fingers: two fingers of one width fold, the third stays", flush=True)
    merged = devices(merge_fingers.merge(NETLIST.splitlines()))
    assert sorted(merged) == ["X0", "X2", "X3"]
    fields = dict(f.split("=") for f in merged["X0"].split()[6:])
    assert merged["X0"].split()[1:5] == ["a", "g", "b", "vss"]
    # X1 is turned round, so its drain area 3 joins the source side
    assert float(fields["ad"]) == 1.0 and float(fields["as"]) == 2.5
    assert float(fields["pd"]) == 4.0 and float(fields["ps"]) == 7.0
    assert fields["m"] == "2" and fields["mult"] == "2"
    assert "m=" not in merged["X2"] and merged["X3"].endswith("l=10 w=10")


def test_capacitors_and_order_kept():
    print("test_merge_fingers: capacitors and subcircuit lines pass through", flush=True)
    merged = merge_fingers.merge(NETLIST.splitlines())
    assert merged[0].startswith("* cell") and merged[-1] == ".ends cell"
    assert "C0 a vss 1e-15" in merged


def test_continuation_lines_fail(tmp_path):
    print("test_merge_fingers: a netlist with continuation lines must fail", flush=True)
    source = tmp_path / "cell.spice"
    source.write_text(NETLIST.replace(" w=5 l=0.15\nX1", "\n+ w=5 l=0.15\nX1", 1))
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "continuation" in result.stderr


def test_missing_file_fails(tmp_path):
    print("test_merge_fingers: a missing netlist must fail", flush=True)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
