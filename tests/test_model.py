import numpy as np
import pytest

from model import packet, rf
from model.fit import (band_rms_uv, fit_envelope, noise_moments, peak_error_pct, time_constant_us)
from model.receiver import (ModelError, Receiver, available_nw, bit_error_rate, envelope_mv,
                            packet_drift_mv, received_bits, rest_threshold_mv, rice_rate_hz,
                            sensitivity_dbm, servo_quantile)

TYPICAL = dict(ocvs_mv_per_nw=0.8, compression_nw=100.0, rise_us=1.0, fall_us=1.0, gain_db=23.0,
               bandwidth_hz=100e3, offset_mv=3.5, noise_uv=150.0, crossing_rate_hz=50e3,
               strong_weak_ratio=300.0, drift_mv_per_ms=0.0, decision_us=24.0)


def receiver(**changes):
    return Receiver(**{**TYPICAL, **changes})


# envelope law

def test_envelope_is_square_law_below_compression_and_halved_at_three_times_it():
    weak = receiver(compression_nw=1e9)
    assert envelope_mv(weak, -60) == pytest.approx(0.8, rel=1e-6)
    strong = receiver(compression_nw=available_nw(-50) / 3)
    assert envelope_mv(strong, -50) == pytest.approx(0.8 * 10 / 2, rel=1e-6)


def test_fit_envelope_recovers_the_law_in_either_order():
    pin = np.array([-58.0, -46.0, -36.0])
    power = available_nw(pin)
    levels = 0.85 * power / np.sqrt(1 + power / 120.0)
    for order in (slice(None), slice(None, None, -1)):
        sensitivity, compression = fit_envelope(pin[order], levels[order])
        assert sensitivity == pytest.approx(0.85, rel=1e-4)
        assert compression == pytest.approx(120.0, rel=1e-3)


@pytest.mark.parametrize("pin, levels", [([-58.0], [1.0]), ([-58.0, -46.0], [1.0, -2.0]),
                                         ([-58.0, -46.0], [1.0, float("nan")]), ([-58.0, -58.0], [1.0, 1.0])])
def test_fit_envelope_refuses_bad_input(pin, levels):
    with pytest.raises(ModelError):
        fit_envelope(pin, levels)


# time constants

def test_time_constant_of_rising_and_falling_steps():
    time_us = np.linspace(0, 12, 4001)
    rising = 5 * (1 - np.exp(-(time_us - 1) / 1.5)) * (time_us >= 1)
    assert time_constant_us(time_us, rising, 1.0, 12.0) == pytest.approx(1.5, rel=0.01)
    falling = 5 * np.exp(-(time_us - 1) / 0.7) * (time_us >= 1) + 5 * (time_us < 1)
    assert time_constant_us(time_us, falling, 1.0, 12.0) == pytest.approx(0.7, rel=0.01)


def test_time_constant_refuses_a_flat_or_short_record():
    time_us = np.linspace(0, 10, 1001)
    with pytest.raises(ModelError):
        time_constant_us(time_us, np.ones_like(time_us), 1.0, 10.0)
    with pytest.raises(ModelError):
        time_constant_us(time_us, time_us, 1.0, 1.02)


# noise and Rice's rate

def test_noise_moments_of_band_limited_white_noise():
    frequency = np.linspace(0, 100e3, 20001)
    density = np.full_like(frequency, 1e-14)
    noise_uv, rate_hz = noise_moments(frequency, density, np.full_like(frequency, 10.0))
    assert noise_uv == pytest.approx(1e6 * np.sqrt(1e-14 * 100e3), rel=1e-6)
    assert rate_hz == pytest.approx(100e3 / np.sqrt(3), rel=1e-3)


def test_noise_moments_shaped_by_a_first_order_response():
    frequency = np.geomspace(1, 1e9, 200001)
    response = 1 / np.sqrt(1 + (frequency / 10e3) ** 2)
    noise_uv, _ = noise_moments(frequency, np.full_like(frequency, 1e-14), response)
    assert noise_uv == pytest.approx(1e6 * np.sqrt(1e-14 * np.pi / 2 * 10e3), rel=1e-3)


def test_noise_moments_refuse_garbled_input():
    frequency = np.array([1.0, 2.0, 3.0])
    with pytest.raises(ModelError):
        noise_moments(frequency, [1.0, float("nan"), 1.0], [1.0, 1.0, 1.0])
    with pytest.raises(ModelError):
        noise_moments(frequency[::-1], [1.0, 1.0, 1.0], [1.0, 1.0, 1.0])
    with pytest.raises(ModelError):
        noise_moments(frequency, [1.0, 1.0], [1.0, 1.0, 1.0])


def test_band_rms_over_the_specified_band_only():
    frequency = np.geomspace(10, 1e6, 500)
    assert band_rms_uv(frequency, np.full_like(frequency, 1e-14)) == pytest.approx(
        1e6 * np.sqrt(1e-14 * (200e3 - 100)), rel=1e-3)
    with pytest.raises(ModelError):
        band_rms_uv(frequency[frequency > 1e3], np.full(np.count_nonzero(frequency > 1e3), 1e-14))


def test_rice_rate_falls_to_half_at_the_known_level():
    r = receiver()
    assert rice_rate_hz(r, 0.0) == pytest.approx(50e3)
    level_mv = 0.15 * np.sqrt(2 * np.log(2))
    assert rice_rate_hz(r, level_mv) == pytest.approx(25e3, rel=1e-9)
    assert rice_rate_hz(r, -level_mv) == pytest.approx(25e3, rel=1e-9)


# servo

def test_servo_quantile_and_rest_threshold():
    assert servo_quantile(330) == pytest.approx(2.75, abs=0.01)
    assert rest_threshold_mv(receiver(strong_weak_ratio=330)) == pytest.approx(3.5 - 2.75 * 0.15, abs=0.002)


def test_packet_drift_raises_the_threshold_with_its_sign():
    assert packet_drift_mv(receiver(drift_mv_per_ms=0.5)) == pytest.approx(0.5 * 32 * 0.04)
    assert packet_drift_mv(receiver(drift_mv_per_ms=-0.5)) == pytest.approx(-0.5 * 32 * 0.04)


def test_packet_drift_from_the_two_thresholds():
    figures = {"fresh_threshold_mv": 3.0, "packet_threshold_mv": 3.64}
    assert packet.drift_mv_per_ms(figures) == pytest.approx(0.5)
    assert packet.drift_mv_per_ms({"fresh_threshold_mv": 3.64, "packet_threshold_mv": 3.0}) == pytest.approx(-0.5)


# bit error rate and sensitivity

def test_sensitivity_moves_three_db_when_the_ocvs_halves():
    strong = sensitivity_dbm(receiver(compression_nw=1e9))
    weak = sensitivity_dbm(receiver(compression_nw=1e9, ocvs_mv_per_nw=0.4))
    assert weak - strong == pytest.approx(10 * np.log10(2), abs=0.05)
    assert bit_error_rate(receiver(compression_nw=1e9), strong) == pytest.approx(1e-3, rel=0.05)


def test_sensitivity_near_the_threshold_over_the_envelope():
    # misses dominate: the peak must clear the threshold by about 3 sigma
    r = receiver(compression_nw=1e9, strong_weak_ratio=1.0)
    expected_nw = (3.5 + 3.0 * 0.15) / 0.8
    assert sensitivity_dbm(r) == pytest.approx(10 * np.log10(expected_nw * 1e-6), abs=0.3)


def test_false_pulses_set_a_floor_that_has_no_sensitivity():
    with pytest.raises(ModelError):
        sensitivity_dbm(receiver(offset_mv=0.3))


def test_received_bits_clean_at_high_power_and_empty_far_below():
    rng = np.random.default_rng(1)
    sent = list(rng.integers(0, 2, 64))
    assert received_bits(receiver(), -40, sent, np.random.default_rng(2)) == sent
    assert received_bits(receiver(), -75, sent, np.random.default_rng(2)) == []
    with pytest.raises(ModelError):
        received_bits(receiver(), -40, [1, 2], np.random.default_rng(2))


def test_receiver_refuses_bad_figures():
    with pytest.raises(ModelError):
        receiver(noise_uv=-1.0)
    with pytest.raises(ModelError):
        receiver(offset_mv=float("nan"))


# agreement

def test_peak_error_is_a_magnitude_either_side():
    assert peak_error_pct(11.0, 10.0) == pytest.approx(10.0)
    assert peak_error_pct(9.0, 10.0) == pytest.approx(10.0)
    with pytest.raises(ModelError):
        peak_error_pct(9.0, 0.0)


# carrier runs

def staircase_record(rise_us=0.8, fall_us=0.6):
    time_us = np.arange(0, rf.STEPS[-1][2], 0.01)
    det_mv = np.zeros_like(time_us)
    first, gap = rf.STEPS[0], rf.STEPS[1]
    on = (time_us >= first[1] + rf.EDGE_US) & (time_us < gap[1] + rf.EDGE_US)
    det_mv[on] = 2.0 * (1 - np.exp(-(time_us[on] - first[1] - rf.EDGE_US) / rise_us))
    level = 2.0 * (1 - np.exp(-(gap[1] - first[1]) / rise_us))
    off = (time_us >= gap[1] + rf.EDGE_US) & (time_us < gap[2])
    det_mv[off] = level * np.exp(-(time_us[off] - gap[1] - rf.EDGE_US) / fall_us)
    return time_us * 1e-6, det_mv * 1e-3


def staircase_figures(levels, early_share=1.0):
    figures = {}
    steps = [index for index, step in enumerate(rf.STEPS) if step[0] is not None]
    for index, level in zip(steps, levels):
        figures[f"step{index}_late_mv"] = level
        figures[f"step{index}_early_mv"] = level * early_share
    return figures


def test_staircase_gives_the_law_and_both_time_constants():
    pin = [step[0] for step in rf.STEPS if step[0] is not None]
    power = available_nw(np.array(pin))
    levels = 0.9 * power / np.sqrt(1 + power / 200.0)
    envelope = rf.read_staircase(staircase_figures(levels), *staircase_record())
    assert envelope.ocvs_mv_per_nw == pytest.approx(0.9, rel=1e-3)
    assert envelope.compression_nw == pytest.approx(200.0, rel=1e-2)
    assert envelope.rise_us == pytest.approx(0.8, rel=0.02)
    assert envelope.fall_us == pytest.approx(0.6, rel=0.05)


def test_staircase_refuses_an_unsettled_step_or_a_missing_figure():
    levels = [1.0, 10.0, 50.0]
    with pytest.raises(ModelError):
        rf.read_staircase(staircase_figures(levels, early_share=0.9), *staircase_record())
    figures = staircase_figures(levels)
    figures.pop("step2_late_mv")
    with pytest.raises((ModelError, KeyError)):
        rf.read_staircase(figures, *staircase_record())


def test_amplitude_pwl_holds_each_level_until_the_next_edge():
    text = rf.amplitude_pwl(((-50.0, 0.5, 40.5), (None, 40.5, 41.0)))
    values = text.split()
    assert values[:2] == ["0.0000u", "0"]
    assert values[2:4] == ["0.5000u", "0"]
    assert float(values[5]) == pytest.approx(2 * np.sqrt(2 * 50 * 1e-8), rel=1e-5)
    assert values[-2:] == ["40.6000u", "0"]
