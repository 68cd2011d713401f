"""Cycles 4 to 13 of the whole channel at +0.75 V, to judge a solver setting against another.

A setting is kept only where every comparator decision is the same as with the setting it replaces, and both
integrators end each PH2 within 10 uV of it. signoff passes the setting as the parameter trtol.
"""

import os

from benches import measure, whole

VIN = 0.75
CYCLES = range(4, 14)
STOP_US = (CYCLES[-1] + 1) * whole.CYCLE_US + 1

# a PH2 ends with the clock's rise, so its end is read just before that edge
PH2_END_US = 0.01
# the decision of a cycle is latched at the fall of PH1 and passed to BS within PH2
BIT_US = 7.0

INTEGRATORS = {"int1": ("xchip.xmod.v1p", "xchip.xmod.v1n"), "int2": ("xchip.xmod.v2p", "xchip.xmod.v2n")}
CMFB = {"int1": "xchip.xmod.xint1.xota.vcmc", "int2": "xchip.xmod.xint2.xota.vcmc"}


def main():
    trtol = float(os.environ.get("SIGNOFF_TRTOL") or whole.TRTOL)
    parameters, body = whole.channel(VIN, osr=0, tm=0, stop_us=STOP_US)
    nodes = [node for pair in INTEGRATORS.values() for node in pair]
    nodes += list(CMFB.values())
    lines = ["save v(bs) " + " ".join(f"v({node})" for node in nodes), whole.transient(STOP_US, trtol=trtol)]
    lines += [f"let {name} = v({plus}) - v({minus})" for name, (plus, minus) in INTEGRATORS.items()]
    for cycle in CYCLES:
        end_us = (cycle + 1) * whole.CYCLE_US - PH2_END_US
        for name in INTEGRATORS:
            lines.append(f"meas tran {name}_{cycle} find {name} at={end_us}u")
        lines.append(f"meas tran bs_{cycle} find v(bs) at={cycle * whole.CYCLE_US + BIT_US}u")
    last_us = (CYCLES[-1] + 1) * whole.CYCLE_US - PH2_END_US
    lines += [f"meas tran {name}_vcmc find v({node}) at={last_us}u" for name, node in CMFB.items()]
    progress = whole.Progress("window", STOP_US)
    printed = whole.run("window", whole.deck(f"whole channel, cycles 4 to 13 at trtol {trtol:g}", parameters, body,
                                             "\n".join(lines)), progress)
    names = [f"{name}_{cycle}" for cycle in CYCLES for name in (*INTEGRATORS, "bs")] + [f"{name}_vcmc" for name in CMFB]
    values = measure.figures(printed, names)
    vddd = float(whole.environment()["SIGNOFF_VDDD"])
    print(f"trtol = {trtol:g}")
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


if __name__ == "__main__":
    whole.command("solver_window", main)
