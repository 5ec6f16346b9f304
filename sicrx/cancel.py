"""Cancellation on transistors at the code that the stand-in's calibration finds at this corner."""

import cmath
import math
import os
import re
import subprocess
import sys

from sicrx import frontend
from sicrx.codemap import fit_axis, model, transimpedance
from sicrx.frontend import Run, Segment, segment_value
from sicrx.waves import MeasurementError, cancellation_db

BENCH = "cancel"
RANGE = 0.75
THETA = 45.0
LEAK_DBM = -10.0 + 20 * math.log10(RANGE)
# the code-zero vector is taken with the whole transmitter 10 dB low and scaled, because at full
# level it clips the TIA at ss_cold
LOW_DB = -10.0
LOW = 10 ** (LOW_DB / 20)
FIT_CODES = [31, 16, 4]
SHORT = 30e-9
LONG = 100e-9
SETTLED = 120e-9
SHORT_CYCLES = 8
LONG_CYCLES = 16
STAND_IN = os.path.join("build", "fsm", "cal_search_tb.vvp")
RESULT = re.compile(r"^(code_i|code_q|done|fail|cal_time_ns|passes) = (-?\d+)\s*$", re.MULTILINE)


def fit_plan():
    """One run: code zero with the transmitter off, the canceller's fit codes from their charge, code zero
    with the transmitter 10 dB low, and a held code for the transimpedance.

    The fit codes need only their charge, which settles within a few LO cycles, so each takes 30 ns; the
    windows that read the outputs follow the TIA's settling (60 ns after a small step, 80 ns after the
    transmitter comes on).
    """
    segments = [Segment("off0", LONG, cycles=LONG_CYCLES),
                Segment("fit0", SHORT, replica_db=LOW_DB, cycles=SHORT_CYCLES)]
    for axis in ("i", "q"):
        for code in FIT_CODES:
            codes = {"code_i": code} if axis == "i" else {"code_q": code}
            segments.append(Segment(f"fit_{axis}{code}", SHORT, replica_db=LOW_DB, cycles=SHORT_CYCLES, **codes))
    segments += [
        Segment("low0", SETTLED, leak_dbm=LEAK_DBM + LOW_DB, theta=THETA, replica_db=LOW_DB, cycles=LONG_CYCLES),
        Segment("held_iq16", LONG, code_i=16, code_q=16, replica_db=LOW_DB, cycles=LONG_CYCLES),
    ]
    return [Run("fit", segments)]


def final_plan(code_i, code_q):
    """One run at the calibrated code: the transmitter off from the operating point, then on at full level."""
    return [Run("calibrated", [
        Segment("off", LONG, code_i=code_i, code_q=code_q, cycles=LONG_CYCLES),
        Segment("on", SETTLED, code_i=code_i, code_q=code_q, leak_dbm=LEAK_DBM, theta=THETA, replica_db=0.0,
                cycles=LONG_CYCLES),
    ])]


def canceller_fit(means):
    """Gain, compression and axis angle of each axis in summing-node current at the replica's full level."""
    zero = segment_value(means, "fit0", "current")
    fits = {}
    for axis in ("i", "q"):
        vectors = {code: (segment_value(means, f"fit_{axis}{code}", "current") - zero) / LOW for code in FIT_CODES}
        vectors[0] = 0j
        fits[axis] = fit_axis(vectors)
    return fits


def to_output(vector, impedance):
    """Summing-node current to output volts, each axis with its own transimpedance."""
    return complex(vector.real * impedance[0], vector.imag * impedance[1])


def canceller_vector(fits, code_i, code_q):
    """The fitted map's vector at a pair of codes, in summing-node current."""
    total = 0j
    for axis, code in (("i", code_i), ("q", code_q)):
        gain, compression, angle = fits[axis]
        total += float(model(code, gain, compression)) * cmath.exp(1j * angle)
    return total


def stand_in_arguments(leak, fits, impedance):
    """Plusargs of the one-calibration bench, in output volts with the comparators' sign.

    The comparators decide 1 when the residue lies along a positive code, which is when the
    differential output is negative, so every vector goes to the stand-in negated.
    """
    arguments = []
    leak_out = -leak
    arguments += [f"+leak_i={leak_out.real:.9g}", f"+leak_q={leak_out.imag:.9g}"]
    for axis in ("i", "q"):
        gain, compression, angle = fits[axis]
        unit = -to_output(gain * cmath.exp(1j * angle), impedance)
        for bit in range(5):
            vector = unit * 2 ** bit
            arguments += [f"+bit_{axis}{bit}_i={vector.real:.9g}", f"+bit_{axis}{bit}_q={vector.imag:.9g}"]
        arguments += [f"+half_{axis}_i={unit.real / 2:.9g}", f"+half_{axis}_q={unit.imag / 2:.9g}",
                      f"+compression_{axis}={compression:.9g}"]
    return arguments


def parse_stand_in(text):
    """Codes and status that the one-calibration bench printed."""
    values = {name: int(value) for name, value in RESULT.findall(text)}
    missing = {"code_i", "code_q", "done", "fail", "cal_time_ns", "passes"} - set(values)
    if missing:
        raise MeasurementError(f"the stand-in printed no {', '.join(sorted(missing))}")
    if values["done"] != 1:
        raise MeasurementError("the stand-in's calibration did not finish")
    return values


def calibrate(arguments):
    """Run the FSM's RTL around the stand-in and return its result."""
    if not os.path.isfile(STAND_IN):
        raise MeasurementError(f"{STAND_IN} is not built (make fsm)")
    result = subprocess.run(["vvp", "-n", STAND_IN] + arguments, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise MeasurementError(f"the stand-in's calibration failed: {result.stdout[-300:]}{result.stderr[-300:]}")
    return parse_stand_in(result.stdout)


def figures(fit_means, final_means, fits, impedance, codes, supply):
    """cancel_db, the model's agreement and the power at the calibrated code."""
    zero = (segment_value(fit_means, "low0", "output") - segment_value(fit_means, "off0", "output")) / LOW
    residue = segment_value(final_means, "on", "output") - segment_value(final_means, "off", "output")
    transistors = residue - zero
    modelled = to_output(canceller_vector(fits, codes["code_i"], codes["code_q"]), impedance)
    if abs(transistors) == 0 or abs(modelled) == 0:
        raise MeasurementError("a canceller vector is exactly zero")
    return {
        "cancel_db": cancellation_db(zero, residue),
        "vector_zero_mv": 1e3 * abs(zero),
        "residue_mv": 1e3 * abs(residue),
        "code_i": codes["code_i"],
        "code_q": codes["code_q"],
        "model_cal_time_us": 1e-3 * codes["cal_time_ns"],
        "model_passes": codes["passes"],
        "model_fail": codes["fail"],
        "vector_error_db": abs(20 * math.log10(abs(modelled) / abs(transistors))),
        "vector_error_deg": abs(math.degrees(cmath.phase(modelled / transistors))),
        "power_mw": -1e3 * supply * segment_value(final_means, "on", "supply").real,
    }


def main():
    try:
        setting = frontend.Setting.from_environment()
        print(f"{BENCH}: corner {setting.corner}, {setting.supply} V, {setting.temperature} C", flush=True)
        first = fit_plan()
        frontend.simulate(first, setting, BENCH)
        fit_means = frontend.measure_runs(first, setting.supply)
        impedance = transimpedance(fit_means)
        fits = canceller_fit(fit_means)
        leak = (segment_value(fit_means, "low0", "output") - segment_value(fit_means, "off0", "output")) / LOW
        codes = calibrate(stand_in_arguments(leak, fits, impedance))
        print(f"{BENCH}: the stand-in calibrates to I {codes['code_i']:+d}, Q {codes['code_q']:+d} "
              f"in {codes['passes']} passes", flush=True)
        second = final_plan(codes["code_i"], codes["code_q"])
        frontend.simulate(second, setting, BENCH)
        final_means = frontend.measure_runs(second, setting.supply)
        results = figures(fit_means, final_means, fits, impedance, codes, setting.supply)
    except (MeasurementError, OSError, ValueError) as error:
        return frontend.fail(BENCH, error)
    frontend.print_figures(BENCH, first + second, results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
