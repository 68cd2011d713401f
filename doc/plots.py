"""The datasheet's plots: the model's spectrum at slow, the ideal conversion's DC error, and the fine buffer's
settling after a 1.0 V step. Run by `make plots`; the PNG files in doc/ are its output."""

import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches import model_levels, model_sndr, whole
from model.loop import Modulator
from model.netlist import capacitors
from model.spectrum import bin_powers

DOC = whole.ROOT / "doc"
SIZE = (6.4, 3.6)


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=100)
    plt.close(figure)
    print(f"wrote doc/{name}", file=sys.stderr)


def signoff_sim(bench, corner):
    """The run folder of one bench at one corner, simulated afresh by signoff."""
    result = subprocess.run(["signoff", "sim", "signoff/bitsill.toml", bench, "--corner", corner], cwd=whole.ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"signoff sim {bench} failed: {result.stdout[-500:]}{result.stderr[-500:]}")
    folder = whole.ROOT / f"build/signoff/bitsill.sim.{bench}/spec/{bench}/{corner}"
    if not folder.is_dir():
        raise RuntimeError(f"{folder} is missing")
    return folder


def dc_error():
    modulator = Modulator(capacitors(whole.ROOT / "analog/integrator.spice"))
    inputs = np.linspace(-1.0, 1.0, 4001)
    figure, axes = plt.subplots(figsize=SIZE)
    for osr in (512, 128):
        errors = model_levels.sweep(modulator, osr, inputs)
        axes.plot(inputs, np.abs(errors) * 1e3, linewidth=0.6, label=f"OSR {osr}")
    axes.set_yscale("log")
    axes.set_ylim(1e-4, 1e3)
    axes.axvspan(-0.9, 0.9, color="0.92", zorder=0)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("|error| (mV)")
    axes.set_title("ideal incremental conversion, DC error (model)")
    axes.legend(loc="upper center")
    save(figure, "dc_error.png")


def settling():
    folder = signoff_sim("settle", "tt")
    deck = (folder / "run.sp").read_text()

    # the rising step's residue, written once after the first transient
    marker = "let residue = v(SAMP) - 1.5\n"
    if marker not in deck:
        raise RuntimeError("the settle deck has no residue line")
    deck = deck.replace(marker, marker + "wrdata settle_plot.txt residue v(ENF) v(PH2)\n", 1)
    (folder / "plot.sp").write_text(deck)
    # signoff keeps the kit's OSDI loads in its own .spiceinit
    spiceinit = folder.parents[2] / "spice"
    result = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=folder, capture_output=True, text=True,
                            env=os.environ | {"SPICE_USERINIT_DIR": str(spiceinit)})
    if result.returncode != 0 or not (folder / "settle_plot.txt").exists():
        raise RuntimeError(f"ngspice failed on the settle plot: {result.stderr[-500:]}")
    table = np.loadtxt(folder / "settle_plot.txt")
    time_us, residue, enf, ph2 = table[:, 0] * 1e6, table[:, 1], table[:, 3], table[:, 5]
    window = (time_us > 3.9) & (time_us < 8.1)

    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogy(time_us[window], np.abs(residue[window]), linewidth=0.8, label="|SAMP - 1.5 V|")
    axes.axhline(50e-6, color="0.4", linestyle="--", linewidth=0.8, label="50 uV")
    scale = axes.twinx()
    scale.plot(time_us[window], enf[window], color="tab:orange", linewidth=0.6, label="ENF")
    scale.plot(time_us[window], ph2[window], color="tab:green", linewidth=0.6, label="PH2")
    scale.set_ylabel("V")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("residue (V)")
    axes.set_title("input leg after a 1.0 V step at tt (extracted fine buffer)")
    lines = axes.get_legend_handles_labels()[0] + scale.get_legend_handles_labels()[0]
    axes.legend(lines, [line.get_label() for line in lines], loc="lower left", fontsize=8)
    save(figure, "settling.png")


def spectrum():
    folder = signoff_sim("model_sndr", "slow")
    words = np.loadtxt(folder / "words.txt")
    if words.size != model_sndr.FRAMES:
        raise RuntimeError(f"{words.size} words, not {model_sndr.FRAMES}")
    powers = bin_powers(words)
    hertz = np.arange(powers.size) * model_sndr.RATE_HZ / words.size
    printed = dict(re.findall(r"^(\w+) = (\S+)$", (folder / "command.log").read_text(), re.MULTILINE))

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(hertz[1:], 10 * np.log10(np.maximum(powers[1:], 1e-30) * 2), linewidth=0.7)
    axes.set_xlim(0, model_sndr.BAND_HZ)
    axes.set_ylim(-160, 0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS (per bin, Hann)")
    axes.set_title(f"1024 OSR-512 words at slow (model), SNDR {float(printed['sndr_db']):.1f} dB")
    save(figure, "spectrum.png")


PLOTS = {"dc_error": dc_error, "settling": settling, "spectrum": spectrum}


def main(names):
    for name in names or PLOTS:
        PLOTS[name]()


if __name__ == "__main__":
    main(sys.argv[1:])
