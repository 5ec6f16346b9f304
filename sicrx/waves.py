"""Waveform files written by ngspice and the baseband vector arithmetic."""

import math
import os
import sys

import numpy as np

F_LO = 400e6


class MeasurementError(RuntimeError):
    """A figure cannot be measured from what the simulator wrote."""


def read_wrdata(path):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2 or header[0] != "time":
            raise MeasurementError(f"{path}: no wrdata header with a time column")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasurementError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(header)}


def window_integral(time, value, start, stop, weight=None):
    """Trapezoidal integral of a sampled waveform over [start, stop], interpolated at both ends.

    weight, a function of time, multiplies the interpolated samples (a Fourier kernel, say).
    The caller checks that the window lies inside the run.
    """
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, value)
    if weight is not None:
        samples = samples * weight(points)
    return np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points))


def window_mean(time, value, start, stop):
    """Time average of a sampled waveform over [start, stop]."""
    if not stop > start:
        raise MeasurementError(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} lies outside the run")
    return window_integral(time, value, start, stop) / (stop - start)


def cycles_window(end, cycles=16, period=1.0 / F_LO):
    """The window of a whole number of LO cycles that ends at end."""
    if cycles < 16:
        raise MeasurementError("the baseband vector needs at least 16 LO cycles")
    return end - cycles * period, end


def differential_vector(waves, start, stop):
    """Mean I and Q differential outputs over a window, as a complex number."""
    i_axis = window_mean(waves["time"], waves["v(out_ip)"] - waves["v(out_in)"], start, stop)
    q_axis = window_mean(waves["time"], waves["v(out_qp)"] - waves["v(out_qn)"], start, stop)
    return complex(i_axis, q_axis)


def cancellation_db(vector_zero, vector_calibrated):
    """20 log10 of the code-zero vector over the calibrated one."""
    if abs(vector_calibrated) == 0:
        raise MeasurementError("calibrated vector is exactly zero")
    if abs(vector_zero) == 0:
        raise MeasurementError("code-zero vector is exactly zero")
    return 20 * math.log10(abs(vector_zero) / abs(vector_calibrated))


def first_rise(time, value, threshold, after=0.0):
    """Time at which value first crosses threshold upward after a given time."""
    index = np.nonzero((time[1:] > after) & (value[:-1] < threshold) & (value[1:] >= threshold))[0]
    if len(index) == 0:
        raise MeasurementError("no rising crossing found")
    k = index[0]
    return time[k] + (threshold - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k])


def pulse_centre(time, value, threshold, after):
    """Midpoint of the first pulse above threshold that starts after a given time."""
    rise = first_rise(time, value, threshold, after=after)
    fall = first_rise(time, -value, -threshold, after=rise)
    return 0.5 * (rise + fall)


# largest allowed difference between a bench carrier's held phase and the mean centre of lo_tx's pulses:
# the architecture's budget for lo_tx against lo0. lo_tx moves by about half a degree when the replica
# comes on at full level, and one pulse's crossings read within about 0.5 degree.
CARRIER_TOLERANCE_DEG = 1.0


def check_carrier_phase(time, lo_tx, held_cos, held_sin, supply, after, what):
    """The held carrier's phase error against the 16 lo_tx pulses after a given time; fail past the
    tolerance, naming what was measured."""
    error = carrier_phase_error_deg(time, lo_tx, held_cos, held_sin, supply, after, pulses=16)
    if abs(error) > CARRIER_TOLERANCE_DEG:
        raise MeasurementError(f"{what}: the held carrier phase is {error:.2f} deg off lo_tx's pulse centre "
                               f"at the end of the run")
    return error


def carrier_phase_error_deg(time, lo_tx, held_cos, held_sin, supply, after, pulses=8):
    """The bench carrier's held phase against the mean centre of the lo_tx pulses that start after a given
    time, in degrees of the LO, wrapped to +-180. The carrier is cos(2 pi f t) held_cos + sin(2 pi f t)
    held_sin, so it peaks where 2 pi f t equals the held angle. The centres are averaged over several
    pulses, because each one's half-supply crossings are interpolated between written points."""
    phasor = 0j
    start = after
    for _ in range(pulses):
        centre = pulse_centre(time, lo_tx, supply / 2, start)
        phasor += np.exp(2j * math.pi * ((F_LO * centre) % 1.0))
        start = centre + 0.5 / F_LO
    index = min(np.searchsorted(time, centre), len(time) - 1)
    held = math.degrees(math.atan2(held_sin[index], held_cos[index]))
    wanted = math.degrees(np.angle(phasor))
    return (held - wanted + 180.0) % 360.0 - 180.0


def code_value(levels, supply):
    """Signed code from sign and magnitude bits (sign first, then MSB to LSB) sampled as voltages."""
    bits = [level > supply / 2 for level in levels]
    magnitude = 0
    for bit in bits[1:]:
        magnitude = 2 * magnitude + int(bit)
    return -magnitude if bits[0] else magnitude


def emit(name, value):
    """Print one figure the way the sign-off tool reads it."""
    print(f"{name} = {value:.6g}", flush=True)


def run_post(bench, file_name, measure):
    """Measure one run folder and print its figures; exit status 1 when a figure cannot be made."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, file_name)
    print(f"{bench}: reading {path}", flush=True)
    try:
        figures = measure(path)
    except MeasurementError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"{bench}: {path} has no column {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        emit(name, value)
    return 0
