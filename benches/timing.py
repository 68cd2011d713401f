"""The channel's clock and the controller's warm-up, as the benches count them."""

import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent

CYCLE_US = 8
# rst_n is released at 12 us, mid-cycle, so the first edge the controller counts is at 16 us
FIRST_EDGE_US = 16


def warmup_cycles():
    """The controller's warm-up length, the constant WARMUP of the RTL."""
    text = (ROOT / "rtl/bitsill_ctrl.sv").read_text()
    match = re.search(r"localparam int WARMUP = (\d+);", text)
    if not match:
        raise RuntimeError("rtl/bitsill_ctrl.sv has no localparam int WARMUP")
    return int(match.group(1))


WARMUP = warmup_cycles()
# frame 0 starts at edge WARMUP + 1
FRAME_START_US = FIRST_EDGE_US + WARMUP * CYCLE_US
