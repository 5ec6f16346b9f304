# Bank weights of the extracted canceller

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "build/extracted/canceller.spice")
BANKS = ["xbia", "xbqa", "xbib", "xbqb"]
UNITS = {"t0": 1, "t1": 2, "t2": 4, "t3": 8, "t4": 16, "th": 0.5}
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Typical corner of the kit's cap_mim_m3_1 model (camimc, cpmimc and m3_dw in
# libs.tech/ngspice). The drawn edge shrinks by 0.025 um, it does not grow.
AREA_F_UM2 = 2.0e-15
PERIMETER_F_UM = 0.19e-15
SHRINK_UM = -0.025


def mim(width, length):
    width, length = width + SHRINK_UM, length + SHRINK_UM
    return AREA_F_UM2 * width * length + PERIMETER_F_UM * 2 * (width + length)


# largest carry error, in steps of the bank's own end-point line
LIMIT_LSB = 0.1


def fail(message):
    print(f"weights: {message}", file=sys.stderr)
    sys.exit(2)


def read(path):
    """Each net's MIM capacitance and its coupling to every other net, in farads."""
    if not os.path.exists(path):
        fail(f"{path} is missing; run 'make layout' first")
    lines = []
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line:
                lines.append(line)

    mims, wiring = {}, {}
    parameter = re.compile(r"(\w+)=(\S+)")
    for number, line in enumerate(lines, 1):
        fields = line.split()
        head = fields[0][0].upper()
        if head == "C":
            if len(fields) != 4:
                fail(f"line {number} is not 'Cname net net value': {line}")
            _, a, b, value = fields
            try:
                value = float(value)
            except ValueError:
                fail(f"line {number} has no value in farads: {line}")
            if a != b:
                wiring[a] = wiring.get(a, 0.0) + value
                wiring[b] = wiring.get(b, 0.0) + value
        elif head == "X" and MIM in fields:
            sizes = dict(parameter.findall(line))
            if "w" not in sizes or "l" not in sizes:
                fail(f"line {number}: MIM without w and l: {line}")
            top = fields[1]
            mims[top] = mims.get(top, 0.0) + mim(float(sizes["w"]), float(sizes["l"]))
    return mims, wiring


def bank_weights(bank, mims, wiring):
    weights = {}
    for name in UNITS:
        net = f"{bank}_{name}"
        if net not in mims:
            fail(f"net {net} has no MIM in the netlist; check the bank's instance name and labels")
        if net not in wiring:
            fail(f"net {net} has no extracted capacitance in the netlist")
        weights[name] = (mims[net], wiring[net])
    return weights


def carries(total):
    """Step error at each carry against the end-point step, and the half element against t0/2."""
    binary = ["t0", "t1", "t2", "t3", "t4"]
    step = sum(total[name] for name in binary) / 31
    errors = {}
    below = 0.0
    for index, name in enumerate(binary):
        label = f"{2 ** index} vs {'+'.join(str(2 ** j) for j in range(index)) or '0'}"
        errors[label] = total[name] - below - step
        below += total[name]
    errors["h vs 1/2"] = total["th"] - total["t0"] / 2
    return step, errors


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else NETLIST
    print(f"reading {os.path.relpath(path, ROOT)}")
    mims, wiring = read(path)
    print(f"limit {LIMIT_LSB} LSB at every carry")

    worst = 0.0
    for bank in BANKS:
        weights = bank_weights(bank, mims, wiring)
        total = {name: sum(parts) for name, parts in weights.items()}
        step, errors = carries(total)
        print(f"\n{bank}: step {step * 1e15:.2f} fF")
        print("  weight  units   MIM fF  wiring fF  wiring/unit   C_b fF")
        for name, (capacitor, wire) in weights.items():
            units = UNITS[name]
            print(f"  {name:6} {units:6}  {capacitor * 1e15:7.2f}  {wire * 1e15:9.2f}"
                  f"  {wire / units * 1e15:11.2f}  {(capacitor + wire) * 1e15:7.2f}")
        for label, error in errors.items():
            print(f"  carry {label:12} {error * 1e15:+7.2f} fF  {error / step:+.3f} LSB")
            worst = max(worst, abs(error) / step)

    # Report the worst carry and fail on it, so a rerun after a layout change says so.
    verdict = "pass" if worst <= LIMIT_LSB else "FAIL"
    print(f"\nworst carry error {worst:.3f} LSB: {verdict}")
    return 0 if worst <= LIMIT_LSB else 1


if __name__ == "__main__":
    sys.exit(main())
