import numpy as np

from .checks import as_complex_series, as_series, increasing, same_length
from .errors import MeasurementError
from .lockin import resample_uniform
from .response import magnitude_db, worst_from_zero


def phasor_pair(v_i, v_q):
    """The I and Q output phasors as complex arrays of one length."""
    v_i = as_complex_series("I phasor", v_i, minimum=1)
    v_q = as_complex_series("Q phasor", v_q, minimum=1)
    same_length("I phasor", v_i, "Q phasor", v_q)
    return v_i, v_q


def positive_sweep(frequency):
    """A sweep of positive, strictly increasing frequencies in Hz."""
    frequency = increasing("frequency", as_series("frequency", frequency))
    if np.any(frequency <= 0):
        raise MeasurementError("frequency must be positive")
    return frequency


def wanted(v_i, v_q):
    """Positive-frequency output under the +f drive, (V_I + jV_Q)/2."""
    v_i, v_q = phasor_pair(v_i, v_q)
    return (v_i + 1j * v_q) / 2


def direct_image(v_i, v_q):
    """Negative-frequency output under the -f drive, conj(V_I - jV_Q)/2."""
    v_i, v_q = phasor_pair(v_i, v_q)
    return np.conj(v_i - 1j * v_q) / 2


def mirror(v_i, v_q):
    """Positive-frequency output under the -f drive; zero for a matched pair."""
    return wanted(v_i, v_q)


def edge(frequency, level, outside, inside, target):
    """Frequency where the level crosses target between two points, linear in dB against frequency."""
    f0, f1 = frequency[outside], frequency[inside]
    y0, y1 = level[outside], level[inside]
    return float(f0 + (target - y0) * (f1 - f0) / (y1 - y0))


def passband(frequency, response):
    """Low edge, high edge, centre and bandwidth in Hz of the band within 3.0103 dB of the peak."""
    frequency = positive_sweep(frequency)
    level = magnitude_db(response)
    same_length("frequency", frequency, "response", level)
    peak = int(np.argmax(level))
    if peak == 0 or peak == level.size - 1:
        raise MeasurementError("the peak lies at an end of the sweep, so the band is not inside it")
    target = level[peak] - 3.0103

    # low edge
    below = np.nonzero(level[:peak] < target)[0]
    if below.size == 0:
        raise MeasurementError("level does not fall 3.0103 dB below the peak on the low side")
    low = edge(frequency, level, below[-1], below[-1] + 1, target)

    # high edge
    above = peak + np.nonzero(level[peak:] < target)[0]
    if above.size == 0:
        raise MeasurementError("level does not fall 3.0103 dB below the peak on the high side")
    high = edge(frequency, level, above[0], above[0] - 1, target)

    return low, high, (low + high) / 2, high - low


def image_rejection_db(frequency, wanted_plus, direct_minus, mirror_minus, at):
    """Wanted gain at `at` against the larger of the direct image and the mirror, in dB.

    Positive when the image is weaker. Magnitudes are interpolated linearly in frequency, since the
    mirror of a matched pair is zero and has no level in dB.
    """
    frequency = positive_sweep(frequency)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")

    # magnitudes at the frequency
    magnitudes = []
    for name, response in (("wanted", wanted_plus), ("direct image", direct_minus), ("mirror", mirror_minus)):
        response = as_complex_series(name, response)
        same_length("frequency", frequency, name, response)
        magnitudes.append(float(np.interp(at, frequency, np.abs(response))))
    gain, direct, mirrored = magnitudes

    image = max(direct, mirrored)
    if gain == 0:
        raise MeasurementError("the wanted response is zero at the frequency asked for")
    if image == 0:
        raise MeasurementError("direct image and mirror are both zero, so the rejection is unbounded")
    return float(20 * np.log10(gain / image))


def channel_match(frequency, h_i, h_q, stop):
    """Worst gain (dB) and phase (degrees) of H_I/H_Q over the sweep up to stop, each with its sign."""
    frequency = positive_sweep(frequency)
    h_i = as_complex_series("I response", h_i)
    h_q = as_complex_series("Q response", h_q)
    same_length("frequency", frequency, "I response", h_i)
    same_length("frequency", frequency, "Q response", h_q)
    inside = frequency <= stop
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two sweep points lie at or below {stop:g} Hz")
    if np.any(h_i[inside] == 0) or np.any(h_q[inside] == 0):
        raise MeasurementError("a channel response is zero, so the ratio is undefined")

    ratio = h_i[inside] / h_q[inside]
    phase = np.degrees(np.angle(ratio))
    phase[phase <= -180] += 360
    gain, _ = worst_from_zero(20 * np.log10(np.abs(ratio)))
    phase, _ = worst_from_zero(phase)
    return gain, phase


def complex_tone(time, v_i, v_q, frequency, start, periods, points_per_period=200):
    """Complex amplitude of v_i + j v_q at a signed frequency, over whole periods from start.

    A negative frequency reads the component turning the other way: I = cos, Q = sin is all at +f.
    """
    if not np.isfinite(frequency) or frequency == 0 or periods < 1 or int(periods) != periods:
        raise MeasurementError("a complex tone needs a nonzero frequency and a whole number of periods")
    time = as_series("time", time)
    v_i = as_series("I record", v_i)
    v_q = as_series("Q record", v_q)
    same_length("time", time, "I record", v_i)
    same_length("time", time, "Q record", v_q)

    stop = start + periods / abs(frequency)
    points = int(periods * points_per_period)
    grid, in_phase = resample_uniform(time, v_i, start, stop, points)
    _, quadrature = resample_uniform(time, v_q, start, stop, points)
    return complex(np.mean((in_phase + 1j * quadrature) * np.exp(-2j * np.pi * frequency * grid)))


def im3_dbc(time, v_i, v_q, f1, f2, start, periods):
    """Larger of the products at 2 f1 - f2 and 2 f2 - f1 against the smaller tone, in dBc.

    Frequencies are signed, so a product on the other side of zero is not counted. The window is
    `periods` periods of |f2 - f1|, and each tone and product must fill it with whole periods.
    """
    if f1 == f2:
        raise MeasurementError("the two tones must differ in frequency")
    if periods < 1 or int(periods) != periods:
        raise MeasurementError("the window needs a whole number of periods of the tone spacing")
    spacing = abs(f2 - f1)

    # tones and products over one window
    amplitudes = []
    for frequency in (f1, f2, 2 * f1 - f2, 2 * f2 - f1):
        cycles = periods * abs(frequency) / spacing
        whole = round(cycles)
        if whole == 0:
            raise MeasurementError(f"a tone or product falls at zero frequency ({frequency:g} Hz)")
        if abs(cycles - whole) > 1e-6 * whole:
            raise MeasurementError(f"{frequency:g} Hz does not run a whole number of periods in the window")
        amplitudes.append(abs(complex_tone(time, v_i, v_q, frequency, start, whole)))

    tone = min(amplitudes[:2])
    product = max(amplitudes[2:])
    if tone == 0:
        raise MeasurementError("a tone has zero amplitude")
    if product == 0:
        raise MeasurementError("both products are exactly zero; the record is too short or quantised")
    return float(20 * np.log10(product / tone))
