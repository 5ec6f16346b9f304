"""Figures of the closed-loop calibration run."""

import os
import sys

import numpy as np

from sicrx.operating import check_operating_point
from sicrx.waves import (F_LO, MeasurementError, cancellation_db, check_carrier_phase, code_value,
                         cycles_window, differential_vector, first_rise, pulse_centre, read_wrdata, run_post,
                         window_mean)

SETTLE = 80e-9
# the differential outputs settle within 40 ns of the LO's start from the operating point
LO_START_SETTLE = 40e-9
GUARD = 1e-9
# the transmitter runs 10 dB low in the FSM's start wait, until it steps to full level
LOW_LEVEL = 10 ** (-10 / 20)
# a sign and five magnitude trials on each axis
DECISIONS_PER_PASS = 12
CODE_I = ["v(si)", "v(ci4)", "v(ci3)", "v(ci2)", "v(ci1)", "v(ci0)"]
CODE_Q = ["v(sq)", "v(cq4)", "v(cq3)", "v(cq2)", "v(cq1)", "v(cq0)"]


def schedule(waves, supply):
    """Event times of the run: transmitter on, full level with the enable, done, transmitter off."""
    time = waves["time"]
    enable = waves["v(en)"]
    tx_on = first_rise(time, enable, 0.5)
    full = first_rise(time, waves["v(lvl)"], 0.5 * (1 + LOW_LEVEL), after=tx_on)
    tx_off = first_rise(time, -enable, -0.5, after=tx_on)
    cal_en = first_rise(time, waves["v(cal_en)"], supply / 2)
    done = first_rise(time, waves["v(done)"], supply / 2, after=cal_en)
    if not (abs(cal_en - full) < SETTLE / 4 and tx_on < full < done < tx_off):
        raise MeasurementError("events out of order: transmitter on, full level with the enable, done, transmitter off")
    return tx_on, full, cal_en, done, tx_off


def lo_tx_offset_deg(waves, supply, after):
    """lo_tx's pulse centre against lo0's window centre at the switches, in degrees of the LO."""
    time = waves["time"]
    tx = pulse_centre(time, waves["v(lo_tx)"], supply / 2, after)
    lo0 = pulse_centre(time, waves["v(xdut.xcore.lo0)"], supply / 2, tx - 0.5 / F_LO)
    return 360 * F_LO * (tx - lo0)


def step_settle_ns(waves, supply, cal_en):
    """Time from the I axis's first trial (code 0 to the MSB) until the output stays within a quarter
    LSB of the level that it holds over the four LO cycles before the comparators fire on it."""
    time = waves["time"]
    first = first_rise(time, waves["v(ci4)"], supply / 2, after=cal_en)
    fire = first_rise(time, waves["v(cmp_clk)"], supply / 2, after=first)
    output = waves["v(out_ip)"] - waves["v(out_in)"]
    before = output[np.searchsorted(time, first) - 1]
    final = window_mean(time, output, fire - 4 / F_LO, fire)
    # the MSB trial moves the output by 15.5 LSB, so a quarter LSB is 1/62 of the step
    band = abs(final - before) / 62
    span = (time >= first) & (time < fire)
    outside = np.nonzero(span & (np.abs(output - final) > band))[0]
    if len(outside) == 0:
        return 0.0
    return 1e9 * (time[outside[-1]] - first)


def passes_run(waves, supply, cal_en, done):
    """Calibration passes, from the comparator clocks between the enable and done (12 a pass)."""
    time = waves["time"]
    high = waves["v(cmp_clk)"] > supply / 2
    inside = (time[1:] > cal_en) & (time[1:] < done)
    decisions = int(np.count_nonzero(inside & high[1:] & ~high[:-1]))
    if decisions == 0 or decisions % DECISIONS_PER_PASS:
        raise MeasurementError(f"{decisions} comparator clocks in the calibration, not whole passes")
    return decisions // DECISIONS_PER_PASS


def operating_point(waves):
    """vref and the output common modes at time zero, checked against their windows."""
    vref = waves["v(vref)"][0]
    common_modes = {
        "out_i": 0.5 * (waves["v(out_ip)"][0] + waves["v(out_in)"][0]),
        "out_q": 0.5 * (waves["v(out_qp)"][0] + waves["v(out_qn)"][0]),
    }
    check_operating_point(vref, common_modes)
    return vref, common_modes


def measure(waves, supply):
    """All figures of one run, as a dict."""
    time = waves["time"]
    vref_op, common_modes = operating_point(waves)
    tx_on, full, cal_en, done, tx_off = schedule(waves, supply)

    windows = {
        "off0": cycles_window(tx_on - GUARD),
        "low0": cycles_window(full - GUARD),
        "onc": cycles_window(tx_off - GUARD),
        "offc": cycles_window(time[-1]),
    }
    settled_after = {"off0": (0.0, LO_START_SETTLE), "low0": (tx_on, SETTLE), "onc": (done, SETTLE),
                     "offc": (tx_off, SETTLE)}
    for name, (event, settle) in settled_after.items():
        if windows[name][0] < event + settle:
            raise MeasurementError(f"window {name} starts {1e9 * (windows[name][0] - event):.0f} ns after its event")

    # the code-zero vectors are taken with the codes still at zero
    for name in ("off0", "low0"):
        before = np.searchsorted(time, windows[name][1])
        if any(waves[bit][before] > supply / 2 for bit in CODE_I + CODE_Q + ["v(half)"]):
            raise MeasurementError(f"the code is not zero at the end of window {name}")

    vectors = {name: differential_vector(waves, *window) for name, window in windows.items()}
    zero = (vectors["low0"] - vectors["off0"]) / LOW_LEVEL
    calibrated = vectors["onc"] - vectors["offc"]

    end = np.searchsorted(time, windows["onc"][1]) - 1
    code_i = code_value([waves[name][end] for name in CODE_I], supply)
    code_q = code_value([waves[name][end] for name in CODE_Q], supply)

    inside = (time >= windows["onc"][0]) & (time <= windows["onc"][1])
    vref = waves["v(vref)"][inside]
    current = window_mean(time, waves["i(vdd)"], *windows["onc"])

    carrier_error = check_carrier_phase(time, waves["v(lo_tx)"], waves["v(hc)"], waves["v(hs)"], supply,
                                        windows["offc"][0] - 2 / F_LO, "the transmitter")

    return {
        "cancel_db": cancellation_db(zero, calibrated),
        "vector_zero_mv": 1e3 * abs(zero),
        "residue_mv": 1e3 * abs(calibrated),
        "code_i": code_i,
        "code_q": code_q,
        "cal_time_us": 1e6 * (done - cal_en),
        "passes": passes_run(waves, supply, cal_en, done),
        "step_settle_ns": step_settle_ns(waves, supply, cal_en),
        "fail": float(waves["v(fail)"][end] > supply / 2),
        "vref_op_mv": 1e3 * vref_op,
        "cm_op_i_mv": 1e3 * common_modes["out_i"],
        "cm_op_q_mv": 1e3 * common_modes["out_q"],
        "vref_mean_mv": 1e3 * window_mean(time, waves["v(vref)"], *windows["onc"]),
        "vref_ripple_mv": 1e3 * (vref.max() - vref.min()),
        "power_mw": -1e3 * current * supply,
        "lotx_offset_deg": lo_tx_offset_deg(waves, supply, windows["onc"][0]),
        "carrier_error_deg": carrier_error,
    }


def main():
    supply = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    return run_post("closed_loop", "closed_loop.dat", lambda path: measure(read_wrdata(path), supply))


if __name__ == "__main__":
    sys.exit(main())
