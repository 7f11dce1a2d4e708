"""The switch_core benches run on stand-ins of known resistance instead of the core."""

import re
import shutil
import subprocess

import pytest

from conftest import ROOT

BENCHES = ROOT / "benches" / "switch_core"
NGSPICE = shutil.which("ngspice") or "ngspice"


def stand_in(ron):
    """Ideal switches with the given on-resistances, each closed by the input that turns its device on."""
    return f"""
.subckt switch_core p_on n_on lo_off set clr lin lout tx vbat vss m1_gate zero_b done window_b
s1 vbat lin p_on vss m1sw
s2 lin vss n_on vss m2sw
s3 lout vss vbat lo_off m3sw
s4 lout tx vbat clr m4sw
s5 tx vss vbat lo_off m5sw
s6 lin vss done vss m6sw
rm1g m1_gate vss 1meg
.model m1sw sw vt=1.8 vh=0.1 ron={ron[0]} roff=1e9
.model m2sw sw vt=1.8 vh=0.1 ron={ron[1]} roff=1e9
.model m3sw sw vt=1.8 vh=0.1 ron={ron[2]} roff=1e9
.model m4sw sw vt=1.8 vh=0.1 ron={ron[3]} roff=1e9
.model m5sw sw vt=1.8 vh=0.1 ron={ron[4]} roff=1e9
.model m6sw sw vt=1.8 vh=0.1 ron={ron[5]} roff=1e9
.ends
"""


def run_deck(tmp_path, deck, cells, vbat=3.6):
    title, _, rest = (BENCHES / deck).read_text().partition("\n")
    path = tmp_path / deck
    path.write_text(f"{title}\n.param vbat={vbat}\n{cells}\n{rest}")
    result = subprocess.run([NGSPICE, "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = ([-+\d.eE]+)\s*$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("ron", [(2.0, 3.0, 2.5, 3.2, 10.0, 150.0), (3.4, 1.5, 2.5, 2.0, 18.0, 190.0)])
def test_on_resistance_of_each_switch_and_the_largest(tmp_path, ron):
    figures = run_deck(tmp_path, "ron.sp", stand_in(ron))
    for n, value in enumerate(ron, 1):
        assert figures[f"ron_m{n}_ohm"] == pytest.approx(value, rel=0.01)
    assert figures["ron_max_ohm"] == pytest.approx(max(ron[:4]), rel=0.01)
    # M1 to M4 carry about 15 mA, M5 about 5 mA and M6 about 1 mA, into their own terminals
    for n in range(1, 5):
        assert 12.0 < figures[f"i_m{n}_ma"] < 18.0
    assert 4.0 < figures["i_m5_ma"] < 5.5
    assert 0.8 < figures["i_m6_ma"] < 1.2


def test_without_the_core_no_figure(tmp_path):
    assert "ron_max_ohm" not in run_deck(tmp_path, "ron.sp", "")


def test_idle_current_from_the_battery(tmp_path):
    cells = """
.subckt switch_core p_on n_on lo_off set clr lin lout tx vbat vss m1_gate zero_b done window_b
rleak vbat vss 7.2g
rlout lout vss 1
rm1g m1_gate vss 1meg
.ends
"""
    figures = run_deck(tmp_path, "idle.sp", cells)
    # 3.6 V over 7.2 Gohm, flowing out of the battery, and none in from clr
    assert figures["ibat_na"] == pytest.approx(0.5, rel=0.01)


def test_idle_without_the_core_no_figure(tmp_path):
    assert "ibat_na" not in run_deck(tmp_path, "idle.sp", "")
