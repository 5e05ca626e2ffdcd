import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import draws  # noqa: E402

SHIFTERS = """\
     1 : ductreadout zero-light offset
   901 : n.xdut.xchannel.xcore.x0.nsg13_hv_nmos 0 xdut.sel_high4 xdut.xchannel.xcore.f 0 xdut.xchannel.xcore.x0:psp w=    1.002e-06
   l=    4.507e-07     delvto=    8.302e-03     factuo=    9.951e-01
   899 : .model xdut.xchannel.xcore.x0:psp psp103va type=+1 delvto=0.0
  1367 : c.xdut.xchannel.xcore.x19.c1 xdut.xchannel.xcore.x19.1 vdda cmim_core l=    3.6e+01     w=    3.6e+01     scale=    1.000199e+00
  2167 : c.xdut.xchannel.xcore.cw0 colref colsig 1.63781e-14
   950 : n.xdut.xshift_rst0.x0.nsg13_hv_nmos 0 a b 0 xdut.xshift_rst0.x0:psp w=    1.5e-06     delvto=    1.0e-03
"""

SOURCES = """\
   901 : n.xdut.xcore.x0.nsg13_hv_nmos 0 sel_high4 xdut.xcore.f 0 xdut.xcore.x0:psp w=    1.002e-06     l=    4.507e-07
   delvto=    8.302e-03     factuo=    9.951e-01
  1367 : c.xdut.xcore.x19.c1 xdut.xcore.x19.1 vdda cmim_core l=    3.6e+01     w=    3.6e+01     scale=    1.000199e+00
  2167 : c.xdut.xcore.cw0 colref colsig 1.63781e-14
"""


def test_the_same_draws_match_whatever_the_wrapping_and_the_names_of_the_nets():
    shifters = draws.devices(SHIFTERS, "xdut.xchannel.")
    sources = draws.devices(SOURCES, "xdut.")
    assert sorted(shifters) == ["c.xcore.cw0", "c.xcore.x19.c1", "n.xcore.x0.nsg13_hv_nmos"]
    assert shifters["n.xcore.x0.nsg13_hv_nmos"]["delvto"] == "8.302e-03"
    assert draws.compare(shifters, sources) == ([], [])
    assert draws.drawn(shifters) == 2


def test_another_draw_and_a_missing_device_are_found_in_either_order():
    shifters = draws.devices(SHIFTERS, "xdut.xchannel.")
    moved = draws.devices(SOURCES.replace("8.302e-03", "8.303e-03").replace("  2167 : c.xdut.xcore.cw0 colref colsig 1.63781e-14\n", ""), "xdut.")
    assert draws.compare(shifters, moved) == (["c.xcore.cw0"], ["n.xcore.x0.nsg13_hv_nmos"])
    assert draws.compare(moved, shifters) == (["c.xcore.cw0"], ["n.xcore.x0.nsg13_hv_nmos"])


def test_a_card_without_a_value_fails():
    with pytest.raises(draws.BenchError):
        draws.devices("  2167 : c.xdut.xcore.cw0\n", "xdut.")


def test_the_listing_replaces_the_one_control_block(tmp_path, monkeypatch):
    monkeypatch.setattr(draws.model, "deck", lambda template, cells, header: "title\nr1 a 0 1k\n.control\ntran 1n 2n\n.endc\n.end\n")
    text = draws.listing_deck("offset.sp", tmp_path / "cells", tmp_path / "header", "sources_listing.txt")
    assert ".control\nlisting e > sources_listing.txt\nop\n.endc" in text and "tran" not in text
    monkeypatch.setattr(draws.model, "deck", lambda template, cells, header: "title\nr1 a 0 1k\n.end\n")
    with pytest.raises(draws.BenchError):
        draws.listing_deck("offset.sp", tmp_path / "cells", tmp_path / "header", "sources_listing.txt")
