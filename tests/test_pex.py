import subprocess
import sys

import pytest

from conftest import ROOT
from layout.pex import ExtractionError, convert, schematic_fets, schematic_ports

# the shape of Magic's ext2spice output, with ports out of the schematic's order
MAGIC = """* NGSPICE file created from cell_flat.ext - technology: sky130A

.subckt cell_flat b a vdd gnd
X0 a g1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5 M=250
X1 top b sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X2 top b sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X3 top b sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X4 vdd top sky130_fd_pr__diode_pd2nw_11v0 perim=4e+07 area=1e+14
X5 gnd g2 b gnd sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X6 b g2 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X7 b g2 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
C0 a b 1.5f
C1 top gnd 2p
C2 a gnd 500a
.ends
"""

SCHEMATIC = """** sch_path: cell.sch
**.subckt cell a b vdd
+ gnd
*.ipin a
XM1 a g1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=500 nf=50 mult=5 m=5
**.ends
"""


def lines_of(text, model):
    return [line for line in text.splitlines() if line.startswith("X") and model in line]


def test_known_case():
    text, summary = convert(MAGIC, schematic_ports(SCHEMATIC, "cell"), "cell")
    assert ".subckt cell a b vdd gnd" in text
    assert text.rstrip().endswith(".ends cell")
    # fingers that Magic merged keep their count
    assert lines_of(text, "pfet")[0].endswith(" m=250")
    # three MIM units become one line, the diode is in um with rs_int=0
    (cap,) = lines_of(text, "cap_mim")
    assert cap.endswith("l=30 w=30 m=3")
    (diode,) = lines_of(text, "diode")
    assert "perim=40 area=100 rs_int=0" in diode
    # drain and source swapped is the same device; another length is not
    fets = lines_of(text, "nfet")
    assert len(fets) == 2
    assert sum(line.endswith("m=2") for line in fets) == 1
    assert summary == {"devices_in": 8, "devices": 5, "capacitors": 3, "farads": pytest.approx(2.0015e-12)}


def test_capacitors_are_kept_in_sorted_order():
    text, _ = convert(MAGIC, ["a", "b", "vdd", "gnd"], "cell")
    capacitors = [line for line in text.splitlines() if line.startswith("C")]
    assert capacitors == ["C0 a b 1.5f", "C1 a gnd 500a", "C2 top gnd 2p"]

    # Magic's order from another run gives the same netlist
    shuffled = MAGIC.replace("C0 a b 1.5f\nC1 top gnd 2p\nC2 a gnd 500a", "C0 a gnd 500a\nC1 top gnd 2p\nC2 a b 1.5f")
    assert shuffled != MAGIC
    assert convert(shuffled, ["a", "b", "vdd", "gnd"], "cell")[0] == text


@pytest.mark.parametrize("broken, message", [
    (MAGIC.replace(".subckt cell_flat b a vdd gnd", ".subckt cell_flat b a vdd"), "not the schematic's"),
    (MAGIC.replace(".ends", ""), "no .ends"),
    (MAGIC.replace("sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1", "nfet w=1"), "no kit model"),
    (MAGIC.replace("w=1 l=1", "w=1 l="), "unreadable parameter"),
    (MAGIC.replace("C2 a gnd 500a", "R0 a gnd 5"), "unexpected element"),
    (MAGIC.replace("M=250", "M=2.5"), "m=2.5"),
    ("* nothing here\n", "one .subckt"),
])
def test_garbled_netlists_fail(broken, message):
    with pytest.raises(ExtractionError, match=message):
        convert(broken, ["a", "b", "vdd", "gnd"], "cell")


def test_missing_files_fail(tmp_path):
    magic = tmp_path / "magic.spice"
    magic.write_text(MAGIC)
    result = subprocess.run([sys.executable, "-m", "layout.pex", str(magic), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "no file" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_netlist(tmp_path):
    (tmp_path / "magic.spice").write_text(GROUPED_MAGIC)
    (tmp_path / "cell.spice").write_text(GROUPED_SCHEMATIC)
    result = subprocess.run([sys.executable, "-m", "layout.pex", str(tmp_path / "magic.spice"), str(tmp_path / "cell.spice"),
                             str(tmp_path / "out.spice"), "--cell", "cell"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "2 devices from Magic's 2" in result.stdout
    text = (tmp_path / "out.spice").read_text()
    assert text.count("\nX") == 2 and "nf=50" in text


# a pfet drawn as 250 fingers, as Magic merges it, and its schematic instance of 5 x 50 fingers
GROUPED_MAGIC = """.subckt cell_flat a g vdd b
X0 a g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5 M=250
X1 vdd g b vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
.ends
"""
GROUPED_SCHEMATIC = """**.subckt cell a g vdd b
XM1 a g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=500 nf=50 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ mult=5 m=5
XM2 b g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=1 nf=1 m=1
**.ends
"""


def grouped(magic=GROUPED_MAGIC, schematic=GROUPED_SCHEMATIC):
    return convert(magic, ["a", "g", "vdd", "b"], "cell", schematic_fets(schematic))[0]


def test_fingers_grouped_as_in_the_schematic():
    big, small = lines_of(grouped(), "pfet")
    # 250 fingers of 10 um as 5 instances of 50, areas for one instance, 0.29 um stripes
    assert big.endswith("w=500 l=0.5 nf=50 ad=72.5 pd=514.5 as=72.5 ps=514.5 nrd=0.00058 nrs=0.00058 m=5")
    # drain and source the other way round in the layout take the schematic's order; a single
    # finger keeps its areas
    assert small.startswith("X1 b g vdd vdd ")
    assert small.endswith("w=1 l=1 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29")


def test_drain_and_source_follow_the_schematic():
    # unequal areas show that each goes with its own diffusion when the two are swapped
    magic = GROUPED_MAGIC.replace("X1 vdd g b vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58",
                                  "X1 vdd g b vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=3.16 as=0.29 ps=2.58")
    _, small = lines_of(grouped(magic), "pfet")
    assert small.startswith("X1 b g vdd vdd ")
    assert "ad=0.29 pd=2.58 as=0.58 ps=3.16" in small
    # the way the schematic has it already is left alone
    schematic = GROUPED_SCHEMATIC.replace("XM2 b g vdd vdd", "XM2 vdd g b vdd")
    _, small = lines_of(grouped(magic, schematic), "pfet")
    assert small.startswith("X1 vdd g b vdd ")
    assert "ad=0.58 pd=3.16 as=0.29 ps=2.58" in small


@pytest.mark.parametrize("schematic, message", [
    (GROUPED_SCHEMATIC.replace("W=500 nf=50", "W=400 nf=40"), "250 fingers of 10 um"),
    (GROUPED_SCHEMATIC.replace("W=500 nf=50", "W=500 nf=25"), "250 fingers of 10 um"),
    (GROUPED_SCHEMATIC.replace("XM2 b g vdd vdd", "XM2 b g vdd b"), "no sky130_fd_pr__pfet_g5v0d10v5 on vdd g b vdd"),
    (GROUPED_SCHEMATIC.replace("L=1 W=1", "L=0.5 W=1"), "with l=1"),
    (GROUPED_SCHEMATIC + "XM3 a g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=500 nf=50 m=5\n", "parallel transistors"),
    (GROUPED_SCHEMATIC.replace("W=500", "W='2*250'"), "no plain W"),
])
def test_grouping_that_does_not_fit_fails(schematic, message):
    with pytest.raises(ExtractionError, match=message):
        grouped(schematic=schematic)
