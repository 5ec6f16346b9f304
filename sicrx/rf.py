"""Conversion gain and S11 from one period of the offset tone."""

import math
import os
import sys

import numpy as np

from sicrx.operating import check_operating_point
from sicrx.waves import MeasurementError, read_wrdata, run_post, window_integral

OFFSET = 2e6
START = 80e-9
R_SOURCE = 50.0


def phasor(time, value, frequency, start, stop):
    """Fourier component of a sampled waveform over [start, stop], trapezoidal."""
    if start < time[0] or stop > time[-1] + 1e-15:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} lies outside the run")
    kernel = lambda points: np.exp(-2j * math.pi * frequency * points)
    return 2 * window_integral(time, value, start, stop, kernel) / (stop - start)


def measure(waves, f_lo):
    """Conversion gain and S11 in dB."""
    time = waves["time"]
    check_operating_point(waves["v(vref)"][0], {
        "out_i": 0.5 * (waves["v(out_ip)"][0] + waves["v(out_in)"][0]),
        "out_q": 0.5 * (waves["v(out_qp)"][0] + waves["v(out_qn)"][0]),
    })
    stop = START + 1 / OFFSET
    rf_frequency = f_lo + OFFSET
    voltage = phasor(time, waves["v(rf)"], rf_frequency, START, stop)
    current = phasor(time, waves["i(vsense)"], rf_frequency, START, stop)
    baseband = phasor(time, waves["v(out_ip)"] - waves["v(out_in)"], OFFSET, START, stop)
    if abs(voltage) == 0:
        raise MeasurementError("no tone at the RF port")
    gamma = (voltage - R_SOURCE * current) / (voltage + R_SOURCE * current)
    return {
        "gain_db": 20 * math.log10(abs(baseband) / abs(voltage)),
        "s11_db": 20 * math.log10(abs(gamma)),
    }


def main():
    f_lo = float(os.environ.get("SIGNOFF_FLO", "400e6"))
    return run_post("rf", "rf.dat", lambda path: measure(read_wrdata(path), f_lo))


if __name__ == "__main__":
    sys.exit(main())
