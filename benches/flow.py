"""bitsill_ctrl through the kit's stock OpenROAD flow, then its routed slack at the slow and fast library corners."""

import json
import os
import pathlib
import re
import subprocess
import sys
import time

from benches import whole

STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
WORST = re.compile(r"^worst slack (max|min) (-?[0-9.]+)$", re.MULTILINE)

# the flow shares the machine with the whole-channel runs
CORES = os.environ.get("FLOW_CORES", "2")


def folder():
    if os.environ.get("SIGNOFF_DIR"):
        return pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    path = whole.ROOT / "build" / "flow"
    path.mkdir(parents=True, exist_ok=True)
    return path


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (pathlib.Path(home) / "Makefile").exists():
        raise RuntimeError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    return home


def run_stages(work):
    command = ["make", "-C", flow_home(), f"DESIGN_CONFIG={whole.ROOT / 'flow/config.mk'}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}"]
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        for stage in STAGES:
            result = subprocess.run(command + [stage], stdout=log, stderr=subprocess.STDOUT)
            minutes = (time.monotonic() - start) / 60
            if result.returncode != 0:
                raise RuntimeError(f"the flow stopped in {stage} after {minutes:.1f} min, see {work / 'flow.log'}")
            print(f"flow: {stage} done at {minutes:.1f} min", file=sys.stderr, flush=True)


def route_violations(work):
    """Violations left by the detailed router, from its own metrics."""
    metrics = work / "logs/ihp-sg13g2/bitsill_ctrl/base/5_2_route.json"
    if not metrics.exists():
        raise RuntimeError(f"{metrics} is missing")
    values = json.loads(metrics.read_text())
    if "detailedroute__route__drc_errors" not in values:
        raise RuntimeError("the router's metrics give no violation count")
    return int(values["detailedroute__route__drc_errors"])


def worst_slack(text):
    """Worst setup and hold slack in ns from report_worst_slack."""
    found = dict(WORST.findall(text))
    if set(found) != {"max", "min"}:
        raise ValueError("the timing report lacks a worst setup or hold slack")
    return float(found["max"]), float(found["min"])


def corner_slack(work, library):
    results = work / "results/ihp-sg13g2/bitsill_ctrl/base"
    environment = os.environ | {
        "FLOW_LIBERTY": f"{flow_home()}/platforms/ihp-sg13g2/lib/{library}",
        "FLOW_ODB": str(results / "6_final.odb"), "FLOW_SDC": str(results / "6_final.sdc"),
        "FLOW_SPEF": str(results / "6_final.spef")}
    for name in ("FLOW_ODB", "FLOW_SDC", "FLOW_SPEF"):
        if not pathlib.Path(environment[name]).exists():
            raise RuntimeError(f"{environment[name]} is missing")
    result = subprocess.run(["openroad", "-no_init", "-exit", str(whole.ROOT / "flow/slack.tcl")],
                            capture_output=True, text=True, env=environment)
    (work / f"slack_{library}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout:
        raise RuntimeError(f"the timing run at {library} failed")
    return worst_slack(result.stdout)


def main():
    work = folder()
    run_stages(work)
    print(f"route_violations = {route_violations(work)}")
    for corner, library in CORNERS.items():
        setup, hold = corner_slack(work, library)
        print(f"{corner}_setup_ns = {setup:.4f}")
        print(f"{corner}_hold_ns = {hold:.4f}")
        print(f"{corner}_slack_ns = {min(setup, hold):.4f}")


if __name__ == "__main__":
    whole.command("flow", main)
