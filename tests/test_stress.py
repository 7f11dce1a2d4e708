import shutil

import numpy as np
import pytest

from conftest import CASES, STROBES_NS, assert_failed, figures_of, fire_columns, run_post, write_wrdata
from jesper import MeasurementError, stress
from jesper.netlist import flatten
from jesper.waves import time_and_charge_below

STRESS_CASE = CASES / "stress"
COLUMNS = ("time", "tx", "lout", "lin", "fire", "vdd_pin", "vbat_pin", "m1_gate", "g2", "g3")


def stress_columns():
    """Five pulses as in the fire tests. After the fifth strobe tx is below -0.3 V for 50 ns carrying
    2 mA out, and lout for 20 ns carrying 1 mA in."""
    columns = fire_columns(excursions=[("tx", 100, 49, -0.6), ("lout", 400, 19, -0.6)])
    columns = {name: columns[name] for name in COLUMNS}
    t = columns["time"] * 1e9 - STROBES_NS[-1]
    columns["itx"] = np.where((t > 99) & (t < 152), 2e-3, 5e-3)
    columns["ilout"] = np.where((t > 399) & (t < 422), -1e-3, 0.0)
    return columns


@pytest.fixture
def run_dir(tmp_path, raw_cases):
    shutil.copy(raw_cases / "stress" / "stress.raw", tmp_path)
    write_wrdata(tmp_path / "stress.txt", stress_columns())
    return tmp_path


def test_ngspice_case(run_dir):
    result = run_post("stress", "--dir", str(run_dir), "--netlist", str(STRESS_CASE / "bench.spice"))
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["vds_max_v"] == pytest.approx(9.0, abs=1e-6)
    assert figures["vgs_max_v"] == pytest.approx(6.0, abs=1e-6)
    # xm9 (1.8 V device at 4.5 V), xd1 (05v5 diode at 9 V), xm4 and xm3 (6 V gate to source)
    assert figures["over_rating"] == 4
    worst = [line.split()[1:4] for line in result.stdout.splitlines() if line.startswith("# ")]
    assert worst == [["xdut.xsw.xm9", "nfet_01v8", "d-s"], ["xdut.xsw.xd1", "diode_pw2nd_05v5", "c-a"],
                     ["xdut.xm3", "nfet_g5v0d10v5", "g-s"], ["xdut.xsw.xm4", "nfet_g5v0d10v5", "g-s"],
                     ["xdut.xsw.xd2", "diode_pd2nw_11v0", "c-a"]]
    assert figures["tx_below_ns"] == pytest.approx(50.0, abs=1e-6)
    assert figures["tx_below_pc"] == pytest.approx(100.0, abs=1e-6)
    assert figures["lout_below_ns"] == pytest.approx(20.0, abs=1e-6)
    assert figures["lout_below_pc"] == pytest.approx(-20.0, abs=1e-6)
    # cs1 (2.7 V) sits 1.26 V above the deep n-well at boot (1.44 V), and the dips of tx and lout
    # are left to below_ns
    assert figures["well_forward_v"] == pytest.approx(1.26, abs=1e-3)
    assert figures["below_ns"] == pytest.approx(70.0, abs=1e-6)
    assert figures["lin_beyond_ns"] == 0
    assert figures["tx_rest_v"] == 0


def test_cells_from_run_folder(run_dir):
    for name in ("cells.spice", "standin.spice"):
        shutil.copy(STRESS_CASE / name, run_dir)
    (run_dir / "deck.spice").write_text("deck without its cells\nxdut tx lout vbat gate 0 case_core\n.end\n")
    result = run_post("stress", "--dir", str(run_dir), "--netlist", str(run_dir / "deck.spice"))
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["over_rating"] == 4


def _devices(tmp_path, lines):
    (tmp_path / "deck.spice").write_text("title\n" + "\n".join(lines) + "\n")
    return flatten([tmp_path / "deck.spice"])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(tmp_path, order):
    lines = ["xm1 a g1 0 0 sky130_fd_pr__nfet_g5v0d10v5", "xm2 b g2 0 0 sky130_fd_pr__nfet_g5v0d10v5"]
    devices = _devices(tmp_path, lines[::order])
    waves = {"0": np.zeros(3), "a": np.array([0.0, 11.5, 1.0]), "b": np.array([0.0, 3.0, 7.0]),
             "g1": np.array([0.0, 2.0, -5.0]), "g2": np.array([0.0, 5.2, 3.0])}
    figures, ranked = stress.summarise(devices, waves.__getitem__)
    assert figures["vds_max_v"] == pytest.approx(11.5)
    assert figures["vgs_max_v"] == pytest.approx(5.2)
    assert figures["over_rating"] == 1
    assert [(item.device, item.pair, item.value_v) for item in ranked] == [("xm1", "d-s", 11.5), ("xm2", "g-s", 5.2)]


@pytest.mark.parametrize("kind, drain, gate, over", [
    ("nfet_g5v0d10v5", 8.0, 1.0, False),
    ("nfet_g5v0d10v5", 10.0, -1.5, True),
    ("nfet_01v8", 1.9, -0.5, True),
])
def test_gate_to_drain(tmp_path, kind, drain, gate, over):
    # a drain-extended device takes its drain voltage across the drift region, a thin one does not
    devices = _devices(tmp_path, [f"xm1 d g 0 0 sky130_fd_pr__{kind}"])
    waves = {"0": np.zeros(2), "d": np.array([0.0, drain]), "g": np.array([0.0, gate])}
    figures = stress.summarise(devices, waves.__getitem__)[0]
    assert figures["over_rating"] == int(over)


@pytest.mark.parametrize("kind, body, diffusion, over", [
    ("nfet_g5v0d10v5", -6.0, 0.0, True),
    ("nfet_g5v0d10v5", 0.0, -0.8, False),
    ("pfet_g5v0d10v5", 6.0, 0.0, True),
    ("pfet_g5v0d10v5", -0.8, 0.0, False),
    ("nfet_01v8", -2.0, 0.0, True),
])
def test_body_junction_polarity(tmp_path, kind, body, diffusion, over):
    devices = _devices(tmp_path, [f"xm1 s g s b sky130_fd_pr__{kind}"])
    # the gate sits halfway, so only the body junction can be over
    waves = {"s": np.array([0.0, diffusion]), "g": np.array([0.0, (body + diffusion) / 2]), "b": np.array([0.0, body])}
    assert stress.summarise(devices, waves.__getitem__)[0]["over_rating"] == int(over)


@pytest.mark.parametrize("cathode, over", [(5.5, True), (-5.5, False)])
def test_diode_reverse_only(tmp_path, cathode, over):
    devices = _devices(tmp_path, ["xm1 a a a a sky130_fd_pr__nfet_01v8", "xd1 a c sky130_fd_pr__diode_pw2nd_05v5"])
    waves = {"a": np.zeros(2), "c": np.array([0.0, cathode])}
    figures, ranked = stress.summarise(devices, waves.__getitem__)
    assert figures["over_rating"] == int(over)
    assert ranked[0].value_v == pytest.approx(cathode if over else 0.0)


def test_below_ground_window():
    columns = stress_columns()
    seconds, charge = time_and_charge_below(columns["time"], columns["tx"], columns["itx"], -0.3)
    assert seconds == pytest.approx(50e-9, rel=1e-9)
    assert charge == pytest.approx(100e-12, rel=1e-9)


@pytest.mark.parametrize("damage", ["no_txt", "no_raw", "missing_column", "truncated_raw", "missing_node",
                                    "no_g2", "no_strobes"])
def test_bad_input_fails(run_dir, damage):
    netlist = STRESS_CASE / "bench.spice"
    if damage == "no_txt":
        (run_dir / "stress.txt").unlink()
    elif damage == "no_raw":
        (run_dir / "stress.raw").unlink()
    elif damage in ("missing_column", "no_g2", "no_strobes"):
        columns = stress_columns()
        if damage == "missing_column":
            del columns["ilout"]
        elif damage == "no_g2":
            del columns["g2"]
        else:
            columns["fire"] = columns["fire"] * 0
        write_wrdata(run_dir / "stress.txt", columns)
    elif damage == "truncated_raw":
        blob = (run_dir / "stress.raw").read_bytes()
        (run_dir / "stress.raw").write_bytes(blob[:-16])
    elif damage == "missing_node":
        netlist = run_dir / "deck.spice"
        netlist.write_text("title\nxm1 tx nowhere 0 0 sky130_fd_pr__nfet_g5v0d10v5\n")
    assert_failed(run_post("stress", "--dir", str(run_dir), "--netlist", str(netlist)))
    with pytest.raises(MeasurementError):
        stress.measure(run_dir, [netlist])


CORE = [".subckt switch_core lout tx vbat vss",
        "xm4 tx g4 lout lout sky130_fd_pr__nfet_g5v0d10v5",
        "xc1 boot lout sky130_fd_pr__cap_mim_m3_1",
        "xd1 vbat boot sky130_fd_pr__diode_pd2nw_11v0",
        "xm64 fa vbat cs1 cs1 sky130_fd_pr__nfet_g5v0d10v5",
        "xm66 fb vbat cs2 cs2 sky130_fd_pr__nfet_g5v0d10v5",
        ".ends",
        "xdut lout_pin tx_pin bat 0 switch_core"]


@pytest.mark.parametrize("net, volts, over", [
    ("boot", 12.5, False),
    ("boot", 16.5, True),
    ("boot", -16.5, False),
    ("lout_pin", 16.5, True),
    ("lout_pin", 9.5, False),
    ("tx_pin", 16.5, True),
    ("bat", 16.5, True),
    ("xdut.cs1", -11.5, True),
    ("xdut.cs2", -10.5, False),
])
def test_well_junctions(tmp_path, net, volts, over):
    devices = _devices(tmp_path, CORE)
    wells = {device.path: device for device in devices if ":" in device.path}
    assert {path: (device.kind, device.nodes["c"], device.nodes["a"]) for path, device in wells.items()} == {
        "xdut:vbat": ("nwell_substrate", "bat", "0"),
        "xdut:boot": ("nwell_substrate", "xdut.boot", "0"),
        "xdut:lout": ("deep_nwell_substrate", "lout_pin", "0"),
        "xdut:tx": ("deep_nwell_substrate", "tx_pin", "0"),
        "xdut:cs1": ("pwell_deep_nwell", "xdut.boot", "xdut.cs1"),
        "xdut:cs2": ("pwell_deep_nwell", "xdut.boot", "xdut.cs2"),
    }
    node = "xdut.boot" if net == "boot" else net
    waves = {"0": np.zeros(2), node: np.array([0.0, volts])}
    if net == "boot":
        # the cascode sources follow boot 3 V down, as they do while lout is up
        waves["xdut.cs1"] = waves["xdut.cs2"] = np.array([0.0, volts - 3.0 if volts > 0 else 0.0])
    stresses = stress.pair_stresses(wells.values(), lambda name: waves.get(name, np.zeros(2)))
    assert sum(item.over for item in stresses) == int(over)
    worst = max(stresses, key=lambda item: item.usage)
    assert worst.value_v == pytest.approx(abs(volts) if volts < 0 and "cs" in net else max(volts, 0.0))


@pytest.mark.parametrize("order", [1, -1])
def test_well_forward(tmp_path, order):
    devices = _devices(tmp_path, CORE)[::order]
    waves = {"0": np.zeros(3), "xdut.boot": np.array([3.0, 3.0, 12.0]), "xdut.cs1": np.array([2.5, 3.4, 3.0]),
             "xdut.cs2": np.array([0.0, 3.25, 3.0]), "lout_pin": np.array([0.0, -0.7, 9.0]),
             "tx_pin": np.array([0.0, -0.8, 9.0]), "bat": np.full(3, 3.6)}
    # cs1 0.4 V forward, cs2 0.25 V; the dips of lout and tx are not forward bias of a held well
    assert stress.well_forward(devices, waves.__getitem__) == pytest.approx(0.4)


def test_well_forward_needs_wells(tmp_path):
    devices = _devices(tmp_path, ["xm1 a g 0 0 sky130_fd_pr__nfet_g5v0d10v5"])
    with pytest.raises(MeasurementError, match="no well junction"):
        stress.well_forward(devices, lambda name: np.zeros(2))


def test_well_net_missing_fails(tmp_path):
    lines = [line.replace("boot", "top_plate") for line in CORE]
    with pytest.raises(MeasurementError, match="no net boot"):
        _devices(tmp_path, lines)


@pytest.mark.parametrize("kind", ["res_high_po", "res_high_po_0p69", "res_xhigh_po"])
@pytest.mark.parametrize("across, over", [(4.8, False), (5.3, True), (-5.3, True)])
def test_poly_resistor_across(tmp_path, kind, across, over):
    devices = _devices(tmp_path, ["xm1 a a a a sky130_fd_pr__nfet_g5v0d10v5", f"xr1 a b 0 sky130_fd_pr__{kind}"])
    waves = {"a": np.array([0.0, across]), "b": np.zeros(2), "0": np.zeros(2)}
    figures = stress.summarise(devices, lambda name: waves.get(name, np.zeros(2)))[0]
    # r0 at the voltage against both r1 and the substrate, so one device either way
    assert figures["over_rating"] == int(over)
