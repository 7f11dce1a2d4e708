import pytest

from conftest import CASES
from jesper import MeasurementError
from jesper.netlist import flatten


def test_two_level_with_xschem_top():
    devices = flatten([CASES / "two_level.spice"])
    found = {device.path: (device.kind, device.nodes) for device in devices}
    assert list(found) == ["xdut.xsw.xm1", "xdut.xsw.d1", "xdut.xsw.xc1", "xdut.xm2", "xr1"]
    assert found["xdut.xsw.xm1"] == ("pfet_g5v0d10v5", {"d": "tx", "g": "xdut.xsw.inner", "s": "lout", "b": "lout"})
    assert found["xdut.xsw.d1"] == ("diode_pd2nw_11v0", {"a": "lout", "c": "vbat"})
    assert found["xdut.xsw.xc1"] == ("cap_mim_m3_1", {"c0": "xdut.xsw.inner", "c1": "0"})
    assert found["xdut.xm2"] == ("nfet_g5v0d10v5", {"d": "tx", "g": "net1", "s": "0", "b": "0"})
    assert found["xr1"] == ("res_xhigh_po_0p35", {"r0": "net1", "r1": "0", "sub": "0"})


def test_include_is_followed(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "cells.spice").write_text(
        ".subckt leaf a b\nxm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    (tmp_path / "deck.spice").write_text("title\n.include 'sub/cells.spice'\nx1 in out leaf\n.end\n")
    devices = flatten([tmp_path / "deck.spice"])
    assert [(device.path, device.nodes["d"], device.nodes["g"]) for device in devices] == [("x1.xm1", "in", "out")]


def test_title_line_is_not_a_device(tmp_path):
    (tmp_path / "deck.spice").write_text("dut stress bench\nxm1 a b 0 0 sky130_fd_pr__nfet_01v8\n")
    assert [device.path for device in flatten([tmp_path / "deck.spice"])] == ["xm1"]


@pytest.mark.parametrize("text", [
    "title\nx1 a b nowhere\n",
    "title\n.subckt leaf a b\nxm1 a b 0 0 sky130_fd_pr__nfet_01v8\n.ends\nx1 a leaf\n",
    "title\nxr1 a b sky130_fd_pr__res_generic_po w=1 l=1\n",
    "title\nxm1 a b 0 sky130_fd_pr__nfet_01v8 w=1\n",
    "title\n.include missing.spice\n",
    "title\n.subckt leaf a b\nxm1 a b 0 0 sky130_fd_pr__nfet_01v8\n",
], ids=["undefined_subckt", "port_count", "unrated_device", "terminal_count", "missing_include", "no_ends"])
def test_bad_netlist_fails(tmp_path, text):
    (tmp_path / "deck.spice").write_text(text)
    with pytest.raises(MeasurementError):
        flatten([tmp_path / "deck.spice"])
