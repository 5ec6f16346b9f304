import math

import numpy as np
import pytest

from sicrx.rf import measure
from sicrx.waves import MeasurementError

F_LO = 400e6


def tone_run(impedance=75.0, gain=10.0, current_sign=1.0):
    time = np.linspace(0, 950e-9, 19001)
    frequency = F_LO + 2e6
    voltage = 3e-3 * np.cos(2 * math.pi * frequency * time + 0.3)
    baseband = gain * 3e-3 * np.cos(2 * math.pi * 2e6 * time - 1.1)
    return {
        "time": time,
        "v(rf)": 0.45 + voltage + 0.2 * np.cos(2 * math.pi * F_LO * time),
        "i(vsense)": current_sign * voltage / impedance,
        "v(out_ip)": 0.8 + baseband / 2,
        "v(out_in)": 0.8 - baseband / 2,
        "v(out_qp)": 0.8 + 0 * time,
        "v(out_qn)": 0.8 + 0 * time,
        "v(vref)": 0.45 + 0 * time,
    }


def test_gain_and_match():
    figures = measure(tone_run(), F_LO)
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(25 / 125), abs=0.01)


def test_current_sign_matters():
    figures = measure(tone_run(current_sign=-1.0), F_LO)
    assert figures["s11_db"] == pytest.approx(-20 * math.log10(25 / 125), abs=0.01)


def test_short_run_fails():
    waves = tone_run()
    waves = {name: value[:2000] for name, value in waves.items()}
    with pytest.raises(MeasurementError):
        measure(waves, F_LO)


def test_operating_point_outside_its_window_fails():
    waves = tone_run()
    waves["v(out_ip)"] = waves["v(out_ip)"] + 0.5
    with pytest.raises(MeasurementError):
        measure(waves, F_LO)
