import dataclasses
import math

import numpy as np
import pytest

from jesper.model import (ModelError, Parameters, calibrated_pulse, carried_current, lin_after_release,
                          recycle_length, rl_current, rlc_response, run_pulse, search, transfer_end_clock)
from jesper.model_bench import worst_sweep_point

VBAT = 3.6
L = 27e-6
T = 20e-9
# half a period of exactly 9 clocks
C_HALF_SINE = (9 * T / math.pi) ** 2 / L
C_LIN = 5e-12
STROBE = 5e-9
R_DAMP = 150.0
DAMP_DELAY = 4e-9


def lossless(**changes):
    """Near-ideal switches with no delay, a recycle 17 ns longer than the sequencer's count and a
    5 ns step, so that the residual is zero at a trim of 12 ns. The half-sine crosses zero on the
    ninth edge of the transfer, so the tenth falling edge sees it and the recycle starts at k + 10,
    after a clock with M2 and M3 on that keeps the current."""
    values = dict(vbat=VBAT, inductance=L, inductor_r=1e-6, battery_r=0.0, load_c=C_HALF_SINE, lin_c=C_LIN,
                  r1=1e-6, r2=1e-6, r3=1e-6, r4=1e-6, diode_low=0.7, diode_high=0.7,
                  m1_on=0.0, m1_off=0.0, m1_on_recycle=0.0, m1_off_recycle=17e-9, fine_step=5e-9,
                  m2_on=0.0, m2_off=0.0, m3_off=0.0, m3_on=0.0,
                  strobe_delay=STROBE, threshold_v=VBAT * math.cos(STROBE / math.sqrt(L * C_LIN)), polarity=1,
                  zero_threshold_v=0.0, zero_delay=0.0, cross_delay=0.0, r_damp=R_DAMP, damp_delay=DAMP_DELAY,
                  drive_energy=0.0)
    values.update(changes)
    return Parameters(**values)


def test_rl_current_known_answer():
    resistance = 36.0
    tau = L / resistance
    assert rl_current(0.0, VBAT, resistance, L, tau) == pytest.approx(VBAT / resistance * (1 - math.exp(-1)), rel=1e-9)
    # a reversed current driven back by the battery crosses zero at tau ln(1 + i R / V)
    i0 = -0.015
    crossing = tau * math.log(1 + 0.015 * resistance / VBAT)
    assert rl_current(i0, VBAT, resistance, L, crossing) == pytest.approx(0.0, abs=1e-12)


def test_rlc_lossless_half_sine():
    impedance = math.sqrt(L / C_HALF_SINE)
    quarter = 4.5 * T
    i, v = rlc_response(0.016, 0.0, 0.0, 0.0, L, C_HALF_SINE, np.array([0.0, quarter, 2 * quarter]))
    assert v[1] == pytest.approx(0.016 * impedance, rel=1e-9)
    assert i[1] == pytest.approx(0.0, abs=1e-12)
    assert i[2] == pytest.approx(-0.016, rel=1e-9)
    assert v[2] == pytest.approx(0.0, abs=1e-9)


def test_rlc_decays_with_loss():
    resistance = 30.0
    alpha = resistance / (2 * L)
    omega = math.sqrt(1 / (L * C_HALF_SINE) - alpha ** 2)
    t = math.pi / omega
    i, _ = rlc_response(0.016, 0.0, 0.0, resistance, L, C_HALF_SINE, np.array([t]))
    assert i[0] == pytest.approx(-0.016 * math.exp(-alpha * t), rel=1e-9)


def test_overdamped_loop_fails():
    with pytest.raises(ModelError):
        rlc_response(0.01, 0.0, 0.0, 1e5, L, 1e-12, np.array([0.0, 1e-9]))


def test_pulse_peak_and_residual_sign():
    params = lossless()
    current = VBAT * 6 * T / L
    impedance = math.sqrt(L / C_HALF_SINE)

    # trim 0: recycle of 5 clocks, the tail, the step and 17 ns, 12 ns longer than the charge
    pulse = run_pulse(params, 6, 0b0000)
    assert pulse.ipk == pytest.approx(current, rel=1e-3)
    assert pulse.peak_v == pytest.approx(current * impedance, rel=2e-3)
    assert pulse.residual_current == pytest.approx(VBAT / L * 12e-9, rel=1e-2)
    assert pulse.decision == 0

    # 40 ns taken off: 28 ns too short, current still flowing into the battery
    pulse = run_pulse(params, 6, 0b1000)
    assert pulse.residual_current == pytest.approx(-VBAT / L * 28e-9, rel=1e-2)
    assert pulse.residual_signed_pct < 0
    assert pulse.decision == 1


def test_energy_of_lossless_pulse():
    # a recycle that ends at zero current returns everything, so only the drive energy is left
    params = lossless(m1_off_recycle=0.0, fine_step=10e-9, drive_energy=1e-10)
    pulse = run_pulse(params, 6, 0b0000)
    assert abs(pulse.residual_current) < 1e-5
    assert pulse.battery_energy == pytest.approx(0.0, abs=0.01 * 0.5 * L * pulse.ipk ** 2)
    assert pulse.energy == pytest.approx(1e-10 + pulse.battery_energy)


def test_lin_rings_down_from_the_battery():
    params = lossless()
    omega = 1 / math.sqrt(L * C_LIN)
    for delay in (2e-9, 5e-9, 10e-9):
        level, current = lin_after_release(params, 0.0, delay)
        assert level == pytest.approx(VBAT * math.cos(omega * delay), rel=1e-3)
        # lin's capacitance discharges into the inductor in the charge direction
        assert current == pytest.approx(C_LIN * VBAT * omega * math.sin(omega * delay), rel=1e-3)
    # current still flowing to the battery holds lin a diode above it
    assert lin_after_release(params, -5e-3, 5e-9)[0] == pytest.approx(VBAT + 0.7)
    # a reversed current pulls it a diode below ground
    assert lin_after_release(params, 5e-3, 30e-9)[0] == pytest.approx(-0.7)


@pytest.mark.parametrize("seen_clocks, end", [(15.2, 16), (15.6, 17), (14.4, 15), (17.7, 18), (None, 18)])
def test_transfer_end_clock(seen_clocks, end):
    # code 6: the transfer starts at clock 6, and the limit is clock 18
    seen = None if seen_clocks is None else seen_clocks * T
    assert transfer_end_clock(lossless(), 6, seen) == end


@pytest.mark.parametrize("load, clocks", [(1.0, 10), (1.2, 11), (0.8, 9)])
def test_transfer_ends_at_the_crossing(load, clocks):
    params = lossless(load_c=C_HALF_SINE * load)
    pulse = run_pulse(params, 6, 0b0100)
    half_sine = math.pi * math.sqrt(L * C_HALF_SINE * load)
    assert pulse.crossing_time == pytest.approx(6 * T + half_sine, abs=0.1e-9)
    assert pulse.transfer_clocks == clocks
    # M3 turns on at the crossing, so nothing is left on tx to dump
    assert pulse.dumped_energy < 1e-15
    assert pulse.below_ground_s == 0


def test_m3_late_after_the_threshold():
    # M3 turns on 2 ns after lout falls through 0.5 V, by then lout is lower by the slope times 2 ns
    params = lossless(zero_threshold_v=0.5, zero_delay=2e-9)
    pulse = run_pulse(params, 6, 0b0100)
    peak = VBAT * 6 * T / L * math.sqrt(L / C_HALF_SINE)
    omega = 1 / math.sqrt(L * C_HALF_SINE)
    crossing = 6 * T + math.pi / omega - math.asin(0.5 / peak) / omega
    assert pulse.crossing_time == pytest.approx(crossing, abs=0.05e-9)
    left = peak * math.sin(omega * (crossing - 6 * T + 2e-9))
    assert left == pytest.approx(0.5 - peak * omega * 2e-9, abs=0.01)
    assert pulse.dumped_energy == pytest.approx(0.5 * C_HALF_SINE * left ** 2, rel=0.02)


def test_limit_without_crossing():
    # an overdamped-free but four times larger load never comes back within 12 clocks
    pulse = run_pulse(lossless(load_c=4 * C_HALF_SINE), 6, 0b0100)
    assert pulse.crossing_time is None
    assert pulse.transfer_clocks == 12
    assert pulse.dumped_energy > 1e-10


def test_damping_carries_current_into_the_next_charge():
    params = lossless()
    pulse = run_pulse(params, 6, 0b0100)
    assert pulse.damping_time == pytest.approx(pulse.release_time + STROBE + DAMP_DELAY)
    expected = lin_after_release(params, pulse.residual_current, STROBE + DAMP_DELAY)[1]
    assert pulse.damping_current == pytest.approx(expected)
    elapsed = 25 * T - pulse.damping_time
    decay = math.exp(-elapsed * (R_DAMP + 2e-6) / L)
    assert carried_current(params, pulse, 25) == pytest.approx(expected * decay, rel=1e-6)
    assert carried_current(params, pulse, 24) > carried_current(params, pulse, 25) > 0
    # the next pulse starts from that current and stores it
    assert run_pulse(params, 6, 0b0100, 1e-3).start_current == 1e-3


def test_search_carries_current():
    fired, _, _ = search(lossless(), 6)
    assert fired[0].start_current == 0
    for before, after in zip(fired, fired[1:]):
        assert after.start_current == pytest.approx(carried_current(lossless(), before))


def test_recycle_length_clamps():
    assert recycle_length(6, 0b0000) == 5
    assert recycle_length(6, 0b1100) == 2
    assert recycle_length(2, 0b0100) == 0
    assert recycle_length(3, 0b1000) == 0


def test_search_settles_on_best_trim():
    # fires far apart carry no current from one pulse to the next
    _, trim, done = search(lossless(), 6, spacing=200)
    assert done and trim == 0b0010


def test_carried_current_moves_the_search():
    # 25 clocks apart the damping has had 50 ns, and the current left by a search pulse moves the next
    fired, trim, done = search(lossless(), 6)
    assert done and trim != 0b0010
    assert max(abs(pulse.start_current) for pulse in fired) > 1e-3


def test_search_with_inverted_comparator():
    _, trim, done = search(lossless(polarity=-1), 6)
    assert done and trim == 0b1111


def test_search_skips_bits_at_low_codes():
    fired, trim, done = search(lossless(), 2)
    # at code 2 only the 10 ns and 5 ns bits leave a recycle, so two pulses finish the search
    assert done
    assert [pulse.trim for pulse in fired[:2]] == [0b0010, trim | 0b0001 if trim & 0b0010 else 0b0001]
    assert all(recycle_length(2, pulse.trim) >= 1 for pulse in fired)


def test_late_strobe_reads_too_long():
    params = lossless(strobe_delay=80e-9)
    _, trim, _ = search(params, 6)
    assert trim == 0b1111


def test_calibrated_pulse_is_the_fifth():
    pulse, fired, trim = calibrated_pulse(lossless(), 6)
    assert len(fired) == 5 and pulse is fired[-1] and pulse.trim == trim


def test_worst_sweep_point_in_both_orders():
    # a damping switch of 1 Mohm clears the current at once, so every pulse starts from rest
    (low, low_l, low_c, _), (high, high_l, high_c, _) = worst_sweep_point(lossless(r_damp=1e6))
    # a lossless peak is V k T / sqrt(L C)
    assert (low_l, low_c) == (1.2, 1.2)
    assert (high_l, high_c) == (0.8, 0.8)
    assert high / low == pytest.approx(1.5, rel=0.02)


@pytest.mark.parametrize("change", [
    {"r1": float("nan")}, {"inductance": -1.0}, {"polarity": 0}, {"lin_c": 0.0}, {"strobe_delay": float("inf")},
])
def test_bad_parameter_fails(change):
    with pytest.raises(ModelError):
        lossless(**change)


def test_parameters_from_mapping():
    values = {field.name: getattr(lossless(), field.name) for field in dataclasses.fields(Parameters)
              if field.name != "clock"}
    assert Parameters.from_mapping(values) == lossless()
    missing = dict(values)
    del missing["r4"]
    with pytest.raises(ModelError, match="r4"):
        Parameters.from_mapping(missing)
    with pytest.raises(ModelError):
        Parameters.from_mapping({**values, "r4": "two ohm"})
    with pytest.raises(ModelError):
        Parameters.from_mapping({**values, "speed": 1.0})
