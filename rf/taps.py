# ==============================================================================
# rf/taps.py  --  model parameters of one gain-cell tap
# ==============================================================================

import numpy as np
from scipy.optimize import least_squares

from rf.common import MeasurementError

# Input amplitude, in units of Vx, at which the fundamental of tanh(v/Vx) falls 1 dB
# below its small-signal value (Fourier integral of tanh(a sin t), solved for 1 dB).
TANH_1DB = 0.712697

# A cascode tap is unilateral: y12 above this share of y21 means the ports are swapped.
UNILATERAL = 0.1

# The transconductance's fit may miss a measured point by this share at most.
GM_FIT = 0.03


# ------------------------------------------------------------------------------
# Input network
# ------------------------------------------------------------------------------

def divider_impedance(freq, r1, cdiv):
    """The series arm: Cdiv with R1 across it."""
    return 1 / (1 / r1 + 2j * np.pi * freq * cdiv)


def transistor_input(freq, y11, r1, cdiv, r3, cpad):
    """What the transistor presents at x, from y11 at b less the divider, feed and pad.

    Returns the transistor's admittance at x and the impedance from x to ground.
    """
    z_x = 1 / y11 - divider_impedance(freq, r1, cdiv)
    return 1 / z_x - 1 / r3 - 2j * np.pi * freq * cpad, z_x


def lead_lag(freq, tz, tp, tau):
    """The cell's transconductance over its low-frequency value: the emitter bypass as a
    zero tz and pole tp, the excess phase as a pole tau."""
    omega = 2 * np.pi * np.asarray(freq, float)
    return (1 + 1j * omega * tz) / (1 + 1j * omega * tp) / (1 + 1j * omega * tau)


def base_to_drive(freq, z_x, r1, cdiv, rb, cin, tz=0.0, tp=0.0, tau=0.0):
    """v(d)/v(b): the divider, r_b into C_in, then the zero and pole and the lag."""
    omega = 2 * np.pi * freq
    divided = z_x / (divider_impedance(freq, r1, cdiv) + z_x)
    return divided / (1 + 1j * omega * cin * rb) * lead_lag(freq, tz, tp, tau)


# ------------------------------------------------------------------------------
# Small-signal parameters
# ------------------------------------------------------------------------------

def pick(freq, values, at, what):
    """The value at frequency at, which must be one of the measured points."""
    index = np.nonzero(np.isclose(freq, at, rtol=1e-6))[0]
    if index.size != 1:
        raise MeasurementError(f"{what}: no point at {at:g} Hz among the {len(freq)} measured")
    return values[index[0]]


def fit_tap(freq, y, divider, low=1e9, at=20e9):
    """gm, tz, tp, tau, C_in, r_b, g_in, g_o and C_o of a tap from its Y-matrices.

    y[k] is the 2x2 Y-matrix from b (port 1) to c (port 2) at freq[k]; divider holds the
    tap's r1, cdiv, r3 and cpad. g_in is read at low, where C_in's branch is still
    reactive, r_b, C_in, g_o and C_o at at, the frequency the model is compared at, and
    the transconductance is fitted over every point from low up.
    """
    freq = np.asarray(freq, float)
    y = np.asarray(y, complex)
    if y.shape != (len(freq), 2, 2):
        raise MeasurementError(f"the Y-matrices have shape {y.shape}, not ({len(freq)}, 2, 2)")
    if not np.all(np.isfinite(y)):
        raise MeasurementError("the Y-matrices hold nan or inf values")
    r1, cdiv, r3, cpad = (divider[name] for name in ("r1", "cdiv", "r3", "cpad"))
    omega = 2 * np.pi * at

    # direction and sign
    y21 = pick(freq, y[:, 1, 0], at, "y21")
    y12 = pick(freq, y[:, 0, 1], at, "y12")
    if abs(y12) > UNILATERAL * abs(y21):
        raise MeasurementError(f"|y12| is {abs(y12):.3g} S against |y21| {abs(y21):.3g} S: "
                               "the tap is not driven from b to c, so its ports are swapped")
    if pick(freq, y[:, 1, 0], low, "y21").real <= 0:
        raise MeasurementError(f"y21 at {low:g} Hz has a real part of {pick(freq, y[:, 1, 0], low, 'y21').real:.3g} S: "
                               "a collector current that falls as the base rises, so a sign is swapped")

    # input: g_in below, r_b and C_in at the comparison frequency
    # C_in's branch still adds (w C_in)^2 r_b to the real part at low: two passes remove it.
    # A degenerated HBT's input resistance turns negative with frequency as its emitter
    # capacitor takes over; where that outweighs r_b or g_in, the value is taken as 0
    # (floored). Both are small beside the feed R3.
    y_low, _ = transistor_input(low, pick(freq, y[:, 0, 0], low, "y11"), r1, cdiv, r3, cpad)
    y_at, z_x = transistor_input(at, pick(freq, y[:, 0, 0], at, "y11"), r1, cdiv, r3, cpad)
    gin = max(y_low.real, 0.0)
    for _ in range(2):
        branch = 1 / (y_at - gin)
        rb = max(branch.real, 0.0)
        cin = -1 / (omega * branch.imag)
        below = (y_low - 1 / (rb + 1 / (2j * np.pi * low * cin))).real
        gin = max(below, 0.0)
    floored = [name for name, value in (("r_b", branch.real), ("g_in", below)) if value < 0]

    # transconductance over the band: gm, zero, pole and lag by least squares
    band = (freq >= low * (1 - 1e-6)) & (freq <= freq.max())
    _, z_band = transistor_input(freq[band], y[band, 0, 0], r1, cdiv, r3, cpad)
    measured = y[band, 1, 0] / base_to_drive(freq[band], z_band, r1, cdiv, rb, cin)
    gm, tz, tp, tau = fit_transconductance(freq[band], measured)

    # output
    y22 = pick(freq, y[:, 1, 1], at, "y22")
    parameters = {"gm": gm, "tz": tz, "tp": tp, "tau": tau, "cin": cin, "rb": rb, "gin": gin,
                  "go": y22.real, "co": y22.imag / omega}
    for name in ("gm", "cin", "go", "co"):
        if not parameters[name] > 0:
            raise MeasurementError(f"{name} came out as {parameters[name]:.3g}, not positive")
    parameters["drive"] = complex(base_to_drive(at, z_x, r1, cdiv, rb, cin, tz, tp, tau))
    parameters["floored"] = floored
    return parameters


def fit_transconductance(freq, measured):
    """gm, tz, tp and tau of gm * lead_lag(f) against measured, in relative error.

    The start is fixed, so the fit is the same on every run; the two poles are
    interchangeable, and the larger is reported as tp.
    """
    if len(freq) < 4:
        raise MeasurementError(f"the transconductance needs four or more frequencies, not {len(freq)}")
    scale = abs(measured[0])

    def error(x):
        relative = x[0] * scale * lead_lag(freq, *(x[1:] * 1e-12)) / measured - 1
        return np.concatenate([relative.real, relative.imag])

    solution = least_squares(error, [1.0, 3.0, 2.0, 1.0], bounds=([0, 0, 0, 0], [np.inf] * 4), xtol=1e-12)
    worst = np.max(np.abs(error(solution.x)))
    if not solution.success or worst > GM_FIT:
        raise MeasurementError(f"gm, a zero and two poles miss the measured transconductance by {worst:.1%}")
    gm, tz, first, second = solution.x[0] * scale, *(solution.x[1:] * 1e-12)
    return gm, tz, max(first, second), min(first, second)


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------

def fundamental(time, values, freq, start, stop):
    """Complex amplitude of the component at freq in values from start to stop, whole periods.

    The samples are interpolated onto an even grid first, since ngspice's time points
    fall where its step control puts them. The phase is referred to a sine.
    """
    time = np.asarray(time, float)
    periods = (stop - start) * freq
    if periods < 1 - 1e-6 or abs(periods - round(periods)) > 1e-3:
        raise MeasurementError(f"the window holds {periods:.4g} periods of {freq:g} Hz, not a whole number")
    if time.size < 2 or start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasurementError(f"the window {start:g} to {stop:g} s is not inside the samples")
    grid = np.linspace(start, stop, 200 * round(periods) + 1)
    samples = np.interp(grid, time, values)
    phase = 2 * np.pi * freq * grid
    cosine = np.trapezoid(samples * np.cos(phase), grid)
    sine = np.trapezoid(samples * np.sin(phase), grid)
    return 2 * (sine + 1j * cosine) / (stop - start)


def compression_amplitude(amplitude, gain):
    """Drive amplitude at which |gain| falls 1 dB below its value at the smallest drive."""
    amplitude = np.asarray(amplitude, float)
    gain = np.abs(np.asarray(gain, complex))
    if len(amplitude) < 4 or len(gain) != len(amplitude):
        raise MeasurementError(f"a drive sweep needs four or more points with a gain each, not {len(amplitude)}")
    if np.any(np.diff(amplitude) <= 0) or amplitude[0] <= 0:
        raise MeasurementError("the drive amplitudes must be positive and increasing")
    drop = 20 * np.log10(gain / gain[0])
    beyond = np.nonzero(drop <= -1)[0]
    if beyond.size == 0:
        raise MeasurementError(f"the gain falls only {-drop.min():.2f} dB up to {amplitude[-1]:g} V: no 1 dB point")
    k = beyond[0]
    share = (-1 - drop[k - 1]) / (drop[k] - drop[k - 1])
    return float(10 ** (np.log10(amplitude[k - 1]) + share * np.log10(amplitude[k] / amplitude[k - 1])))


def tanh_vx(compression, drive):
    """Vx of the tanh cell that compresses at the same drive, seen at d through drive = v(d)/v(b)."""
    return abs(drive) * compression / TANH_1DB
