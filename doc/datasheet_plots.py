#!/usr/bin/env python3
"""The datasheet's main curves as PNGs, from named runs: datasheet_plots.py OUT_DIR --model MD --values CSV ...

Reads the model's sweep (doc/model_sweep.md, which names its own run), a whole sign-off run's spec/values.csv, a
run folder of the energy bench, the bitcell's butterfly runs (snm_curves) and, if given, the access bench's runs at
the crossings, and writes datasheet_energy.png, datasheet_access.png, datasheet_butterfly.png and
datasheet_power.png into OUT_DIR. Every input is read before any plot is drawn; a missing file, row, heading or
number fails. `make plots` runs it.
"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff", "sf", "fs")
WINDOWS = (0, 1, 2, 3, 4)
RATES = (0, 25, 50, 75, 100)
CLOCK_MHZ = 100
ACCESS_LIMIT_NS = 8
POWER_LIMIT_UW = 150
BUTTERFLY_ROWS = 1602
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}
MARKERS = {"tt": "o", "ss": "v", "ff": "^", "sf": "s", "fs": "D"}


class PlotError(ValueError):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: not finite: {text!r}")
    return value


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror or error}") from None


# model sweep (model/sweep_table.py)

def model_section(path, vdd):
    """The lines under the heading of one supply, up to the next heading."""
    lines = read_text(path).splitlines()
    heading = f"### {vdd:g} V: mean read energy (pJ) against the correct-prediction rate and N"
    if heading not in lines:
        raise PlotError(f"{path}: no heading {heading!r}")
    start = lines.index(heading) + 1
    end = next((index for index in range(start, len(lines)) if lines[index].startswith("#")), len(lines))
    return lines[start:end]


def model_energy(path, vdd):
    """{N: [pJ at each rate of RATES]} from the table under the supply's heading."""
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")]
             for line in model_section(path, vdd) if line.startswith("|")]
    columns = ["Rate"] + [f"N = {n}" for n in WINDOWS]
    if not cells or cells[0] != columns:
        raise PlotError(f"{path}, {vdd:g} V: the table's header is not {' | '.join(columns)}")
    rows = {row[0]: row[1:] for row in cells[2:]}
    energy = {n: [] for n in WINDOWS}
    for rate in RATES:
        row = rows.get(f"{rate}%")
        if row is None:
            raise PlotError(f"{path}, {vdd:g} V: no row {rate}%")
        if len(row) != len(WINDOWS):
            raise PlotError(f"{path}, {vdd:g} V, {rate}%: {len(row)} cells, not {len(WINDOWS)}")
        for n, cell in zip(WINDOWS, row):
            energy[n].append(number(cell, f"{path}, {vdd:g} V, {rate}%, N = {n}"))
    return energy


def model_access(path, vdd):
    found = [match[1] for line in model_section(path, vdd) if (match := re.match(r"Access time (\S+) ns\.", line))]
    if len(found) != 1:
        raise PlotError(f"{path}, {vdd:g} V: {len(found)} lines 'Access time X ns', not one")
    return number(found[0], f"{path}, {vdd:g} V, access time")


def model_supplies(path):
    supplies = [number(match[1], path) for line in read_text(path).splitlines()
                if (match := re.match(r"### (\S+) V: mean read energy", line))]
    if not supplies:
        raise PlotError(f"{path}: no supply's heading")
    return sorted(supplies)


def model_run(path):
    """The run that the sweep's text names for its parameters."""
    match = re.search(r"at tt and each supply\s+\(([^()]+)\)\.", read_text(path))
    if not match or match[1] == "the run is not named":
        raise PlotError(f"{path}: the sweep names no run")
    return match[1]


# signoff's values.csv

def values(path, row):
    """[(where, value, unit, netlist)] of one row of a values.csv."""
    text = read_text(path)
    table = list(csv.reader(text.splitlines()))
    if not table or table[0] != VALUES_HEADER:
        raise PlotError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    found = []
    for index, line in enumerate(table[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise PlotError(f"{path}:{index}: {len(line)} fields, not {len(VALUES_HEADER)}")
        if line[0] == row:
            found.append((line[1], number(line[2], f"{path}:{index}"), line[3], line[4]))
    if not found:
        raise PlotError(f"{path}: no row {row}")
    return found


def where_parts(where):
    """'ss temp=0 vdd=0.9' as ('ss', {'temp': 0.0, 'vdd': 0.9})."""
    words = where.split()
    if not words or words[0] not in CORNERS:
        raise PlotError(f"{where!r}: no corner")
    changes = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals:
            raise PlotError(f"{where!r}: {word!r} is not NAME=VALUE")
        changes[name] = number(value, where)
    return words[0], changes


def one_unit(rows, unit, path, row):
    if any(found[2] != unit for found in rows):
        raise PlotError(f"{path}: row {row} not in {unit}")


def read_access_corners(path):
    """{corner: ns} of the read_access row at 0.9 V, one value at each corner."""
    rows = values(path, "read_access")
    one_unit(rows, "ns", path, "read_access")
    access = {}
    for where, value, _, _ in rows:
        corner, changes = where_parts(where)
        if changes.get("vdd") != 0.9:
            raise PlotError(f"{path}: read_access at {where}, not at 0.9 V")
        if corner in access:
            raise PlotError(f"{path}: read_access twice at {corner}")
        access[corner] = value
    missing = [corner for corner in CORNERS if corner not in access]
    if missing:
        raise PlotError(f"{path}: no read_access at {', '.join(missing)}")
    return {corner: access[corner] for corner in CORNERS}


def crossing_folders(folder):
    """The access bench's run folders of `make crossings`, FOLDER/access/POINT."""
    points = sorted(path for path in (Path(folder) / "access").glob("*") if path.is_dir())
    if not points:
        raise PlotError(f"{folder}: no runs of the access bench in access/")
    return points


def crossing_points(folder):
    """[(label, vdd, ns)] from the access bench's runs at the crossings, FOLDER/access/POINT/spec/values.csv."""
    points = crossing_folders(folder)
    found = []
    for point in points:
        path = point / "spec" / "values.csv"
        rows = values(path, "read_access")
        one_unit(rows, "ns", path, "read_access")
        for where, value, _, _ in rows:
            corner, changes = where_parts(where)
            if "vdd" not in changes:
                raise PlotError(f"{path}: read_access at {where}, no supply")
            label = f"{corner} {changes['vdd']:g} V" + f" {changes['temp']:g} C" * ("temp" in changes)
            found.append((label, changes["vdd"], value))
    return found


def power_points(path):
    """{N: (core uW, generator uW)} at N = 0 and 4 from the power rows, each at tt (1.2 V) alone."""
    def one(row):
        rows = values(path, row)
        one_unit(rows, "uW", path, row)
        if [where for where, *_ in rows] != ["tt"]:
            raise PlotError(f"{path}: row {row} at {', '.join(where for where, *_ in rows)}, not at tt alone")
        return rows[0][1]

    points = {}
    for n, suffix in ((0, "_n0"), (4, "")):
        whole, generator = one("power" + suffix), one("predictor_power_alone" + suffix)
        if not 0 <= generator <= whole:
            raise PlotError(f"{path}: predictor_power_alone{suffix} {generator} uW is not within power{suffix} "
                            f"{whole} uW")
        points[n] = (whole - generator, generator)
    return points


# run folders

def array_netlist(*benches):
    """'extracted' or 'schematic': the array in the cells.spice of every run of the benches, BENCH/POINT/cells.spice."""
    for bench in benches:
        if not any(path.is_dir() for path in Path(bench).glob("*")):
            raise PlotError(f"{bench}: no runs")
    runs = sorted(path for bench in benches for path in Path(bench).glob("*") if path.is_dir())
    words = set()
    for run in runs:
        text = read_text(run / "cells.spice")
        if re.search(r"^\* array, extracted by ", text, re.M):
            words.add("extracted")
        elif re.search(r"^\.subckt array ", text, re.M | re.I):
            words.add("schematic")
        else:
            raise PlotError(f"{run / 'cells.spice'}: no array")
    if len(words) != 1:
        raise PlotError(f"{', '.join(map(str, benches))}: the array is extracted in some runs and not in others")
    return words.pop()


def measurements(log):
    """{name: value} of the 'Measurements' lines of an ngspice log."""
    lines = read_text(log).splitlines()
    heads = [index for index, line in enumerate(lines) if line.strip().startswith("Measurements for")]
    if not heads:
        raise PlotError(f"{log}: no measurements")
    found = {}
    for line in lines[heads[-1] + 1:]:
        match = re.match(r"^(\w+)\s*=\s*(\S+)", line)
        if match:
            found[match[1]] = match[2]
        elif found and not line.strip():
            break
    return found


def energy_run(folder):
    """(energy_100_pj, energy_0_pj) of a run folder of the energy bench at tt, 0.9 V."""
    log = Path(folder) / "spec" / "energy" / "tt_vdd_0.9" / "run.log"
    found = measurements(log)
    figures = []
    for name in ("energy_100_pj", "energy_0_pj"):
        if name not in found:
            raise PlotError(f"{log}: no measurement {name}")
        figures.append(number(found[name], f"{log}, {name}"))
    return tuple(figures)


def butterfly(path):
    """The two curves of a snm_curves.dat: ((q, qb) with q forced, (q, qb) with qb forced)."""
    rows = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if len(rows) != BUTTERFLY_ROWS:
        raise PlotError(f"{path}: {len(rows)} rows, not {BUTTERFLY_ROWS}")
    q, qb = [], []
    for index, row in enumerate(rows, 1):
        if len(row) != 4:
            raise PlotError(f"{path}:{index}: {len(row)} columns, not 4")
        _, q_value, _, qb_value = (number(word, f"{path}:{index}") for word in row)
        q.append(q_value)
        qb.append(qb_value)
    half = BUTTERFLY_ROWS // 2
    return (q[:half], qb[:half]), (q[half:], qb[half:])


def model_core_power(path):
    """[uW at each N]: the model's mean read energy at 50% and 1.2 V, a read every cycle at 100 MHz."""
    return [line[RATES.index(50)] * CLOCK_MHZ for line in model_energy(path, 1.2).values()]


def hold_snm(log):
    found = re.findall(r"^hold_snm_mv = (\S+)", read_text(log), re.M)
    if len(found) != 1:
        raise PlotError(f"{log}: {len(found)} lines 'hold_snm_mv = ...', not one")
    return number(found[0], f"{log}, hold_snm_mv")


def butterfly_runs(folder, corners):
    """{corner: (curves, hold SNM mV)} from FOLDER/spec/snm_curves/CORNER_vdd_0.9/."""
    runs = {}
    for corner in corners:
        run = Path(folder) / "spec" / "snm_curves" / f"{corner}_vdd_0.9"
        runs[corner] = (butterfly(run / "snm_curves.dat"), hold_snm(run / "run.log"))
    return runs


# plots

def figure(title, caption):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    pyplot.rcParams.update({"font.size": 8.5, "axes.titlesize": 10, "legend.fontsize": 7.5})
    drawn, axes = pyplot.subplots(figsize=(6.4, 4.2), dpi=100)
    axes.set_title(title)
    axes.grid(True, color="0.88", linewidth=0.6)
    drawn.text(0.01, 0.01, caption, fontsize=6.8, color="0.25", va="bottom", ha="left", wrap=True)
    drawn.subplots_adjust(left=0.1, right=0.97, top=0.92, bottom=0.22)
    return pyplot, drawn, axes


def save(pyplot, drawn, path):
    drawn.savefig(path, dpi=100)
    pyplot.close(drawn)
    print(f"datasheet_plots: {path}")


def plot_energy(path, energy, transistor, names):
    pyplot, drawn, axes = figure(
        "Mean read energy against correct prediction, 0.9 V tt",
        f"Model: doc/model_sweep.md, 512 synthetic reads a point, PRED from the generator ({names['model']}).\n"
        f"Transistors: energy bench, array {names['energy_array']}, PRED pins held, mean of two reads of each kind "
        f"({names['energy']}).")
    colours = pyplot.get_cmap("viridis")
    for n in WINDOWS:
        axes.plot(RATES, energy[n], marker=".", color=colours(n / (len(WINDOWS) - 0.5)), linewidth=1.2,
                  label=f"model, N = {n}")
    axes.plot([100, 0], transistor, linestyle="none", marker="X", markersize=9, color="tab:red",
              label="transistors, PRED held (no pred-line flips)")
    for rate, value in zip((100, 0), transistor):
        axes.annotate(f"{value:.3f} pJ", (rate, value), textcoords="offset points", xytext=(-8 if rate else 8, -12),
                      ha="right" if rate else "left", fontsize=7.5, color="tab:red")
    axes.set_xlabel("Correct-prediction rate (%)")
    axes.set_ylabel("Mean read energy (pJ)")
    axes.set_xlim(-4, 104)
    axes.set_ylim(0, max(max(line) for line in energy.values()) * 1.1)
    axes.set_xticks(RATES)
    axes.legend(loc="upper right")
    save(pyplot, drawn, path)


def plot_access(path, supplies, model, corners, crossings, names):
    caption = (f"Model: doc/model_sweep.md, tt ({names['model']}).\n"
               f"Transistors: access bench, array {names['access_array']}, each corner at its own temperature "
               f"({names['ci']})")
    if crossings:
        caption += (f";\nat the crossings of supply and temperature, array {names['crossings_array']} "
                    f"({names['crossings']})")
    caption += ". The corners at 0.9 V stand side by side."
    pyplot, drawn, axes = figure("Read access time against supply", caption)
    axes.plot(supplies, model, marker="o", markersize=4, color="0.3", label="model, tt")
    for offset, (corner, value) in enumerate(corners.items(), -2):
        axes.plot([0.9 + 0.008 * offset], [value], linestyle="none", marker=MARKERS[corner], markersize=7,
                  markerfacecolor="none", markeredgewidth=1.4, color=COLOURS[corner],
                  label=f"transistors, {corner}: {value:.2f} ns")
    for label, vdd, value in crossings:
        corner = label.split()[0]
        axes.plot([vdd], [value], linestyle="none", marker=MARKERS[corner], markersize=7, color=COLOURS[corner],
                  label=f"crossing, {label}: {value:.2f} ns")
    axes.hlines(ACCESS_LIMIT_NS, 0.875, 0.925, color="tab:red", linewidth=2.5,
                label=f"limit {ACCESS_LIMIT_NS} ns at 0.9 V")
    axes.set_xlabel("Supply (V)")
    axes.set_ylabel("Read access time (ns)")
    axes.set_xlim(0.86, 1.36)
    axes.set_xticks(supplies)
    axes.set_ylim(0, ACCESS_LIMIT_NS * 1.15)
    axes.legend(loc="upper right", ncol=1 if len(crossings) < 3 else 2)
    save(pyplot, drawn, path)


def plot_butterfly(path, runs, names):
    pyplot, drawn, axes = figure(
        "Bitcell hold butterfly, 0.9 V",
        "Transistors: the bitcell's schematic alone, no mismatch, wordlines low, each corner at its own temperature.\n"
        f"Solid: qb with q forced; dashed: q with qb forced. Run: {names['snm']}.")
    for corner, ((first, second), snm) in runs.items():
        axes.plot(first[0], first[1], color=COLOURS[corner], linewidth=1.1, label=f"{corner}: hold SNM {snm:.0f} mV")
        axes.plot(second[0], second[1], color=COLOURS[corner], linewidth=1.1, linestyle="--")
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.set_xlim(-0.02, 0.92)
    axes.set_ylim(-0.02, 0.92)
    axes.set_aspect("equal")
    axes.legend(loc="upper left", bbox_to_anchor=(1.04, 1))
    drawn.subplots_adjust(left=0.06, right=0.66)
    save(pyplot, drawn, path)


def plot_power(path, model, transistor, names):
    pyplot, drawn, axes = figure(
        "Power at 100 MHz, 1.2 V tt, 50% correct prediction",
        f"Transistors: power benches, array {names['power_array']}, the generator's routed netlist with its wire "
        f"({names['ci']}); N = 1 to 3 were not simulated on transistors.\n"
        f"Model: mean read energy at 50% from doc/model_sweep.md times 100 MHz ({names['model']}).")
    axes.plot(WINDOWS, model, marker="o", markersize=4, color="0.3", label="model, core alone, a read every cycle")
    ns = sorted(transistor)
    cores = [transistor[n][0] for n in ns]
    generators = [transistor[n][1] for n in ns]
    axes.bar(ns, cores, width=0.5, color="tab:blue", alpha=0.8, label="transistors, core")
    axes.bar(ns, generators, width=0.5, bottom=cores, color="tab:orange", alpha=0.8,
             label="transistors, predictor generator")
    for n, core, generator in zip(ns, cores, generators):
        axes.annotate(f"{core + generator:.0f} uW", (n, core + generator), textcoords="offset points",
                      xytext=(0, 3), ha="center", fontsize=7.5)
        axes.annotate(f"{core:.0f}", (n, core / 2), ha="center", va="center", fontsize=7.5, color="white")
        axes.annotate(f"{generator:.0f}", (n, core + generator / 2), ha="center", va="center", fontsize=7.5)
    axes.axhline(POWER_LIMIT_UW, color="tab:red", linewidth=1.2, linestyle="--",
                 label=f"limit {POWER_LIMIT_UW} uW, whole macro")
    axes.set_xlabel("N (window of 2^N reads)")
    axes.set_ylabel("Power (uW)")
    axes.set_xticks(WINDOWS)
    axes.set_xlim(-0.6, 4.6)
    axes.set_ylim(0, max(core + generator for core, generator in transistor.values()) * 1.4)
    axes.legend(loc="upper center", ncol=2)
    save(pyplot, drawn, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", type=Path, help="folder of the PNGs")
    parser.add_argument("--model", type=Path, required=True, help="doc/model_sweep.md")
    parser.add_argument("--values", type=Path, required=True, help="spec/values.csv of a whole sign-off run")
    parser.add_argument("--ci-run", required=True, help="the run that left --values")
    parser.add_argument("--energy", type=Path, required=True, help="a run folder of the energy bench, tt 0.9 V")
    parser.add_argument("--energy-run", required=True)
    parser.add_argument("--snm", type=Path, required=True, help="a run folder of snm_curves at 0.9 V")
    parser.add_argument("--snm-run", required=True)
    parser.add_argument("--corners", default=",".join(CORNERS), help="the corners of the butterfly")
    parser.add_argument("--crossings", type=Path, help="the folder of `make crossings`, for its access runs")
    parser.add_argument("--crossings-run")
    args = parser.parse_args(argv)
    try:
        names = {"ci": args.ci_run, "energy": args.energy_run, "snm": args.snm_run,
                 "crossings": args.crossings_run if args.crossings else "-"}
        empty = [name for name, text in names.items() if not (text or "").strip()]
        if empty:
            raise PlotError(f"no name for the run of {', '.join(empty)}")
        corners = args.corners.split(",")
        if any(corner not in CORNERS for corner in corners):
            raise PlotError(f"--corners {args.corners}: not among {', '.join(CORNERS)}")
        spec = args.values.parent
        names |= {"model": model_run(args.model), "energy_array": array_netlist(args.energy / "spec" / "energy"),
                  "access_array": array_netlist(spec / "access"),
                  "power_array": array_netlist(spec / "power", spec / "power_n0")}
        supplies = model_supplies(args.model)
        energy = model_energy(args.model, 0.9), energy_run(args.energy)
        crossings = []
        if args.crossings:
            crossings = crossing_points(args.crossings)
            names["crossings_array"] = array_netlist(
                *(point / "spec" / "access" for point in crossing_folders(args.crossings)))
        access = [model_access(args.model, vdd) for vdd in supplies], read_access_corners(args.values), crossings
        runs = butterfly_runs(args.snm, corners)
        power = model_core_power(args.model), power_points(args.values)
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    plot_energy(args.out / "datasheet_energy.png", *energy, names)
    plot_access(args.out / "datasheet_access.png", supplies, *access, names)
    plot_butterfly(args.out / "datasheet_butterfly.png", runs, names)
    plot_power(args.out / "datasheet_power.png", *power, names)
    return 0


if __name__ == "__main__":
    sys.exit(main())
