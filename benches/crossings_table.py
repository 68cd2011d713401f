"""Writes doc/crossings.rst from the signoff sim folders that `make crossings` leaves."""

import csv
import re
import sys
import tomllib
from pathlib import Path

from benches.measure import figures
from benches.mismatch_table import commit, table

CONFIG = Path("crossings/crossings.toml")
LIMITS = Path("signoff/bitsill.limits.toml")
CHANNEL = Path("signoff/bitsill.toml")
EXTRACTED = re.compile(r"^\*\s+(\w+), extracted by ", re.MULTILINE)


def corners():
    """Corner settings of the crossing configuration, by name."""
    config = tomllib.loads(CONFIG.read_text())
    return {corner["name"]: corner for corner in config.get("corner", [])}


def rows_of(benches):
    """Locked rows whose figure comes from one of these benches, in the limits file's order."""
    limits = tomllib.loads(LIMITS.read_text())
    return [row for row in limits.get("spec", []) if row["figure"].split(".")[0] in benches]


def own_rows_of(bench):
    """The channel configuration's own rows (not the locked ones) on figures of this bench, as (name, min, max)."""
    config = tomllib.loads(CHANNEL.read_text())
    found = []
    for row in config.get("spec", []):
        owner, _, name = row.get("figure", "").partition(".")
        if owner == bench and name:
            found.append((name, row.get("min"), row.get("max")))
    return found


def extracted_cells(folder, bench, corner):
    """Cells that a bench's runs at a corner simulated from an extracted netlist, read from the cells.spice that
    signoff wrote for each run; a bench of mismatch rows has only its seeds' runs."""
    runs = Path(folder) / "spec" / bench
    netlists = [runs / corner / "cells.spice"] + sorted(runs.glob(f"{corner}_sample_*/cells.spice"))
    netlists = [netlist for netlist in netlists if netlist.exists()]
    if not netlists:
        raise OSError(f"{bench} at {corner}: no run left a cells.spice")
    cells = set()
    for netlist in netlists:
        text = netlist.read_text(errors="replace")
        if ".subckt" not in text.lower():
            raise ValueError(f"{netlist}: holds no subcircuit")
        cells.update(EXTRACTED.findall(text))
    return sorted(cells)


def spec_table(folder):
    """The sim's spec/table.md as a dict from the row's words to its cells, and its values.csv rows."""
    text = (Path(folder) / "spec" / "table.md").read_text()
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise ValueError(f"{folder}: table.md holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    entries = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ValueError(f"{folder}: garbled table line {line!r}")
        entries[cells[0]] = dict(zip(header, cells))
    with open(Path(folder) / "spec" / "values.csv", newline="") as handle:
        values = list(csv.DictReader(handle))
    return entries, values


def printed_figure(folder, bench, corner, name):
    """A figure as the nominal run of a bench printed it, or None."""
    log = Path(folder) / "spec" / bench / corner / "run.log"
    try:
        return figures(log.read_text(errors="replace"), required=[name])[name]
    except (OSError, ValueError):
        return None


def verdict(build, corner, name):
    """The sim's own line on a row, as it printed it to the corner's log."""
    try:
        text = (Path(build) / f"{corner}.log").read_text(errors="replace")
    except OSError:
        return ""
    for line in text.splitlines():
        if line.startswith(f"row {name}, "):
            return f"It printed: \"{line.strip()}\"."
    return ""


def offsets(folder, bench, corner):
    log = Path(folder) / "spec" / bench / corner / "run.log"
    try:
        return figures(log.read_text(errors="replace"), required=["offset_mv"])["offset_mv"]
    except (OSError, ValueError):
        return None


def words(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def within(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def report(build, samples, benches, nominal_benches, offset_benches, names):
    settings = corners()
    rows = rows_of(benches)
    results = {}
    misses = []

    # which benches took an extracted netlist, from each nominal run
    drawn = {}
    for bench in benches + nominal_benches:
        for corner in names:
            folder = Path(build) / (corner if bench in benches else f"{corner}-nominal")
            try:
                cells = extracted_cells(folder, bench, corner)
            except (OSError, ValueError) as error:
                misses.append(f"{bench} at {corner}: its netlist could not be read ({error}).")
                continue
            for cell in cells:
                drawn.setdefault(cell, [])
                if bench not in drawn[cell]:
                    drawn[cell].append(bench)
    for corner in names:
        try:
            entries, values = spec_table(Path(build) / corner)
        except (OSError, ValueError) as error:
            entries, values = {}, []
            misses.append(f"{corner}: the run left no table ({error}).")
        for row in rows:
            entry = entries.get(row["about"])
            count = sum(1 for value in values if value["row"] == row["name"])
            if entry is None or not entry.get("Worst"):
                bench, name = row["figure"].split(".")
                printed = printed_figure(Path(build) / corner, bench, corner, name)
                status = entry["Status"] if entry else "no status"
                if printed is None:
                    results[row["name"], corner] = f"no figure, {status}"
                    misses.append(f"{row['name']} at {corner}: the bench printed no {name}, {status}.")
                else:
                    results[row["name"], corner] = f"{printed:g} printed, {status}"
                    misses.append(f"{row['name']} at {corner}: the bench printed {name} = {printed:g}, which "
                                  f"signoff sim marks {status}. {verdict(build, corner, row['name'])}")
                continue
            status = entry["Status"]
            cell = f"{entry['Worst']}"
            if count > 1:
                cell += f" (worst of {count})"
            if not status.startswith("met"):
                cell += f", {status}"
                misses.append(f"{row['name']} at {corner}: {entry['Worst']} {entry['Unit']} against "
                              f"{entry['Limit']}, {status}.")
            results[row["name"], corner] = cell

    lines = ["Crossings", "=========", "",
             "The channel is signed off at tt, slow and fast. The specification's ranges also allow the corners",
             "below, where supply, temperature or passives do not move with the transistors. Each block's short",
             "benches ran once at each of them through ``signoff sim crossings/crossings.toml``, a configuration",
             "that includes signoff/bitsill.toml and adds these corners. CI runs only signoff/\\*.toml, so it never",
             "runs them, and ``make crossings`` (mk/crossings.mk) does. This file is generated by",
             "benches/crossings_table.py from that run's spec/table.md, spec/values.csv, netlists and run logs,",
             f"on {commit()}.", ""]
    if drawn:
        parts = [f"{words(users)} took the extracted layout of {cell}" for cell, users in sorted(drawn.items())]
        lines += [f"Every cell was simulated from its schematic, except that {' and '.join(parts)}.", ""]
    else:
        lines += ["Every cell was simulated from its schematic.", ""]

    corner_rows = []
    for corner in names:
        setting = settings.get(corner, {})
        corner_rows.append((corner, setting.get("process", ""), setting.get("vdd", ""), setting.get("temp", ""),
                            setting.get("res", "typ"), setting.get("cap", "typ"), setting.get("hbt", "typ")))
    lines += ["Corners", "-------", ""]
    lines += table(("Corner", "MOS", "VDDA (V)", "Temperature (C)", "Resistors", "Capacitors", "HBT"), corner_rows)
    lines += ["", f"fine_offset ran its first {samples} mismatch seeds at each corner, in place of the row's 16.", ""]

    result_rows = []
    for row in rows:
        limit = " and ".join(part for part in (f"at least {row['min']}" if "min" in row else "",
                                               f"at most {row['max']}" if "max" in row else "") if part)
        result_rows.append([row["name"], f"{limit} {row.get('unit', '')}".strip()]
                           + [results[row["name"], corner] for corner in names])
    lines += ["Rows", "----", ""]
    lines += table(["Row", "Limit"] + names, result_rows)
    lines.append("")

    seed_rows = []
    for row in rows:
        bench, name = row["figure"].split(".")
        if row.get("samples"):
            continue
        cells = []
        for corner in names:
            values = [printed_figure(Path(build) / corner, bench, f"{corner}_sample_{seed}", name)
                      for seed in range(1, samples + 1)]
            found = [value for value in values if value is not None]
            missing = len(values) - len(found)
            cell = f"{min(found):g} to {max(found):g}" if found else ""
            if missing:
                cell = f"{cell}, {missing} printed none".lstrip(", ")
            cells.append(cell)
        seed_rows.append([row["name"]] + cells)
    if seed_rows:
        lines += ["Mismatch seeds of the other rows", "--------------------------------", "",
                  f"With ``--samples {samples}`` signoff sim also ran seeds 1 to {samples} of every other bench.",
                  "Those rows are judged on the nominal run above, so the seeds' figures below are printed",
                  "for information only, as the least and greatest of each row's figure.", ""]
        lines += table(["Row"] + names, seed_rows)
        lines.append("")

    for bench in nominal_benches:
        bound_rows = []
        for name, low, high in own_rows_of(bench):
            limit = " and ".join(part for part in (f"at least {low}" if low is not None else "",
                                                   f"at most {high}" if high is not None else "") if part)
            cells = []
            for corner in names:
                value = printed_figure(Path(build) / f"{corner}-nominal", bench, corner, name)
                if value is None:
                    cells.append("no figure")
                    misses.append(f"{bench} at {corner}: the bench printed no {name}.")
                elif not within(value, low, high):
                    cells.append(f"{value:g}, missed")
                    misses.append(f"{bench}.{name} at {corner}: {value:g} against {limit}.")
                else:
                    cells.append(f"{value:g}")
            bound_rows.append([name, limit] + cells)
        if bound_rows:
            title = f"Rows of {bench}"
            lines += [title, "-" * len(title), "",
                      f"{bench} has no locked row. It ran once at each crossing on the nominal models, and its",
                      "figures are held to the project's own rows in signoff/bitsill.toml.", ""]
            lines += table(["Figure", "Bound"] + names, bound_rows)
            lines.append("")

    offset_rows = []
    for bench in offset_benches:
        cells = []
        for corner in names:
            value = offsets(Path(build) / f"{corner}-nominal", bench, corner)
            if value is None:
                misses.append(f"{bench} at {corner}: the bench printed no offset.")
            cells.append("no figure" if value is None else f"{round(value, 4) + 0.0:.4f}")
        offset_rows.append([bench] + cells)
    if offset_benches:
        lines += ["Block offsets without mismatch", "------------------------------", "",
                  "The block offset benches ran once at each crossing on the nominal models, which shows the",
                  "systematic part and that each block still works there. Offsets are input-referred, in mV.", ""]
        lines += table(["Bench"] + names, offset_rows)
        lines.append("")

    lines += ["Blocks not covered", "------------------", "",
              "level_down has no bench short of the whole-channel conversions, which are not run at the crossings,",
              "so it is not covered here. The phases bench drives it from the comparator but measures nothing on",
              "it.", ""]

    lines += ["Misses", "------", ""]
    if misses:
        lines.append("The following failed or missed their row at a crossing:")
        lines.append("")
        lines += [f"- {miss}" for miss in misses]
    else:
        lines.append("Every row above was met at every crossing, and every bench printed its figures.")
    return "\n".join(lines) + "\n", bool(misses)


def main(argv):
    if len(argv) < 6:
        sys.exit("usage: python3 -m benches.crossings_table BUILD SAMPLES 'BENCH...' 'NOMINAL...' 'OFFSET...' "
                 "CORNER...")
    text, missed = report(argv[0], int(argv[1]), argv[2].split(), argv[3].split(), argv[4].split(), argv[5:])
    sys.stdout.write(text)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
