import os
import sys

python = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [python, os.path.join(python, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402, F401, registers the SG13_dev library


def new_layout(name, layers):
    """A layout in nanometre units with one top cell, and its layer indices by name."""
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    return layout, top, {key: layout.layer(*number) for key, number in layers.items()}
