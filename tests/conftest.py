import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
FIGURE = re.compile(r"^\s*[A-Za-z_][A-Za-z0-9_]*\s*=\s*[-+0-9.eEnaif]+\s*$")

VDD = 1.8
VBAT = 3.6
STROBES_NS = (500, 1000, 1500, 2000, 2500)
HALF_SINE_NS = 180
PEAKS_V = (6.0, 7.4, 6.6, 6.9, 6.7)
IL_START_MA = (0.0, 0.4, -0.3, 0.2, -0.1)
IPK_MA = (14.0, 16.0, 14.5, 15.2, 15.0)
RESIDUAL_MA = (0.3, -0.2, 0.5, 0.1, 0.6)
WIDTH_NS = HALF_SINE_NS * (1 - 2 * math.asin(0.1) / math.pi)
# M3 turns on this long before the end of each half-sine, so lout is still up there
M3_EARLY_NS = (0, 2, 4, 1, 3)


def write_wrdata(path, columns):
    """A file laid out as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    names = list(columns)
    lines = [" " + "".join(f"{name:<15}" for name in names)]
    data = np.column_stack([columns[name] for name in names])
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in data]
    Path(path).write_text("\n".join(lines) + "\n")


def pwl(time_ns, points):
    knots, values = zip(*points)
    return np.interp(time_ns, knots, values)


def fire_columns(peaks=PEAKS_V, half_sines=(HALF_SINE_NS,) * 5, strobes=STROBES_NS, residual_5=RESIDUAL_MA[4],
                 settle_offsets=(0.0,) * 5, second_bump=None, end_ns=3100, ready_after_enable=True,
                 excursions=(), m3_early=M3_EARLY_NS):
    """A fire record with known answers, sampled every 1 ns. excursions adds (column, start, ns,
    volts) steps with 1 ns ramps, from start after the fifth strobe."""
    t = np.arange(0.0, end_ns + 0.5, 1.0)
    count = len(strobes)
    residuals = list(RESIDUAL_MA[:count])
    if count == 5:
        residuals[4] = residual_5

    fire_points, gate_points, il_points = [(0, 0.0)], [(0, VBAT)], [(0, IL_START_MA[0])]
    g2_points, g3_points = [(0, 0.0)], [(0, VBAT)]
    tx = np.zeros_like(t)
    for k, s in enumerate(strobes):
        fire_points += [(s - 1, 0.0), (s + 1, VDD), (s + 19, VDD), (s + 21, 0.0)]
        gate_points += [(s + 39, VBAT), (s + 41, 0.0), (s + 159, 0.0), (s + 161, VBAT),
                        (s + 339, VBAT), (s + 341, 0.0), (s + 459, 0.0), (s + 461, VBAT)]
        following = IL_START_MA[k + 1] if k + 1 < count else 0.0
        il_points += [(s + 40, IL_START_MA[k]), (s + 160, IPK_MA[k]), (s + 250, 0.0),
                      (s + 340, -0.9 * IPK_MA[k]), (s + 460, residuals[k]), (s + 480, following)]

        start = s + 160
        g2_points += [(start - 1, 0.0), (start + 1, VBAT), (s + 339, VBAT), (s + 341, 0.0)]
        m3_on = start + half_sines[k] - m3_early[k]
        g3_points += [(start - 1, VBAT), (start + 1, 0.0), (m3_on - 1, 0.0), (m3_on + 1, VBAT)]
        inside = (t >= start) & (t <= start + half_sines[k])
        tx[inside] += peaks[k] * np.sin(np.pi * (t[inside] - start) / half_sines[k])
        following_strobe = strobes[k + 1] if k + 1 < count else end_ns
        tx += pwl(t, [(0, 0.0), (s + 340, 0.0), (s + 341, settle_offsets[k]),
                      (following_strobe, settle_offsets[k]), (following_strobe + 1, 0.0), (end_ns + 1, 0.0)])
        if second_bump == k:
            inside = (t >= s + 380) & (t <= s + 420)
            tx[inside] += 1.5 * np.sin(np.pi * (t[inside] - s - 380) / 40)
    fire_points.append((end_ns + 1, 0.0))
    gate_points.append((end_ns + 1, VBAT))
    g2_points.append((end_ns + 1, 0.0))
    g3_points.append((end_ns + 1, VBAT))
    il_points.append((end_ns + 1, 0.0))

    s5 = strobes[-1]
    ibat_ma = pwl(t, [(0, 0.0),
                      (s5 - 30, 0.0), (s5 - 29, 5.0), (s5 - 5, 5.0), (s5 - 4, 0.0),
                      (s5 + 50, 0.0), (s5 + 51, 1.0), (s5 + 250, 1.0), (s5 + 251, 0.0),
                      (s5 + 300, 0.0), (s5 + 301, -2.0), (s5 + 350, -2.0), (s5 + 351, 0.0),
                      (s5 + 505, 0.0), (s5 + 506, 5.0), (s5 + 560, 5.0), (s5 + 561, 0.0),
                      (end_ns + 1, 0.0)])
    ready_points = [(0, 0.0), (49, 0.0), (51, VDD), (69, VDD), (71, 0.0)]
    if ready_after_enable:
        ready_points += [(299, 0.0), (301, VDD)]
    ready_points.append((end_ns + 1, ready_points[-1][1]))

    lin = np.zeros_like(t)
    lout = tx.copy()
    steps = {"lin": lin, "lout": lout, "tx": tx}
    for column, begin, length, volts in excursions:
        begin += s5
        steps[column] += pwl(t, [(0, 0.0), (begin, 0.0), (begin + 1, volts), (begin + 1 + length, volts),
                                 (begin + 2 + length, 0.0), (end_ns + 1, 0.0)])

    return {
        "time": t * 1e-9,
        "tx": tx,
        "lin": lin,
        "lout": lout,
        "il": pwl(t, il_points) * 1e-3,
        "fire": pwl(t, fire_points),
        "enable": pwl(t, [(0, 0.0), (99, 0.0), (101, VDD), (end_ns + 1, VDD)]),
        "ready": pwl(t, ready_points),
        "vdd_pin": np.full_like(t, VDD),
        "idd": np.full_like(t, 0.2e-3),
        "vbat_pin": pwl(t, [(0, VBAT), (100, VBAT), (101, VBAT - 0.05), (400, VBAT - 0.05), (401, VBAT),
                            (end_ns + 1, VBAT)]),
        "ibat": ibat_ma * 1e-3,
        "m1_gate": pwl(t, gate_points),
        "g2": pwl(t, g2_points),
        "g3": pwl(t, g3_points),
        "m4_vgs": 1.0 + t * 1e-3,
        "v(a)": np.zeros_like(t),
    }


def run_post(*arguments, env=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    environment.update(env or {})
    return subprocess.run([sys.executable, "-m", "jesper.post", *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=environment, timeout=120)


def figures_of(stdout):
    figures = {}
    for line in stdout.splitlines():
        if line.startswith("# "):
            continue
        assert FIGURE.match(line), line
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return figures


def assert_failed(result):
    assert result.returncode != 0
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines()), result.stdout
    assert result.stderr.strip()


@pytest.fixture(scope="session")
def raw_cases(tmp_path_factory):
    """The ngspice decks of tests/cases run afresh, so that no waveform is committed."""
    folder = tmp_path_factory.mktemp("raw_cases")
    shutil.copy(CASES / "rc.cir", folder)
    shutil.copytree(CASES / "stress", folder / "stress")
    for deck in (folder / "rc.cir", folder / "stress" / "bench.spice"):
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.fixture
def fire_dir(tmp_path):
    write_wrdata(tmp_path / "fire.txt", fire_columns())
    return tmp_path
