import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import dark  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "dark_netlist"


def schematic():
    return "\n".join((ROOT / "spice" / f"{block}.sp").read_text() for block in ("pixel", "column_bias", "core"))


# DEVICE SEARCH

def test_schematic_names_follow_the_hierarchy():
    assert dark.pixel_devices(schematic()) == ("xcore.xpix3.xreset", ["xcore.xpix3.xfollower"], False)


def test_other_pixel_of_the_schematic():
    assert dark.pixel_devices(schematic(), pixel="7") == ("xcore.xpix7.xreset", ["xcore.xpix7.xfollower"], False)


def test_extracted_reset_is_found_by_its_nets_not_its_place():
    # X3 has the gate rst3 but not the node, X2 has the node's neighbour; X4 is the reset, with pd3 on its drain
    assert dark.pixel_devices((CASES / "extracted.spice").read_text()) == ("xcore.x4", ["xcore.x0", "xcore.x6"], True)


def test_reset_with_the_node_on_either_terminal():
    text = (CASES / "extracted.spice").read_text()
    swapped = text.replace("X4 pd3 rst3 vrst vpw", "X4 vrst rst3 pd3 vpw")
    assert dark.pixel_devices(swapped)[0] == "xcore.x4"
    assert dark.pixel_devices(swapped)[2] is False


def test_a_missing_follower_fails():
    lines = (CASES / "extracted.spice").read_text().split("\n")
    text = "\n".join(line for line in lines if not line.startswith(("X0 ", "X6 ")))
    with pytest.raises(dark.BenchError):
        dark.pixel_devices(text)


def test_a_missing_reset_fails():
    text = (CASES / "extracted.spice").read_text().replace("X4 pd3 rst3", "X4 pd3 rst0")
    with pytest.raises(dark.BenchError):
        dark.pixel_devices(text)


def test_two_resets_on_one_node_fail():
    text = (CASES / "extracted.spice").read_text().replace("X3 vrst rst3 xpix3_other", "X3 vrst rst3 pd3")
    with pytest.raises(dark.BenchError):
        dark.pixel_devices(text)


def test_a_netlist_without_the_core_fails():
    with pytest.raises(dark.BenchError):
        dark.pixel_devices((ROOT / "spice" / "pixel.sp").read_text())


def test_a_garbled_netlist_fails():
    with pytest.raises(dark.BenchError):
        dark.pixel_devices("+ w=1u\n.subckt core pd3 rst3\n.ends\n")
    with pytest.raises(dark.BenchError):
        dark.pixel_devices(".subckt core pd3 rst3\nx1 w=1u\n.ends\n")


# DECK

def test_deck_renames_the_probes_and_drops_the_schematic_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "extracted.spice").read_text())
    text, reset, follower = dark.deck(netlist, tmp_path / "header.spice")
    assert (reset, follower) == ("xcore.x4", ["xcore.x0", "xcore.x6"])
    assert "@n.xcore.x4.nsg13_hv_nmos[ijs]" in text
    assert "set orientation = -1" in text
    gate = next(line for line in text.split("\n") if line.strip().startswith("let gate"))
    assert "xcore.x0.nsg13_hv_pmos[ige]" in gate and "xcore.x6.nsg13_hv_pmos[ige]" in gate and " + " in gate
    assert "xcore.xpix3" not in text
    assert "spice/core.sp" not in text
    assert text.split("\n")[1] == f".include {tmp_path / 'header.spice'}"


def test_deck_with_vpw_open_has_no_well_source(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "extracted.spice").read_text())
    closed, _, _ = dark.deck(netlist, tmp_path / "header.spice")
    opened, _, _ = dark.deck(netlist, tmp_path / "header.spice", vpw_open=True)
    assert any(line.startswith("rvpw ") for line in closed.split("\n"))
    assert not any(line.startswith("rvpw ") for line in opened.split("\n"))


def test_deck_keeps_the_orientation_with_pix_on_the_source(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "extracted.spice").read_text().replace("X4 pd3 rst3 vrst vpw", "X4 vrst rst3 pd3 vpw"))
    text, _, _ = dark.deck(netlist, tmp_path / "header.spice")
    assert "set orientation = 1" in text.split("\n")
    assert "set orientation = -1" not in text


# LEVEL SWEEP

def test_levels_are_read_in_order():
    assert dark.levels("1.20,1.25,1.6") == [1.2, 1.25, 1.6]
    assert dark.levels("1.55,1.22") == [1.55, 1.22]


@pytest.mark.parametrize("text", ["", "1.2,,1.3", "1.2;1.3", "1.2,abc", "1.2,-0.1", "1.2,nan", "0"])
def test_garbled_levels_fail(text):
    with pytest.raises(dark.BenchError):
        dark.levels(text)


def test_deck_takes_the_swept_levels_in_place_of_its_two(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "extracted.spice").read_text())
    plain, _, _ = dark.deck(netlist, tmp_path / "header.spice")
    swept, _, _ = dark.deck(netlist, tmp_path / "header.spice", held=[1.2, 1.25, 1.6])
    loops = [line.strip() for line in swept.split("\n") if line.strip().startswith("foreach level")]
    assert loops == ["foreach level 1.2 1.25 1.6"]
    assert "foreach level 1.22 1.56" in plain
    assert "foreach well 1.18 1.22" in swept
    assert swept.replace("foreach level 1.2 1.25 1.6", "foreach level 1.22 1.56") == plain


def test_deck_without_a_level_loop_refuses_a_sweep(tmp_path, monkeypatch):
    template = tmp_path / "dark.sp"
    template.write_text(dark.DECK.read_text().replace("foreach level 1.22 1.56", "foreach level_list 1.22 1.56"))
    monkeypatch.setattr(dark, "DECK", template)
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "extracted.spice").read_text())
    with pytest.raises(dark.BenchError):
        dark.deck(netlist, tmp_path / "header.spice", held=[1.2, 1.3])
