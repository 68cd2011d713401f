"""One OSR-128 frame of +0.75 V by the whole channel in the test mode that signoff sets as tm."""

import os

from benches import measure, whole

VIN = 0.75

# shorted inputs read zero, coarse only and fine only read the input
EXPECTED = {1: 0.0, 2: VIN, 3: VIN}

# with both buffers healthy modes 10 and 11 give the same word, so each run names the path it reads
READS = {1: "the shorted input through both buffers", 2: "the coarse buffer alone (TM 10)",
         3: "the fine buffer alone (TM 11)"}


def main():
    setting = os.environ.get("SIGNOFF_TM", "")
    try:
        tm = float(setting)
    except ValueError:
        tm = None
    if tm not in EXPECTED:
        raise RuntimeError(f"tm must be 1, 2 or 3, not {os.environ.get('SIGNOFF_TM')!r}")
    tm = int(tm)
    code, tag, _, counts = whole.frame("channel", VIN, tm)
    if tag != tm:
        raise RuntimeError(f"the word is tagged with mode {tag}, not {tm}")
    print(f"mode {tm} reads {READS[tm]}")
    print(f"code = {code}")
    print(f"mode_error_mv = {measure.error_mv(code / 2 ** 15, EXPECTED[tm]):.4f}")
    for counter, count in counts.items():
        print(f"{counter} = {count:.0f}")


if __name__ == "__main__":
    whole.command("modes128", main)
