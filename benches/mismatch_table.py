"""Writes doc/mismatch.rst from the per-seed logs that `make mismatch` leaves."""

import math
import subprocess
import sys
from pathlib import Path

from benches.measure import figures

BLOCKS = {
    "coarse_offset": ("buffer_coarse", "unity gain at 1.0 V, v(OUT) - v(IN)"),
    "ota_offset": ("ota_fd", "int1 network held in PH2, v(INP) - v(INN) at a balanced output"),
    "comparator_offset": ("comparator", "mean of the up and down trip points, 1.4 V common mode"),
}


def seed_figures(folder, bench, samples):
    """Figures of seeds 1 to samples, None for a seed whose run printed no offset_mv."""
    runs = {}
    for seed in range(1, samples + 1):
        log = Path(folder) / bench / "spec" / bench / f"tt_sample_{seed}" / "run.log"
        try:
            runs[seed] = figures(log.read_text(errors="replace"), required=["offset_mv"])
        except (OSError, ValueError):
            runs[seed] = None
    return runs


def statistics(values):
    """Mean and sample standard deviation."""
    if len(values) < 2:
        raise ValueError("at least two seeds are needed for a sigma")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def commit():
    """The commit that the circuits, decks and configurations come from."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "analog", "benches",
                                "signoff", "crossings"], capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    changed = [line[3:] for line in dirty.splitlines() if not line.endswith(".py")]
    return f"commit {head}" + (" with local changes to its circuits or decks" if changed else "")


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def report(folder, samples, benches):
    runs = {bench: seed_figures(folder, bench, samples) for bench in benches}
    failed = {bench: [seed for seed, run in runs[bench].items() if run is None] for bench in benches}

    lines = ["Block offsets", "=============", "",
             "Every block below is fed from bias_gen as in the channel, and its offset is input-referred in mV.",
             f"The benches ran at tt on the schematic with the kit's mismatch models, seeds 1 to {samples}, through",
             f"``signoff sim signoff/bitsill.toml BENCH --corner tt --samples {samples}``. No row of the specification",
             "holds these figures, so ``signoff run`` leaves their benches out and ``make mismatch`` (mk/mismatch.mk)",
             f"runs them. This file is generated from that run's logs by benches/mismatch_table.py, on {commit()}.",
             ""]

    summary = []
    for bench in benches:
        values = [run["offset_mv"] for run in runs[bench].values() if run is not None]
        block, method = BLOCKS.get(bench, (bench, ""))
        if len(values) >= 2:
            mean, sigma = statistics(values)
            worst = max(abs(value) for value in values)
            summary.append((block, f"{mean:.3f}", f"{sigma:.3f}", f"{worst:.3f}", len(values), method))
        else:
            summary.append((block, "", "", "", len(values), method))
    lines += ["Summary", "-------", ""]
    lines += table(("Block", "Mean (mV)", "Sigma (mV)", "Worst magnitude (mV)", "Seeds", "Measured as"), summary)
    lines.append("")

    for bench in benches:
        if failed[bench]:
            seeds = ", ".join(str(seed) for seed in failed[bench])
            lines.append(f"{bench} printed no offset for seeds {seeds}, which are left out of its statistics.")
    if any(failed.values()):
        lines.append("")

    hysteresis = "comparator_offset" in benches
    header = ["Seed"] + [BLOCKS.get(bench, (bench,))[0] for bench in benches]
    if hysteresis:
        header.append("comparator hysteresis")
    rows = []
    for seed in range(1, samples + 1):
        row = [seed]
        for bench in benches:
            run = runs[bench][seed]
            row.append("failed" if run is None else f"{run['offset_mv']:.4f}")
        if hysteresis:
            run = runs["comparator_offset"][seed]
            row.append("" if run is None or "hysteresis_mv" not in run else f"{run['hysteresis_mv']:.4f}")
        rows.append(row)
    lines += ["Figures by seed", "---------------", "", "Offsets and hysteresis in mV.", ""]
    lines += table(header, rows)
    return "\n".join(lines) + "\n", any(failed.values())


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: python3 -m benches.mismatch_table FOLDER SAMPLES BENCH...")
    text, failed = report(argv[0], int(argv[1]), argv[2:])
    sys.stdout.write(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
