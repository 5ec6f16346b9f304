import numpy as np
import pytest

from sicrx.startup import measure
from sicrx.waves import MeasurementError

SUPPLY = 1.8
NODES = ["bias_i", "bias_q"]
PMOS = ["xvr", "xti", "xtq"]


def settling(time, final, start, tau):
    return np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


def run(vref_tau=20e-9, cm_final=0.8):
    time = np.arange(0, 800e-9, 0.1e-9)
    waves = {"time": time, "v(vref)": settling(time, 0.45, 20e-9, vref_tau)}
    for name in ("v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)"):
        waves[name] = settling(time, cm_final, 30e-9, 10e-9)
    for node in NODES:
        waves[f"v(xdut.xcore.{node})"] = settling(time, 0.8, 20e-9, 5e-9)
    for node in PMOS:
        waves[f"v(xdut.xcore.{node}.xcore.pbias)"] = SUPPLY - settling(time, 0.65, 20e-9, 5e-9)
    return waves


def test_settling_times_of_a_known_response():
    figures = measure(run(), SUPPLY)
    assert figures["started"] == 1
    # vref enters 0.40 V at 20 ns + 20 ns ln(9), and 2% of 0.45 V at 20 ns + 20 ns ln(50)
    assert figures["vref_window_ns"] == pytest.approx(20 + 20 * np.log(9), abs=0.2)
    assert figures["vref_settled_ns"] == pytest.approx(20 + 20 * np.log(50), abs=0.2)
    assert figures["vref_mean_mv"] == pytest.approx(450, abs=0.5)
    assert figures["settled_ns"] == pytest.approx(20 + 20 * np.log(50), abs=0.2)


def test_the_slowest_line_sets_the_settling_time():
    fast = measure(run(vref_tau=5e-9), SUPPLY)
    slow = measure(run(vref_tau=40e-9), SUPPLY)
    assert slow["settled_ns"] > fast["settled_ns"]
    assert slow["settled_ns"] == pytest.approx(20 + 40 * np.log(50), abs=0.3)


def test_a_line_outside_its_window_is_not_started():
    assert measure(run(cm_final=1.2), SUPPLY)["started"] == 0
    assert measure(run(vref_tau=300e-9), SUPPLY)["started"] == 0


def test_missing_line_fails():
    waves = run()
    del waves["v(xdut.xcore.xtq.xcore.pbias)"]
    with pytest.raises(KeyError):
        measure(waves, SUPPLY)


def test_short_run_fails():
    waves = {name: value[:3000] for name, value in run().items()}
    with pytest.raises(MeasurementError):
        measure(waves, SUPPLY)
