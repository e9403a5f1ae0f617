#!/usr/bin/env python3
"""The long benches' figures at each simulator setting against the reference run, from the folders that
`make accuracy` leaves, as reStructuredText tables: accuracy_table.py FOLDER [BENCH ...]"""

import argparse
import re
import sys
from pathlib import Path

SETTINGS = {
    "reference": "half step, reltol 1e-5",
    "before": "before: 0.1 ns, reltol 1e-4",
    "step": "0.2 ns step",
    "reltol": "reltol 1e-3",
    "halfstep": "50 ps step",
    "tightreltol": "reltol 1e-5",
    "midreltol": "reltol 3e-5",
    "modreltol": "reltol 3e-4",
}
BENCHES = ["image", "power", "power_n0", "energy", "access", "column_mc_ss", "column_mc_ff"]

# how each judged row may differ from the reference
KINDS = {
    "image": "count", "pred_margin": "time",
    "function_typical": "count", "power": "power", "predictor_power_alone": "power",
    "predictor_power_pred": "count", "power_share": "exact", "power_flips": "exact",
    "power_n0": "power", "predictor_power_alone_n0": "power", "power_n0_errors": "count",
    "power_n0_share": "exact", "power_n0_flips": "exact",
    "energy_ratio": "energy", "energy_ratio_stretch": "energy", "energy_reads": "count",
    "read_access": "time",
    "mismatch_failures": "count", "miss_margin": "margin", "hit_margin": "margin",
}
RELATIVE = {"time": 0.01, "power": 0.01, "energy": 0.01}
MARGIN_MV = 5.0
SETTING_TOKEN = re.compile(r"\s*\b(?:tstep|reltol)=\S+")


class AccuracyError(RuntimeError):
    pass


def read_values(path):
    """{(row, where): value} of a run's spec/values.csv, the where without the step that the setting gave."""
    try:
        lines = Path(path).read_text().strip().split("\n")
    except OSError as error:
        raise AccuracyError(f"{path}: {error.strerror}") from None
    if not lines or lines[0].split(",")[:3] != ["row", "where", "value"]:
        raise AccuracyError(f"{path}: no header row,where,value")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) < 3:
            raise AccuracyError(f"{path}:{number}: not row,where,value: {line!r}")
        row, where, text = fields[:3]
        try:
            value = float(text)
        except ValueError:
            raise AccuracyError(f"{path}:{number}: {row} has no number: {text!r}") from None
        if value != value:
            raise AccuracyError(f"{path}:{number}: {row} is {text}")
        values[(row, " ".join(SETTING_TOKEN.sub("", where).split()))] = value
    return values


def read_cpu(path):
    """CPU seconds (user and system) and the exit code from a .time file of `make accuracy`."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise AccuracyError(f"{path}: {error.strerror}") from None
    cpu = re.search(r"^cpu_s ([0-9.]+) ([0-9.]+) wall_s ([0-9.:]+)$", text, re.M)
    code = re.search(r"^rc (-?[0-9]+)$", text, re.M)
    if not cpu or not code:
        raise AccuracyError(f"{path}: no cpu_s and rc lines")
    return float(cpu[1]) + float(cpu[2]), int(code[1])


def judged(values):
    """The values whose rows this study judges; a row it does not know fails."""
    unknown = sorted({row for row, _ in values} - set(KINDS))
    if unknown:
        raise AccuracyError(f"no tolerance for the rows {', '.join(unknown)}")
    return values


def differs(kind, value, reference):
    """How far value lies from reference in the kind's terms, and whether that is outside the tolerance."""
    if kind == "margin":
        return f"{value - reference:+.1f} mV", abs(value - reference) > MARGIN_MV
    if kind in RELATIVE:
        if reference == 0:
            raise AccuracyError("a reference of zero for a relative tolerance")
        change = (value - reference) / abs(reference)
        return f"{100 * change:+.2f}%", abs(change) > RELATIVE[kind]
    if kind in ("count", "exact"):
        same = abs(value - reference) <= 1e-9 * max(1.0, abs(reference))
        return ("equal" if same else f"{value - reference:+g}"), not same
    raise AccuracyError(f"no tolerance kind {kind}")


def compare(runs):
    """For {setting: values}, each setting's misses against the reference: {setting: [(row, where, note)]}."""
    if "reference" not in runs:
        raise AccuracyError("no reference run")
    reference = judged(runs["reference"])
    if not reference:
        raise AccuracyError("the reference run gave no figure")
    misses = {}
    for setting, values in runs.items():
        judged(values)
        if not values and setting != "reference":
            # a run that gave no figure (a simulation that stopped) agrees with nothing
            misses[setting] = [("every figure", "", "none: the run gave no figure")]
            continue
        if set(values) != set(reference):
            missing = sorted(set(reference) ^ set(values))
            raise AccuracyError(f"{setting}: not the reference's figures: {missing[0][0]} at {missing[0][1]}")
        misses[setting] = []
        for key in sorted(reference):
            note, out = differs(KINDS[key[0]], values[key], reference[key])
            if out:
                misses[setting].append((key[0], key[1], note))
    return misses


# a setting counts as cheaper than CI's only when it saves this share of CPU, since runs of one deck beside others on
# a loaded machine differ by several percent
SAVING = 0.10


def cheapest(misses, cpu):
    """The setting with the least CPU among those with no miss, the reference aside unless it is alone; the setting
    from before the study stays where it agrees and no other saves SAVING of its time."""
    agreeing = [setting for setting, missed in misses.items() if not missed and setting != "reference"]
    if not agreeing:
        return "reference"
    best = min(agreeing, key=lambda setting: (cpu[setting], setting))
    if "before" in agreeing and cpu[best] > (1 - SAVING) * cpu["before"]:
        return "before"
    return best


def table(runs, cpu, codes):
    """A line a judged figure and a column a setting, each value with its distance from the reference, then the CPU
    time and whether every figure lies within its tolerance."""
    misses = compare(runs)
    settings = [name for name in SETTINGS if name in runs]
    header = ["Figure", "Where"] + [SETTINGS[setting] for setting in settings]
    body = []
    for key in sorted(runs["reference"]):
        reference = runs["reference"][key]
        cells = list(key)
        for setting in settings:
            value = runs[setting].get(key)
            cells.append("none" if value is None else f"{value:.6g}" if setting == "reference" else
                         f"{value:.6g} ({differs(KINDS[key[0]], value, reference)[0]})")
        body.append(cells)
    body.append(["CPU (s)", ""] + [f"{cpu[setting]:,.0f}" + ("" if codes[setting] == 0 else f" (rc {codes[setting]})")
                                   for setting in settings])
    body.append(["Within tolerance", ""] + ["" if setting == "reference" else "yes" if not misses[setting] else "no"
                                            for setting in settings])
    return rst(header, body), cheapest(misses, cpu), misses


def rst(header, body):
    widths = [max(len(str(row[column])) for row in [header] + body) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    line = lambda cells: " ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(cells) for cells in body] + [rule])


def bench_runs(folder, bench):
    runs, cpu, codes = {}, {}, {}
    for setting in SETTINGS:
        run = Path(folder) / f"{bench}-{setting}"
        if not run.exists() and setting not in ("reference", "before"):
            continue
        runs[setting] = read_values(run / "spec" / "values.csv")
        cpu[setting], codes[setting] = read_cpu(Path(folder) / f"{bench}-{setting}.time")
    return runs, cpu, codes


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder")
    parser.add_argument("benches", nargs="*", default=BENCHES)
    args = parser.parse_args(argv)
    try:
        for bench in args.benches:
            runs, cpu, codes = bench_runs(args.folder, bench)
            text, choice, misses = table(runs, cpu, codes)
            print(f"{bench}: cheapest setting within tolerance: {SETTINGS[choice]}\n\n{text}\n")
            for setting, missed in misses.items():
                for row, where, note in missed:
                    print(f"{bench}: {SETTINGS[setting]}: {row} {where} {note}, outside its tolerance")
            print()
    except AccuracyError as error:
        print(f"accuracy_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
