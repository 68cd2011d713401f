"""The table of `make warmup`: frame 0's word against frame 1's at every corner and input, with the common mode.

Usage: warmup_table.py FOLDER CORNER ... -- VIN ...; each run's output is FOLDER/CORNERVIN/spec/warmup/*/command.log.
Exits non-zero where a run printed no words or its two words differ.
"""

import pathlib
import sys

from benches import measure

NAMES = ["word_0", "word_1", "words_differ", "int1_cm_frame_start_mv", "int2_cm_frame_start_mv", "cm_last_above_1mv_us",
         "warmup_cycles", "run_iterations"]


def row(folder, corner, vin):
    logs = sorted((folder / f"{corner}{vin}" / "spec" / "warmup").glob("*/command.log"))
    if len(logs) != 1:
        return f"| {corner} | {vin} | no run output ({len(logs)} logs) | | | | | |", False
    try:
        values = measure.figures(logs[0].read_text(), NAMES)
    except ValueError as failure:
        tail = logs[0].read_text().strip().splitlines()[-1:] or ["empty log"]
        return f"| {corner} | {vin} | {failure}: {tail[0][:120]} | | | | | |", False
    same = values["words_differ"] == 0
    cells = [corner, vin, f"{values['warmup_cycles']:.0f}", f"{values['word_0']:.0f}", f"{values['word_1']:.0f}",
             f"{values['int1_cm_frame_start_mv']:.3f} and {values['int2_cm_frame_start_mv']:.3f}",
             f"{values['cm_last_above_1mv_us']:.0f}", f"{values['run_iterations']:.0f}"]
    return "| " + " | ".join(cells) + " |", same


def main(arguments):
    split = arguments.index("--")
    folder, corners, inputs = pathlib.Path(arguments[0]), arguments[1:split], arguments[split + 1:]
    print("| Corner | Input (V) | Warm-up cycles | Frame 0 word | Frame 1 word "
          "| Common modes at frame 0 against frame 1 (mV) | Last warm-up cycle above 1 mV, its end (us) | Iterations |")
    print("|---|---|---|---|---|---|---|---|")
    good = True
    for corner in corners:
        for vin in inputs:
            line, same = row(folder, corner, vin)
            print(line)
            good = good and same
    print(f"warmup: {'every run gave the same word in frames 0 and 1' if good else 'a run failed or its words differ'}")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
