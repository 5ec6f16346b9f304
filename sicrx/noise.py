"""Noise-figure rise from the frozen-phase .noise runs plus the canceller's charge-sampled noise.

The result is an estimate: ngspice has no periodic noise analysis, so each phase is a .noise run with
that phase's switches held on, and the sampled noise of Rx and the replica port, which no frozen
phase can show, is added from the sampler's kT C charge noise.
"""

import math
import os
import re
import sys

from sicrx.waves import MeasurementError, run_post

BOLTZMANN = 1.380649e-23
R_SOURCE = 50.0
F_LO = 400e6

# canceller as drawn in spice/canceller.spice, TIA feedback as in spice/tia.spice
CS = 6.5e-12
CU = 75.6e-15
BANK = 31.5 * CU
# Rx, the port's 25 ohm (source and off-chip termination in parallel) and the 60 um sampling switch
R_SAMPLE = 92.0 + 25.0 + 10.0
WINDOW = 0.25 / F_LO
RF = 5.5e3
MAGNITUDE = 16

FIGURE = re.compile(r"^(onoise|inoise)_c(\d+)_p(\d) = ([-+0-9.eE]+)\s*$")


def read_figures(path):
    """Densities printed by the noise deck, keyed by (kind, code, phase)."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                kind, code, phase, value = match.groups()
                values[(kind, int(code), int(phase))] = float(value)
    for kind in ("onoise", "inoise"):
        for code in (0, MAGNITUDE):
            for phase in range(4):
                if (kind, code, phase) not in values:
                    raise MeasurementError(f"{path}: no {kind} for code {code}, phase {phase}")
    return values


def noise_factor(values, code, temperature):
    """Power average over the four phases of the frozen-phase noise factor."""
    source = 4 * BOLTZMANN * temperature * R_SOURCE
    factors = [values[("inoise", code, phase)] ** 2 / source for phase in range(4)]
    return sum(factors) / 4


def sampled_output_density(magnitude, temperature):
    """Output noise density (V^2/Hz, differential) of the canceller's sampled Rx and port noise."""
    tau = R_SAMPLE * CS
    charge = BOLTZMANN * temperature * CS * (1 - math.exp(-2 * WINDOW / tau))
    dumped = charge * (magnitude * CU / (CS + 2 * BANK)) ** 2
    # two independent sample streams into each summing node, two nodes per differential output
    current = 4 * 2 * F_LO * dumped
    return RF ** 2 * current


def measure(values, temperature):
    """NF at code zero, NF at magnitude 16 and the rise, in dB."""
    factor_zero = noise_factor(values, 0, temperature)
    factor_code = noise_factor(values, MAGNITUDE, temperature)
    gain_sq = sum(values[("onoise", MAGNITUDE, p)] ** 2 / values[("inoise", MAGNITUDE, p)] ** 2
                  for p in range(4)) / 4
    sampled = sampled_output_density(MAGNITUDE, temperature) / gain_sq / (4 * BOLTZMANN * temperature * R_SOURCE)
    nf_zero = 10 * math.log10(factor_zero)
    nf_frozen = 10 * math.log10(factor_code)
    nf_code = 10 * math.log10(factor_code + sampled)
    return {
        "nf_zero_db": nf_zero,
        "nf_code_db": nf_code,
        "nf_rise_frozen_db": nf_frozen - nf_zero,
        "nf_rise_sampled_db": nf_code - nf_frozen,
        "nf_rise_db": nf_code - nf_zero,
    }


def main():
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    return run_post("noise", "run.log", lambda path: measure(read_figures(path), temperature))


if __name__ == "__main__":
    sys.exit(main())
