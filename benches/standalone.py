"""The whole-channel conversion at the typical corner without signoff, for `make conversion`.

This sets up the header, cells and model loading that signoff gives its command benches and then runs conv128.
"""

import os
import pathlib

from benches import conv128, whole

CELLS = ["bias_gen", "buffer_coarse", "buffer_fine", "ota_fd", "comparator", "clock_gen", "buffer_timing",
         "level_up", "level_down", "switch_tg"]
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]


def prepare(folder):
    kit = pathlib.Path(os.environ["PDK_ROOT"])
    models = kit / MODELS
    folder.mkdir(parents=True, exist_ok=True)
    header = [f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerMOShv.lib mos_tt",
              f".lib {models}/cornerRES.lib res_typ", f".lib {models}/cornerCAP.lib cap_typ",
              f".lib {models}/cornerHBT.lib hbt_typ", f".lib {models}/cornerDIO.lib dio_tt",
              ".temp 27", ".param vdd=3.3", ".param vddd=1.2"]
    (folder / "header.spice").write_text("* tt\n" + "\n".join(header) + "\n")
    (folder / "cells.spice").write_text("".join((whole.ROOT / "analog" / f"{cell}.spice").read_text() for cell in CELLS))
    osdi = [f"osdi {kit}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *osdi]) + "\n")
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                      SIGNOFF_DIR=str(folder), SIGNOFF_VDD="3.3", SIGNOFF_VDDD="1.2", SPICE_USERINIT_DIR=str(folder))


if __name__ == "__main__":
    prepare(whole.ROOT / "build" / "conversion")
    whole.command("conversion", conv128.main)
