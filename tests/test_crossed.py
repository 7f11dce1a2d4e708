import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("crossed", ROOT / "benches" / "crossed" / "run.py")
crossed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossed)

BENCH = """bench title
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/level_up.spice
.param vdd=1.8 vbat=3.6
.temp 27
.end
"""


def test_deck_takes_the_corner():
    text = crossed.deck(BENCH, "ff_hot_low")
    assert ".lib " not in text
    assert "parameters_fet_ff.spice" in text and "parameters_res_low.spice" in text
    assert "rescap/res_low__cap_low.spice" in text
    assert ".param vdd=1.62 vbat=3.24" in text and ".temp 70" in text
    assert "../../build/" not in text


def test_crossed_passives_differ_from_the_fets():
    text = crossed.deck(BENCH, "ss_rc_low")
    assert "parameters_fet_ss.spice" in text and "parameters_cap_low.spice" in text
    assert "parameters_fet_ff.spice" not in text


def test_nominal_passives_use_the_typical_rescap_file():
    text = crossed.deck(BENCH, "sf_cold_low")
    assert "rescap/res_typical__cap_typical.spice" in text


@pytest.mark.parametrize("missing", [".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n",
                                     ".param vdd=1.8 vbat=3.6\n", ".temp 27\n"])
def test_a_bench_without_its_corner_lines_fails(missing):
    with pytest.raises(SystemExit):
        crossed.deck(BENCH.replace(missing, ""), "ss_cold_high")


def test_figures_are_name_equals_number():
    assert crossed.FIGURE.match("delay_1_rise_ns     =  1.2e-08").groups() == ("delay_1_rise_ns", "1.2e-08")
    assert crossed.FIGURE.match("Circuit: delay = fast") is None
