import cmath
import math

import pytest

from sicrx.cancel import (LOW, canceller_vector, figures, parse_stand_in, stand_in_arguments,
                          to_output)
from sicrx.waves import MeasurementError

IMPEDANCE = (-5000.0, -5000.0)


def means_of(**vectors):
    return {name: {"output": value, "current": value, "supply": -8e-3, "vref": 0.45}
            for name, value in vectors.items()}


def test_cancellation_and_agreement_of_a_known_case():
    fits = {"i": (1e-6, 0.0, 0.0), "q": (1e-6, 0.0, math.pi / 2)}
    zero = complex(0.3, 0.3)
    modelled = to_output(canceller_vector(fits, 12, 12), IMPEDANCE)
    # transistors give 2% more than the model, turned by 1 degree
    transistors = modelled * 1.02 * cmath.exp(1j * math.radians(1.0))
    fit_means = means_of(off0=0.01 + 0.02j, low0=0.01 + 0.02j + zero * LOW)
    final_means = means_of(on=0.005 + zero + transistors, off=0.005 + 0j)
    codes = {"code_i": 12, "code_q": 12, "cal_time_ns": 1425, "fail": 0, "passes": 2}
    result = figures(fit_means, final_means, fits, IMPEDANCE, codes, 1.8)
    residue = abs(zero + transistors)
    assert result["cancel_db"] == pytest.approx(20 * math.log10(abs(zero) / residue), abs=1e-6)
    assert result["vector_zero_mv"] == pytest.approx(1e3 * abs(zero), rel=1e-9)
    assert result["vector_error_db"] == pytest.approx(20 * math.log10(1.02), abs=1e-6)
    assert result["vector_error_deg"] == pytest.approx(1.0, abs=1e-6)
    assert result["power_mw"] == pytest.approx(14.4)


def test_model_vector_follows_both_axes_and_the_compression():
    fits = {"i": (2e-6, 0.01, 0.0), "q": (2e-6, 0.0, math.pi / 2)}
    vector = canceller_vector(fits, -31, 10)
    assert vector.real == pytest.approx(-2e-6 * 31 / 1.31)
    assert vector.imag == pytest.approx(2e-5)


def test_stand_in_sees_every_vector_negated():
    fits = {"i": (1e-6, 0.002, 0.0), "q": (1e-6, 0.0, math.pi / 2)}
    arguments = dict(item[1:].split("=") for item in stand_in_arguments(0.2 + 0.1j, fits, IMPEDANCE))
    assert float(arguments["leak_i"]) == pytest.approx(-0.2)
    assert float(arguments["leak_q"]) == pytest.approx(-0.1)
    # one LSB of I is 1 uA through -5 kohm, -5 mV, negated for the comparators
    assert float(arguments["bit_i0_i"]) == pytest.approx(5e-3)
    assert float(arguments["bit_i4_i"]) == pytest.approx(16 * 5e-3)
    assert float(arguments["half_i_i"]) == pytest.approx(2.5e-3)
    assert float(arguments["bit_q3_q"]) == pytest.approx(8 * 5e-3)
    assert float(arguments["compression_i"]) == pytest.approx(0.002)


def test_stand_in_output_is_read():
    text = "code_i = -17\ncode_q = 15\ndone = 1\nfail = 0\nsat_i = 0\nsat_q = 0\ncal_time_ns = 1425\npasses = 2\n"
    values = parse_stand_in(text)
    assert values["code_i"] == -17
    assert values["code_q"] == 15
    assert values["passes"] == 2


@pytest.mark.parametrize("text", [
    "code_i = -17\ndone = 1\nfail = 0\ncal_time_ns = 1125\n",
    "code_i = -17\ncode_q = 1x5\ndone = 1\nfail = 0\ncal_time_ns = 1125\n",
    "code_i = -17\ncode_q = 15\ndone = 0\nfail = 0\ncal_time_ns = 1125\npasses = 2\n",
    "code_i = -17\ncode_q = 15\ndone = 1\nfail = 0\ncal_time_ns = 1425\n",
    "",
])
def test_stand_in_output_missing_or_garbled_fails(text):
    with pytest.raises(MeasurementError):
        parse_stand_in(text)
