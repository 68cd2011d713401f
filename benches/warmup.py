"""Frames 0 and 1 of the whole channel from its supply ramps with no initial condition, at OSR 128.

The warm-up is long enough where frame 0's word equals frame 1's. The run also reads both integrators' output
common modes at the end of every warm-up PH2, against their values at the start of frame 1, which still carry the
end of frame 0's swing.
"""

import os

from benches import measure, whole

OSR = 128
# a PH2 ends with the clock's rise, so the common modes are read just before that edge
PH2_END_US = 0.01
OUTPUTS = {"int1": ("xchip.xmod.v1p", "xchip.xmod.v1n"), "int2": ("xchip.xmod.v2p", "xchip.xmod.v2n")}
SETTLED_MV = 1.0


def main():
    vin = float(os.environ.get("SIGNOFF_VIN") or 0.75)
    stop_us = whole.word_time_us(1, OSR) + 2
    parameters, body = whole.channel(vin, osr=0, tm=0, stop_us=stop_us)

    cycles = range(1, whole.FRAME_START_US // whole.CYCLE_US + 1)
    reference_us = whole.FRAME_START_US + OSR * whole.CYCLE_US - PH2_END_US
    nodes = " ".join(f"v({node})" for pair in OUTPUTS.values() for node in pair)
    pins = " ".join(f"v({pin})" for pin in whole.WORD_PINS)
    lines = [f"save {pins} {nodes}", whole.transient(stop_us),
             whole.word_measures("f0_", whole.word_time_us(0, OSR)),
             whole.word_measures("f1_", whole.word_time_us(1, OSR))]
    lines += [f"let {name} = (v({plus}) + v({minus})) / 2" for name, (plus, minus) in OUTPUTS.items()]
    for name in OUTPUTS:
        lines.append(f"meas tran {name}_ref find {name} at={reference_us}u")
        lines += [f"meas tran {name}_{cycle} find {name} at={cycle * whole.CYCLE_US - PH2_END_US}u" for cycle in cycles]
    progress = whole.Progress("warmup", stop_us)
    title = f"whole channel from power-up, OSR-128 frames 0 and 1 of {vin} V after a {whole.WARMUP}-cycle warm-up"
    printed = whole.run("warmup", whole.deck(title, parameters, body, "\n".join(lines)), progress)

    names = [f"{prefix}{pin}_v" for prefix in ("f0_", "f1_") for pin in whole.WORD_PINS]
    names += [f"{name}_{cycle}" for name in OUTPUTS for cycle in ["ref", *cycles]]
    values = measure.figures(printed, names)
    words = [whole.read_word(values, prefix) for prefix in ("f0_", "f1_")]
    if any(tag != 0 for _, tag in words):
        raise RuntimeError(f"a word is tagged with a test mode: {[tag for _, tag in words]}")

    print(f"vin = {vin:g}")
    print(f"warmup_cycles = {whole.WARMUP}")
    # cycle k ends at 8k us, and frame 0 starts at the end of the last cycle read
    late = []
    for name in OUTPUTS:
        errors = [abs(values[f"{name}_{cycle}"] - values[f"{name}_ref"]) * 1e3 for cycle in cycles]
        for cycle, error in zip(cycles, errors):
            print(f"{name}_cm_error_mv_{cycle} = {error:.4f}")
        above = [cycle for cycle, error in zip(cycles, errors) if error > SETTLED_MV]
        late.append(above[-1] * whole.CYCLE_US if above else 0)
        print(f"{name}_cm_frame_start_mv = {errors[-1]:.4f}")
    print(f"cm_last_above_1mv_us = {max(late)}")
    print(f"word_0 = {words[0][0]}")
    print(f"word_1 = {words[1][0]}")
    print(f"words_differ = {abs(words[0][0] - words[1][0])}")
    for counter, count in progress.totals().items():
        print(f"{counter} = {count:.0f}")


if __name__ == "__main__":
    whole.command("warmup", main)
