"""Code map with and without the channel's resistance."""

import glob
import os
import re
import subprocess
import sys

FIGURES = [
    ("rotation_deg", "rotation, larger axis (deg)"),
    ("rotation_i_deg", "rotation, I (deg)"),
    ("rotation_q_deg", "rotation, Q (deg)"),
    ("full_scale_i_afr", "full scale, I (A_FR)"),
    ("full_scale_q_afr", "full scale, Q (A_FR)"),
    ("max_step_pct", "largest step (%)"),
    ("min_step_pct", "smallest step (%)"),
    ("compression_pct", "compression at full code (%)"),
    ("conductance_ms", "output conductance at full code (mS)"),
    ("cpu_minutes", "CPU time (min)"),
]
# agreement the RC run must show with the C-only one
TOLERANCES = {
    "rotation_i_deg": 0.3,
    "rotation_q_deg": 0.3,
    "full_scale_i_afr": 0.01,
    "full_scale_q_afr": 0.01,
}
FIGURE = re.compile(r"^(\w+) = (\S+)$")
RUN_DONE = re.compile(r"^codemap: \w+ done, (\S+) CPU-s")


def read(folder):
    """The codemap bench's figures in a signoff sim folder, and the last line of its log."""
    logs = glob.glob(os.path.join(folder, "spec", "codemap", "*", "command.log"))
    if len(logs) != 1:
        return {}, f"{folder} holds {len(logs)} codemap logs, not one"
    with open(logs[0]) as handle:
        lines = handle.read().splitlines()
    figures = {}
    seconds = []
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                pass
        done = RUN_DONE.match(line.strip())
        if done:
            seconds.append(float(done[1]))
    # a refused run prints no figures, but its runs' CPU times still count
    if "cpu_minutes" not in figures and seconds:
        figures["cpu_minutes"] = sum(seconds) / 60
    return figures, lines[-1].strip() if lines else f"{logs[0]} is empty"


def compare(plain, wired):
    """Rows of the table and the figures that disagree or are missing."""
    rows = []
    for name, label in FIGURES:
        values = [figures.get(name) for figures in (plain, wired)]
        shown = ["-" if value is None else f"{value:.4g}" for value in values]
        difference = f"{values[1] - values[0]:+.3g}" if None not in values else ""
        rows.append((label, *shown, difference))
    failures = []
    for name, tolerance in TOLERANCES.items():
        if name not in plain or name not in wired:
            failures.append(f"{name} missing")
        elif abs(wired[name] - plain[name]) > tolerance:
            failures.append(f"{name} differs by {wired[name] - plain[name]:+.3g} (at most {tolerance:g})")
    return rows, failures


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head.stdout.strip() + (" with changes" if dirty.stdout.strip() else "")


def main(plain_folder, wired_folder):
    print(f"compare_codemap: reading {plain_folder} (C-only) and {wired_folder} (RC)", flush=True)
    plain, plain_last = read(plain_folder)
    wired, wired_last = read(wired_folder)
    rows, failures = compare(plain, wired)

    # print the table
    print(f"codemap at tt, commit {commit()}")
    header = ("figure", "C-only", "RC", "RC - C-only")
    widths = [max(len(str(row[column])) for row in [header, *rows]) for column in range(4)]
    for row in [header, *rows]:
        print("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    for name, figures, last in (("C-only", plain, plain_last), ("RC", wired, wired_last)):
        if any(figure not in figures for figure in TOLERANCES):
            print(f"{name} run gave no figures: {last}")

    if failures:
        print("compare_codemap: RC and C-only differ: " + "; ".join(failures))
        return 1
    print("compare_codemap: RC and C-only agree within 0.3 degree and 1% of A_FR")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python3 layout/compare_codemap.py C_ONLY_FOLDER RC_FOLDER", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
