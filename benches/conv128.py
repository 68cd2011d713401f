"""One OSR-128 conversion of +0.75 V by the whole channel, against its input and against the model."""

import os
import subprocess

from benches import measure, whole
from model.loop import Modulator
from model.netlist import capacitors

VIN = 0.75
OSR = 128


def ota_gain():
    """The integrator OTA's DC gain at this corner, from its own bench."""
    lines = (whole.ROOT / "benches/ota_gain.sp").read_text().splitlines()
    body = whole.inline_text("\n".join(lines[1:]))
    env = whole.environment()
    text = "\n".join(["ota gain for the model", f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
                      whole.BLOCK_OPTIONS, body, ""])
    printed = whole.run("ota_gain", text)
    return measure.figures(printed, ["gain_db"])["gain_db"]


def controller_current():
    """The controller's supply current from OpenSTA on its gate netlist, at the activity of a gate-level frame run."""
    vcd = whole.ROOT / "build/rtl/frame.vcd"
    netlist = whole.ROOT / "build/rtl/bitsill_ctrl.v"
    if not (vcd.exists() and netlist.exists()):
        raise RuntimeError("build/rtl has no gate netlist or activity: run make all first")
    liberty = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    result = subprocess.run(["sta", "-no_init", "-exit", "rtl/power.tcl"], cwd=whole.ROOT, capture_output=True,
                            text=True, env=os.environ | {"RTL_LIBERTY": liberty, "RTL_VCD": str(vcd)})
    if result.returncode != 0:
        raise RuntimeError(f"sta failed: {result.stderr.strip()[-300:]}")
    return measure.figures(result.stdout, ["ctrl_ua"])["ctrl_ua"]


def main():
    gain_db = ota_gain()
    code, tag, values, counts = whole.frame("channel", VIN, tm=0)
    if tag != 0:
        raise RuntimeError(f"the word is tagged with mode {tag}, not normal")
    volts = code / 2 ** 15
    modulator = Modulator(capacitors(whole.ROOT / "analog/integrator.spice"), ota_gain=10 ** (gain_db / 20))
    model_code, _, model_volts = modulator.convert(VIN, OSR)

    controller_ua = controller_current()
    supply = values["analog_ua"] + values["shifters_ua"] + values["drivers_ua"] + controller_ua
    print(f"ota_gain_db = {gain_db:.3f}")
    print(f"code = {code}")
    print(f"model_code = {model_code}")
    print(f"input_error_mv = {measure.error_mv(volts, VIN):.4f}")
    print(f"model_error_mv = {measure.error_mv(volts, model_volts):.4f}")
    for part in ("analog_ua", "shifters_ua", "drivers_ua"):
        print(f"{part} = {values[part]:.3f}")
    print(f"controller_ua = {controller_ua:.3f}")
    print(f"supply_ua = {supply:.3f}")
    for counter, count in counts.items():
        print(f"{counter} = {count:.0f}")


if __name__ == "__main__":
    whole.command("conv128", main)
