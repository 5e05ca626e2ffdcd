import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("stability_bench", ROOT / "benches" / "stability.py")
stability = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stability)

# Two fingers a side, as an extraction may leave them, an autozero switch with a terminal on inn
# and a wire capacitance on inn
NETLIST = """
.subckt amplifier colsig colref out vcm az azb gain gainb vbp vbpc vdda vss
X1 mirror inn tail tail sg13_hv_pmos w=30u l=1u
X2 stage1 inp tail tail sg13_hv_pmos w=30u l=1u
X3 mirror inn tail tail sg13_hv_pmos w=30u l=1u
X4 stage1 inp
+ tail tail sg13_hv_pmos w=30u l=1u
X5 inn az out vss sg13_hv_nmos w=6u l=0.45u
C1 inn vss 1.5f
.ends
"""


def instances(text):
    return {line.split()[0]: line.split() for line in text.split("\n") if line.startswith("x")}


def test_the_input_gates_on_inn_move_to_otainn():
    text, fingers = stability.open_loop(NETLIST)
    assert fingers == 2
    lines = instances(text)
    assert lines["x1"][2] == "otainn" and lines["x3"][2] == "otainn"
    assert lines["x2"][2] == "inp" and lines["x4"][2] == "inp"
    assert lines["x5"][1:4] == ["inn", "az", "out"]
    assert "c1 inn vss 1.5f" in text
    assert text.split("\n")[0].split()[-3:] == ["otainn", "inn", "inp"]
    assert text.split("\n")[0].split()[1] == "amplifier_open"


def test_a_netlist_without_the_amplifier_fails():
    with pytest.raises(stability.BenchError):
        stability.open_loop(NETLIST.replace("amplifier", "other"))


def test_an_unmatched_pair_fails():
    with pytest.raises(stability.BenchError):
        stability.open_loop(NETLIST.replace("X2 stage1 inp", "X2 stage1 vss"))


def test_no_input_gate_fails():
    with pytest.raises(stability.BenchError):
        stability.open_loop(NETLIST.replace(" inn tail", " vss tail").replace(" inp", " vss").replace("+ tail", "+ tail"))


def test_an_amplifier_without_ends_fails():
    with pytest.raises(stability.BenchError):
        stability.open_loop(NETLIST.replace(".ends", ""))
