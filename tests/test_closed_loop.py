import numpy as np
import pytest

from sicrx.closed_loop import CODE_I, CODE_Q, LOW_LEVEL, measure
from sicrx.waves import MeasurementError

SUPPLY = 1.8
T_ON, T_FULL, T_DONE, T_OFF, T_STOP = 85e-9, 210e-9, 1640e-9, 1780e-9, 1910e-9
T_TRIAL = 400e-9


def run(zero, calibrated, code_i=(1, 1, 0, 0, 0, 1), code_q=(0, 0, 1, 1, 0, 0), ripple=(0.44, 0.46),
        clip=1.0, lo_tx_lead=0.0, carrier_error=0.0, decisions=24):
    """Synthetic run: transmitter on at 85 ns 10 dB low, full level and enable at 210 ns, done at 1640 ns,
    transmitter off at 1780 ns.  clip scales the full-level code-zero vector."""
    time = np.arange(0, T_STOP, 0.125e-9)
    on = (time >= T_ON) & (time < T_OFF)
    full = time >= T_FULL
    calibrating = time >= T_DONE
    level = np.where(full, 1.0, LOW_LEVEL)
    offset = complex(0.02, -0.01)
    vector = np.where(on, np.where(calibrating, calibrated, zero * level * np.where(full, clip, 1.0)), 0) + offset
    # first trial at 400 ns: the I output steps by -0.5 V with a 5 ns time constant
    trial = (time >= T_TRIAL) & ~calibrating
    vector = vector - np.where(trial, 0.5 * (1 - np.exp(-(time - T_TRIAL) / 5e-9)), 0)
    carrier = 0.05 * np.sin(2 * np.pi * 400e6 * time)
    # 20 points an LO period, counted in whole points so that no edge falls on a rounding error
    point = np.arange(len(time))
    lo0 = np.where(point % 20 < 5, SUPPLY, 0.0)
    lo_tx = np.where((point + round(lo_tx_lead / 0.125e-9)) % 20 < 5, SUPPLY, 0.0)
    waves = {
        "time": time,
        "v(out_ip)": 0.8 + vector.real / 2 + carrier,
        "v(out_in)": 0.8 - vector.real / 2 + carrier,
        "v(out_qp)": 0.8 + vector.imag / 2,
        "v(out_qn)": 0.8 - vector.imag / 2,
        "v(en)": on.astype(float),
        "v(lvl)": level,
        "v(cal_en)": np.where(time >= T_FULL, SUPPLY, 0.0),
        "v(done)": np.where(calibrating, SUPPLY, 0.0),
        "v(fail)": np.zeros_like(time),
        "v(vref)": np.where(np.arange(len(time)) % 2 == 0, *ripple),
        "i(vdd)": np.full_like(time, -10e-3),
        "v(lo_tx)": lo_tx,
        "v(xdut.xcore.lo0)": lo0,
        # the carrier held on lo_tx's pulse centre, 2 of 20 points into the period less the lead
        "v(hc)": np.full_like(time, np.cos(2 * np.pi * (2 / 20 - lo_tx_lead * 400e6) + carrier_error)),
        "v(hs)": np.full_like(time, np.sin(2 * np.pi * (2 / 20 - lo_tx_lead * 400e6) + carrier_error)),
    }
    # the comparators fire 60 ns after the first trial and every 50 ns after that
    fired = np.zeros(len(time), dtype=bool)
    for decision in range(decisions):
        fire = T_TRIAL + 60e-9 + 50e-9 * decision
        fired |= (time >= fire) & (time < fire + 10e-9)
    waves["v(cmp_clk)"] = np.where(fired, SUPPLY, 0.0)
    searching = time >= T_TRIAL + 80e-9
    first_trial = (time >= T_TRIAL) & ~searching
    for name, bit in zip(CODE_I, code_i):
        waves[name] = np.where(searching, SUPPLY * bit, 0.0)
    waves["v(ci4)"] = np.where(first_trial, SUPPLY, waves["v(ci4)"])
    waves["v(half)"] = np.where(first_trial, SUPPLY, 0.0)
    for name, bit in zip(CODE_Q, code_q):
        waves[name] = np.where(searching, SUPPLY * bit, 0.0)
    return waves


def test_known_cancellation():
    figures = measure(run(complex(0.4, 0.4), complex(0.004, -0.004)), SUPPLY)
    assert figures["cancel_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["residue_mv"] == pytest.approx(1e3 * abs(complex(0.004, -0.004)), rel=1e-3)


def test_offsets_are_removed_with_the_transmitter_off_runs():
    figures = measure(run(complex(0.2, 0.0), complex(0.02, 0.0)), SUPPLY)
    assert figures["vector_zero_mv"] == pytest.approx(200.0, rel=1e-3)
    assert figures["cancel_db"] == pytest.approx(20.0, abs=0.01)


def test_code_zero_vector_is_the_low_level_one_scaled():
    clipped = measure(run(complex(0.6, 0.6), complex(0.006, 0.0), clip=0.8), SUPPLY)
    assert clipped["vector_zero_mv"] == pytest.approx(1e3 * abs(complex(0.6, 0.6)), rel=1e-3)


def test_codes_sign_and_magnitude():
    figures = measure(run(1, 0.1), SUPPLY)
    assert figures["code_i"] == -17
    assert figures["code_q"] == 12


def test_ripple_time_and_power():
    low_first = measure(run(1, 0.1, ripple=(0.44, 0.46)), SUPPLY)
    high_first = measure(run(1, 0.1, ripple=(0.46, 0.44)), SUPPLY)
    assert low_first["vref_ripple_mv"] == pytest.approx(20.0)
    assert high_first["vref_ripple_mv"] == pytest.approx(20.0)
    assert low_first["vref_mean_mv"] == pytest.approx(450.0, abs=0.1)
    assert low_first["cal_time_us"] == pytest.approx(1.43, abs=0.001)
    assert low_first["power_mw"] == pytest.approx(18.0)


def test_lo_tx_offset_sign():
    # lo_tx 250 ps early is 36 degrees ahead, reported as negative
    figures = measure(run(1, 0.1, lo_tx_lead=250e-12), SUPPLY)
    assert figures["lotx_offset_deg"] == pytest.approx(-36.0, abs=0.1)
    assert measure(run(1, 0.1), SUPPLY)["lotx_offset_deg"] == pytest.approx(0.0, abs=0.1)


def test_a_carrier_off_lo_tx_fails():
    with pytest.raises(MeasurementError):
        measure(run(1, 0.1, carrier_error=np.radians(2.0)), SUPPLY)
    assert abs(measure(run(1, 0.1, carrier_error=np.radians(0.2)), SUPPLY)["carrier_error_deg"] - 0.2) < 0.05


def test_done_missing_fails():
    waves = run(1, 0.1)
    waves["v(done)"][:] = 0
    with pytest.raises(MeasurementError):
        measure(waves, SUPPLY)


def test_code_must_be_zero_in_the_code_zero_window():
    waves = run(1, 0.1)
    waves["v(ci0)"][:] = SUPPLY
    with pytest.raises(MeasurementError):
        measure(waves, SUPPLY)


def test_operating_point_outside_its_window_fails():
    waves = run(1, 0.1)
    waves["v(vref)"][0] = 0.2
    with pytest.raises(MeasurementError):
        measure(waves, SUPPLY)


def test_step_settling_to_a_quarter_lsb():
    # a quarter LSB is 1/62 of the MSB step: ln(62) time constants of 5 ns
    figures = measure(run(1, 0.1), SUPPLY)
    assert figures["step_settle_ns"] == pytest.approx(5 * np.log(62), abs=0.3)


def test_passes_from_the_comparator_clocks():
    assert measure(run(1, 0.1), SUPPLY)["passes"] == 2
    assert measure(run(1, 0.1, decisions=12), SUPPLY)["passes"] == 1
    with pytest.raises(MeasurementError):
        measure(run(1, 0.1, decisions=18), SUPPLY)
