import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import pocket_bulks  # noqa: E402

GOOD = """* pair, extracted by Magic
.subckt pair pda0 pdb0 txa0 txb0 rst0 sel0 col vrst vpw
+ vss
X0 pdb0 txb0 xpix0_sn vpw sg13_hv_nmos ad=0.1004p pd=1.23u as=0.102p ps=1.28u w=0.3u l=0.45u
X1 vrst rst0 xpix0_sn vpw sg13_hv_nmos ad=0.1004p pd=1.23u as=0.102p ps=1.28u w=0.3u l=0.45u
X2 xpix0_sn txa0 pda0 vpw sg13_hv_nmos ad=0.102p pd=1.28u as=0.1004p ps=1.23u w=0.3u l=0.45u
X3 xpix0_follow xpix0_sn col col sg13_hv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.4u
X4 vss sel0 xpix0_follow vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u
Cw0 col xpix0_sn 7.7693e-16
.ends pair
"""


def write(folder, text):
    path = folder / "pair.spice"
    path.write_text(text)
    return path


def test_known_good_netlist_passes(tmp_path, capsys):
    assert pocket_bulks.main([str(write(tmp_path, GOOD))]) == 0
    printed = capsys.readouterr().out
    assert "switches checked = 4" in printed and "switch faults = 0" in printed


def test_wrong_bulks_fail(tmp_path, capsys):
    transfer_on_vss = GOOD.replace("txa0 pda0 vpw", "txa0 pda0 vss")
    select_on_vpw = GOOD.replace("sel0 xpix0_follow vss", "sel0 xpix0_follow vpw")
    for text in (transfer_on_vss, select_on_vpw):
        assert pocket_bulks.main([str(write(tmp_path, text))]) == 1
        assert "switch faults = 1" in capsys.readouterr().out


def test_missing_switch_fails(tmp_path, capsys):
    without_reset = "\n".join(line for line in GOOD.splitlines() if not line.startswith("X1 "))
    assert pocket_bulks.main([str(write(tmp_path, without_reset))]) == 1
    assert "port rst0 drives 0 NMOS" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    assert pocket_bulks.main([str(tmp_path / "absent.spice")]) == 1
    assert "is missing" in capsys.readouterr().err
