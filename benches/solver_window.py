"""The first ten cycles of frame 0 of the whole channel at +0.75 V, to judge a solver setting against another.

A setting is kept only where every comparator decision is the same as with the setting it replaces, and both
integrators end each PH2 within 10 uV of it. signoff passes the setting as the parameters trtol, maxstep (ns) and
settled (the time in us at which trtol is raised).
"""

import os

from benches import measure, whole

VIN = 0.75
# the integrators are held in reset through the warm-up, so the window starts with the frame
FIRST_CYCLE = whole.FRAME_START_US // whole.CYCLE_US
CYCLES = range(FIRST_CYCLE, FIRST_CYCLE + 10)
STOP_US = (CYCLES[-1] + 1) * whole.CYCLE_US + 1

# a PH2 ends with the clock's rise, so its end is read just before that edge
PH2_END_US = 0.01
# the decision of a cycle is latched at the fall of PH1 and passed to BS within PH2
BIT_US = 7.0

INTEGRATORS = {"int1": ("xchip.xmod.v1p", "xchip.xmod.v1n"), "int2": ("xchip.xmod.v2p", "xchip.xmod.v2n")}
CMFB = {"int1": "xchip.xmod.xint1.xota.vcmc", "int2": "xchip.xmod.xint2.xota.vcmc"}


def main():
    whole.TRTOL = float(os.environ.get("SIGNOFF_TRTOL") or whole.TRTOL)
    if os.environ.get("SIGNOFF_MAXSTEP"):
        whole.MAX_STEP = f"{float(os.environ['SIGNOFF_MAXSTEP']):g}n"
    if os.environ.get("SIGNOFF_SETTLED"):
        whole.SETTLED_US = float(os.environ["SIGNOFF_SETTLED"])
    parameters, body = whole.channel(VIN, osr=0, tm=0, stop_us=STOP_US)
    nodes = [node for pair in INTEGRATORS.values() for node in pair]
    nodes += list(CMFB.values())
    lines = ["save v(bs) " + " ".join(f"v({node})" for node in nodes), whole.transient(STOP_US)]
    lines += [f"let {name} = v({plus}) - v({minus})" for name, (plus, minus) in INTEGRATORS.items()]
    for cycle in CYCLES:
        end_us = (cycle + 1) * whole.CYCLE_US - PH2_END_US
        for name in INTEGRATORS:
            lines.append(f"meas tran {name}_{cycle} find {name} at={end_us}u")
        lines.append(f"meas tran bs_{cycle} find v(bs) at={cycle * whole.CYCLE_US + BIT_US}u")
    last_us = (CYCLES[-1] + 1) * whole.CYCLE_US - PH2_END_US
    lines += [f"meas tran {name}_vcmc find v({node}) at={last_us}u" for name, node in CMFB.items()]
    progress = whole.Progress("window", STOP_US)
    title = (f"whole channel, cycles {CYCLES[0]} to {CYCLES[-1]} at trtol {whole.TRTOL:g} "
             f"and a {whole.MAX_STEP} maximum step")
    printed = whole.run("window", whole.deck(title, parameters, body, "\n".join(lines)), progress)
    names = [f"{name}_{cycle}" for cycle in CYCLES for name in (*INTEGRATORS, "bs")] + [f"{name}_vcmc" for name in CMFB]
    values = measure.figures(printed, names)
    vddd = float(whole.environment()["SIGNOFF_VDDD"])
    print(f"trtol = {whole.TRTOL:g}")
    print(f"max_step_ns = {float(whole.MAX_STEP[:-1]):g}")
    print(f"settled_us = {whole.SETTLED_US:g}")
    for cycle in CYCLES:
        level = values[f"bs_{cycle}"]
        if 0.2 * vddd <= level <= 0.8 * vddd:
            raise RuntimeError(f"BS sits at {level:.3f} V in cycle {cycle}")
        print(f"bit_{cycle} = {int(level > 0.8 * vddd)}")
        for name in INTEGRATORS:
            print(f"{name}_{cycle}_v = {values[f'{name}_{cycle}']:.9f}")
    for name in CMFB:
        print(f"{name}_vcmc_v = {values[f'{name}_vcmc']:.6f}")
    start, end = progress.marks[0][1], progress.marks[-1][1]
    for counter in whole.COUNTERS.values():
        print(f"window_{counter} = {end[counter] - start[counter]}")
        print(f"run_{counter} = {end[counter]}")


if __name__ == "__main__":
    whole.command("solver_window", main)
