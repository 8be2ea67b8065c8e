import numpy as np
import pytest

from croleap_meas.complex_response import (
    channel_match,
    complex_tone,
    direct_image,
    im3_dbc,
    image_rejection_db,
    mirror,
    passband,
    wanted,
)
from croleap_meas.errors import MeasurementError

FC = 1e6
F_IF = 2 * FC
LINEAR = np.linspace(0.01, 6, 600) * FC
LOG = np.logspace(5, np.log10(6e6), 801)
IMAGE_DB = 10 * np.log10(1 + 4 ** 6)


def complex_ladder(frequency, side, sign=1, q_scale=1.0, q_gain=1.0, fc=FC, f_if=F_IF):
    """Output phasors (V_I, V_Q) at N3 of the ideal VCCS I/Q ladder pair, unit Gm.

    side +1 drives Q at -90 degrees (the +f drive), -1 at +90 degrees. q_scale scales the Q ladder's
    capacitances but not the cross cells, whose Gm is set by the nominal capacitance.
    """
    wc = 2 * np.pi * fc
    w_if = 2 * np.pi * f_if
    nominal = np.array([1.0, 2.0, 1.0]) / wc

    # ladder cells
    ladder = np.array([[-1.0, -1.0, 0.0], [1.0, 0.0, -1.0], [0.0, 1.0, -1.0]])
    conductance = np.zeros((6, 6))
    conductance[:3, :3] = ladder
    conductance[3:, 3:] = ladder

    # cross cells
    for node in range(3):
        conductance[node, 3 + node] = -sign * w_if * nominal[node]
        conductance[3 + node, node] = sign * w_if * nominal[node]

    capacitance = np.diag(np.concatenate([nominal, q_scale * nominal]))
    drive = np.zeros(6, dtype=complex)
    drive[0] = 2.0
    drive[3] = 2.0 * q_gain * (-1j * side)

    s = 2j * np.pi * np.asarray(frequency, dtype=float)[:, None, None]
    system = s * capacitance - conductance
    voltages = np.linalg.solve(system, np.broadcast_to(drive, (s.shape[0], 6))[..., None])[..., 0]
    return voltages[:, 2], voltages[:, 5]


def responses(frequency, **options):
    """Wanted, direct image and mirror of the ladder pair over a sweep."""
    plus = complex_ladder(frequency, +1, **options)
    minus = complex_ladder(frequency, -1, **options)
    return wanted(*plus), direct_image(*minus), mirror(*minus)


def level_db(response, frequency, at):
    return 20 * np.log10(np.interp(at, frequency, np.abs(response)))


def butterworth3(frequency, corner):
    s = 1j * frequency / corner
    return 1 / ((s + 1) * (s * s + s + 1))


def quadrature_record(components, stop=2.5e-5, points=50001):
    """I and Q records of a sum of complex tones, given as (amplitude, signed frequency) pairs."""
    time = np.linspace(0, stop, points)
    signal = sum(amplitude * np.exp(2j * np.pi * frequency * time) for amplitude, frequency in components)
    return time, signal.real, signal.imag


# LADDER PAIR
def test_ladder_without_cross_cells_is_the_prototype():
    v_i, _ = complex_ladder(LOG, +1, f_if=0.0)
    assert np.allclose(v_i, butterworth3(LOG, FC), rtol=1e-9, atol=1e-12)


@pytest.mark.parametrize("frequency", [LINEAR, LOG])
def test_passband_of_matched_pair(frequency):
    low, high, centre, bandwidth = passband(frequency, responses(frequency)[0])
    assert low / FC == pytest.approx(1.0, rel=5e-3)
    assert high / FC == pytest.approx(3.0, rel=5e-3)
    assert centre / FC == pytest.approx(2.0, rel=5e-3)
    assert bandwidth / FC == pytest.approx(2.0, rel=5e-3)


def test_images_of_matched_pair():
    wanted_plus, direct_minus, mirror_minus = responses(LINEAR)
    assert level_db(wanted_plus, LINEAR, F_IF) == pytest.approx(0.0, abs=1e-3)
    assert level_db(direct_minus, LINEAR, F_IF) == pytest.approx(-IMAGE_DB, abs=0.05)
    assert np.all(np.abs(mirror_minus) < 1e-10)
    assert image_rejection_db(LINEAR, wanted_plus, direct_minus, mirror_minus, F_IF) == pytest.approx(IMAGE_DB, abs=0.05)


def test_phasors_split_into_shifted_prototypes():
    wanted_plus, direct_minus, _ = responses(LINEAR)
    assert np.allclose(wanted_plus, butterworth3(LINEAR - F_IF, FC), rtol=1e-9, atol=1e-12)
    assert np.allclose(direct_minus, butterworth3(-LINEAR - F_IF, FC), rtol=1e-9, atol=1e-12)


@pytest.mark.parametrize("sign", [+1, -1])
def test_rejection_keeps_its_sign(sign):
    wanted_plus, direct_minus, mirror_minus = responses(LINEAR, sign=sign)
    assert level_db(wanted_plus, LINEAR, F_IF) == pytest.approx(-IMAGE_DB if sign < 0 else 0.0, abs=0.05)
    assert level_db(direct_minus, LINEAR, F_IF) == pytest.approx(0.0 if sign < 0 else -IMAGE_DB, abs=0.05)
    rejection = image_rejection_db(LINEAR, wanted_plus, direct_minus, mirror_minus, F_IF)
    assert rejection == pytest.approx(sign * IMAGE_DB, abs=0.05)


def test_swapped_cross_cells_pass_the_negative_band():
    _, direct_minus, _ = responses(LINEAR, sign=-1)
    _, _, centre, bandwidth = passband(LINEAR, direct_minus)
    assert centre / FC == pytest.approx(2.0, rel=5e-3)
    assert bandwidth / FC == pytest.approx(2.0, rel=5e-3)
    with pytest.raises(MeasurementError):
        passband(LINEAR, responses(LINEAR, sign=-1)[0])


# MISMATCH
def test_capacitance_mismatch_leaves_the_direct_image_larger():
    wanted_plus, direct_minus, mirror_minus = responses(LINEAR, q_scale=1.01)
    gain = np.interp(F_IF, LINEAR, np.abs(wanted_plus))
    direct = np.interp(F_IF, LINEAR, np.abs(direct_minus))
    mirrored = np.interp(F_IF, LINEAR, np.abs(mirror_minus))
    assert 1e-4 < mirrored < direct
    rejection = image_rejection_db(LINEAR, wanted_plus, direct_minus, mirror_minus, F_IF)
    assert rejection == pytest.approx(20 * np.log10(gain / direct), abs=1e-9)


def test_input_gain_mismatch_makes_the_mirror_larger():
    # A Q drive of gain g leaves (1 - g)/2 of the -f drive at +f, and the filter passes it.
    wanted_plus, direct_minus, mirror_minus = responses(LINEAR, q_gain=0.9)
    assert level_db(mirror_minus, LINEAR, F_IF) == pytest.approx(20 * np.log10(0.05), abs=1e-3)
    rejection = image_rejection_db(LINEAR, wanted_plus, direct_minus, mirror_minus, F_IF)
    assert rejection == pytest.approx(20 * np.log10(1.9 / 0.1), abs=1e-3)


@pytest.mark.parametrize("direct, mirrored", [(1e-2, 1e-3), (1e-3, 1e-2)])
def test_rejection_takes_the_larger_image(direct, mirrored):
    frequency = np.array([1e6, 2e6, 3e6])
    ones = np.ones(3)
    assert image_rejection_db(frequency, ones, direct * ones, mirrored * ones, 2e6) == pytest.approx(40.0)


def test_rejection_interpolates_between_points():
    frequency = np.array([1e6, 3e6])
    assert image_rejection_db(frequency, [1.0, 3.0], [0.1, 0.1], [0.0, 0.0], 2e6) == pytest.approx(20 * np.log10(20))


def test_rejection_refuses_bad_input():
    frequency = np.array([1e6, 2e6, 3e6])
    ones = np.ones(3)
    with pytest.raises(MeasurementError):
        image_rejection_db(frequency, ones, ones, ones, 4e6)
    with pytest.raises(MeasurementError):
        image_rejection_db(frequency, ones, 0 * ones, 0 * ones, 2e6)
    with pytest.raises(MeasurementError):
        image_rejection_db(frequency, ones[:2], ones, ones, 2e6)
    with pytest.raises(MeasurementError):
        image_rejection_db(frequency, [1.0, np.nan, 1.0], ones, ones, 2e6)


# PASSBAND EDGES
def test_passband_of_asymmetric_peak():
    frequency = np.array([1.0, 2.0, 3.0, 4.0, 5.0, 6.0]) * 1e6
    level = np.array([-10.0, -2.0, 0.0, -1.0, -5.0, -20.0])
    low, high, centre, bandwidth = passband(frequency, 10 ** (level / 20))
    assert low == pytest.approx(2e6 - 1e6 * 1.0103 / 8)
    assert high == pytest.approx(4e6 + 1e6 * 2.0103 / 4)
    assert centre == pytest.approx((low + high) / 2)
    assert bandwidth == pytest.approx(high - low)


def test_passband_refuses_flat_and_edge_peaks():
    flat = np.ones_like(LINEAR)
    bump = 10 ** (np.exp(-((LINEAR - F_IF) / FC) ** 2) / 20)
    with pytest.raises(MeasurementError):
        passband(LINEAR, flat)
    with pytest.raises(MeasurementError):
        passband(LINEAR, bump)
    with pytest.raises(MeasurementError):
        passband(LINEAR, butterworth3(LINEAR, FC))
    short = LINEAR[LINEAR < 2.5 * FC]
    with pytest.raises(MeasurementError):
        passband(short, responses(short)[0])


def test_passband_refuses_garbled_sweep():
    response = responses(LINEAR)[0]
    with pytest.raises(MeasurementError):
        passband(LINEAR[::-1], response)
    with pytest.raises(MeasurementError):
        passband(LINEAR, response[:-1])
    with pytest.raises(MeasurementError):
        passband(LINEAR - 1e5, response)
    bad = response.copy()
    bad[100] = np.nan
    with pytest.raises(MeasurementError):
        passband(LINEAR, bad)


def test_phasor_helpers_refuse_unequal_lengths():
    for helper in (wanted, direct_image, mirror):
        with pytest.raises(MeasurementError):
            helper([1.0, 1.0], [1.0])
        with pytest.raises(MeasurementError):
            helper([np.nan], [1.0])


# CHANNEL MATCH
def test_channel_match_in_both_directions():
    h_i = butterworth3(LOG, FC)
    skew = 10 ** (0.1 / 20) * np.exp(1j * np.radians(2.0))
    gain, phase = channel_match(LOG, h_i, h_i * skew, 2 * FC)
    assert gain == pytest.approx(-0.1, abs=1e-9)
    assert phase == pytest.approx(-2.0, abs=1e-9)
    gain, phase = channel_match(LOG, h_i * skew, h_i, 2 * FC)
    assert gain == pytest.approx(0.1, abs=1e-9)
    assert phase == pytest.approx(2.0, abs=1e-9)


def test_channel_match_takes_the_worst_point():
    frequency = np.array([1.0, 2.0, 3.0, 4.0, 5.0]) * 1e6
    gain_error = np.array([0.05, -0.3, 0.1, -0.02, 5.0])
    phase_error = np.array([-0.5, 0.2, 1.5, -0.1, 40.0])
    h_q = 10 ** (gain_error / 20) * np.exp(1j * np.radians(phase_error))
    gain, phase = channel_match(frequency, np.ones(5), h_q, 4e6)
    assert gain == pytest.approx(0.3)
    assert phase == pytest.approx(-1.5)


def test_channel_match_wraps_half_turn_to_positive():
    _, phase = channel_match([1e6, 2e6], [1.0, 1.0], [1.0, -1.0], 2e6)
    assert phase == pytest.approx(180.0)


def test_channel_match_refuses_short_or_bad_input():
    frequency = np.array([1e6, 2e6, 3e6])
    ones = np.ones(3, dtype=complex)
    with pytest.raises(MeasurementError):
        channel_match(frequency, ones, ones, 1.5e6)
    with pytest.raises(MeasurementError):
        channel_match(frequency, ones, [1.0, 0.0, 1.0], 3e6)
    with pytest.raises(MeasurementError):
        channel_match(frequency, ones, ones[:2], 3e6)
    with pytest.raises(MeasurementError):
        channel_match(frequency[::-1], ones, ones, 3e6)


# COMPLEX TONE
def test_complex_tone_reads_the_signed_frequency():
    time = np.linspace(0, 2e-5, 40001)
    phase = 2 * np.pi * 1e6 * time + 0.4
    v_i, v_q = 0.3 * np.cos(phase), 0.3 * np.sin(phase)
    assert complex_tone(time, v_i, v_q, 1e6, 0, 10) == pytest.approx(0.3 * np.exp(0.4j), abs=1e-6)
    assert abs(complex_tone(time, v_i, v_q, -1e6, 0, 10)) < 1e-6
    assert complex_tone(time, v_i, -v_q, -1e6, 0, 10) == pytest.approx(0.3 * np.exp(-0.4j), abs=1e-6)
    assert abs(complex_tone(time, v_i, -v_q, 1e6, 0, 10)) < 1e-6


def test_complex_tone_refuses_bad_input():
    time, v_i, v_q = quadrature_record([(1.0, 1e6)])
    with pytest.raises(MeasurementError):
        complex_tone(time, v_i, v_q, 0.0, 0, 10)
    with pytest.raises(MeasurementError):
        complex_tone(time, v_i, v_q, 1e6, 0, 2.5)
    with pytest.raises(MeasurementError):
        complex_tone(time, v_i, v_q, 1e6, 0, 40)
    with pytest.raises(MeasurementError):
        complex_tone(time, v_i, v_q[:-1], 1e6, 0, 10)
    bad = v_q.copy()
    bad[7] = np.nan
    with pytest.raises(MeasurementError):
        complex_tone(time, v_i, bad, 1e6, 0, 10)


# IM3
@pytest.mark.parametrize("lower, upper", [(0.005, 0.002), (0.002, 0.005)])
def test_im3_takes_the_larger_product(lower, upper):
    time, v_i, v_q = quadrature_record([(1.0, 1.0e6), (0.5, 1.1e6), (lower, 0.9e6), (upper, 1.2e6)])
    assert im3_dbc(time, v_i, v_q, 1.0e6, 1.1e6, 0, 2) == pytest.approx(-40.0, abs=0.01)
    assert im3_dbc(time, v_i, v_q, 1.1e6, 1.0e6, 0, 2) == pytest.approx(-40.0, abs=0.01)


def test_im3_ignores_products_at_the_wrong_sign():
    components = [(1.0, 1.0e6), (0.5, 1.1e6), (0.005, 0.9e6), (0.002, 1.2e6), (0.05, -0.9e6), (0.05, -1.2e6)]
    time, v_i, v_q = quadrature_record(components)
    assert im3_dbc(time, v_i, v_q, 1.0e6, 1.1e6, 0, 2) == pytest.approx(-40.0, abs=0.01)


def test_im3_of_tones_at_negative_frequency():
    time, v_i, v_q = quadrature_record([(0.5, -1.0e6), (1.0, -1.1e6), (0.005, -1.2e6), (0.05, 1.2e6)])
    assert im3_dbc(time, v_i, v_q, -1.0e6, -1.1e6, 0, 2) == pytest.approx(-40.0, abs=0.01)


def test_im3_refuses_bad_tones():
    time, v_i, v_q = quadrature_record([(1.0, 1.0e6), (0.5, 1.1e6), (0.005, 0.9e6)])
    with pytest.raises(MeasurementError):
        im3_dbc(time, v_i, v_q, 1.0e6, 1.0e6, 0, 2)
    with pytest.raises(MeasurementError):
        im3_dbc(time, v_i, v_q, 1.0e6, 1.3e6, 0, 2)
    with pytest.raises(MeasurementError):
        im3_dbc(time, v_i, v_q, 1.0e6, 1.1e6, 0, 1.5)
    with pytest.raises(MeasurementError):
        im3_dbc(time, v_i, v_q, 0.1e6, 0.2e6, 0, 2)
    with pytest.raises(MeasurementError):
        im3_dbc(time, 0 * v_i, 0 * v_q, 1.0e6, 1.1e6, 0, 2)
