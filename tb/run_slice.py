#!/usr/bin/env python3
"""Run a column slice's deck on the extracted array's wire load, as a signoff command bench: run_slice.py BENCH"""

import os
import re
import subprocess
import sys
from pathlib import Path

TB = Path(__file__).resolve().parent
sys.path.insert(0, str(TB))
import column_loads  # noqa: E402

KIT_FILE = re.compile(r"(^|/)sg13g2_stdcell\.spice$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^\s*Undefined parameter|"
                   r"Unable to open|Too (few|many) parameters for subcircuit|IC on non-existent node|"
                   r"could not find a valid modelname|Warning from checkvalid|^Warning: (upper|lower) limit")
MEASURE = re.compile(r"(?im)^\s*\.meas\w*\s+\w+\s+(\w+)")
RESULT = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
PARAM = re.compile(r"(?i)^\s*\.param\s")


class SliceError(RuntimeError):
    pass


def subcircuits(path):
    with open(path) as netlist:
        return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist.read())}


def assemble(bench, deck_path, header, netlist, loads_path):
    """The run deck: header, netlist, then the bench's deck with its includes sorted out. With no loads_path the
    deck holds the whole extracted array and must include no slice load."""
    defined = subcircuits(netlist)
    loads_name = f"{bench}_loads.inc"
    lines = deck_path.read_text().split("\n")
    out = [f"* {bench}, run by tb/run_slice.py", f'.include "{header}"', f'.include "{netlist}"']
    seen_loads = False
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib":
            continue  # the header loads the models
        if keyword in (".include", ".inc"):
            name = words[1].strip("'\"")
            if KIT_FILE.search(name):
                continue
            if name == loads_name:
                if loads_path is None:
                    raise SliceError(f"{deck_path}: includes {loads_name}, but its bench has no slice load")
                out.append(f'.include "{loads_path}"')
                seen_loads = True
                continue
            path = (deck_path.parent / name).resolve()
            if not path.is_file():
                raise SliceError(f"{deck_path}: no file {name}")
            inside = subcircuits(path)
            if not inside or not inside <= defined:  # stimulus and loads, or cells the netlist lacks
                out.append(f'.include "{path}"')
            continue
        out.append(line)
    if not seen_loads and loads_path is not None:
        raise SliceError(f"{deck_path}: no .include {loads_name}, so the extracted load would not reach the deck")
    return "\n".join(restated(out, header)) + "\n"


def restated(lines, header):
    """The deck's lines with the header's .param lines (the supply and each --at parameter) stated again before its
    .end, so that they win over the deck's own defaults of the same names, as signoff does for a deck bench: ngspice
    takes the last definition of a parameter. A run given --at reltol=X (SIGNOFF_RELTOL) ends with .option reltol=X,
    which wins over a deck's own reltol as the last option of its name does."""
    try:
        given = [line.strip() for line in Path(header).read_text().split("\n") if PARAM.match(line)]
    except OSError as error:
        raise SliceError(f"{header}: {error.strerror}") from None
    reltol = os.environ.get("SIGNOFF_RELTOL")
    if reltol is not None:
        try:
            value = float(reltol)
        except ValueError:
            value = 0.0
        if not 0 < value < 0.1:
            raise SliceError(f"reltol {reltol!r} is not a number between 0 and 0.1")
        given.append(f".option reltol={value:g}")
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    at = ends[-1] if ends else len(lines)
    if not given:
        return lines
    return lines[:at] + ["* the header's parameters again, over the deck's defaults"] + given + lines[at:]


def sample_header(header, folder):
    """The header, or with --at first_sample=M (SIGNOFF_FIRST_SAMPLE) a copy of it in folder whose mismatch seed is
    that of sample M - 1 + k of signoff's default draw for the run's sample k, so that chosen samples of a mismatch
    run can be run again: sample k of the default draw has seed k. ngspice keeps the first seed option that it reads,
    so the seed is changed in the header itself."""
    text = os.environ.get("SIGNOFF_FIRST_SAMPLE")
    if text is None:
        return header
    try:
        first = float(text)  # signoff gives a parameter as a number, 193.0
    except ValueError:
        first = 0.0
    if not (first >= 1 and first == int(first)):
        raise SliceError(f"first_sample {text!r} is not a whole number above 0")
    own = os.environ.get("SIGNOFF_SEED", "")
    if not re.fullmatch(r"[1-9][0-9]{0,3}", own):
        raise SliceError(f"first_sample needs a sample of signoff's default draw, seed 1 to 9999, not {own!r}")
    seed = int(first) - 1 + int(own)
    body = header.read_text()
    if "_mismatch" not in body:
        raise SliceError("first_sample needs the statistical models, which only a run with samples loads")
    body, count = re.subn(rf"(?im)^(\.option\b.*?\bseed=){own}\b", rf"\g<1>{seed}", body)
    if count != 1:
        raise SliceError(f"{header}: no single .option line with the seed {own}")
    out = folder / "header_sample.spice"
    out.write_text(body)
    return out


def judge(deck, log, need_measures=True):
    """The deck's measures from ngspice's output, in the deck's order; any error or missing value raises, and so does
    a deck without a measure unless need_measures is false (a deck whose figures come from its waveforms)."""
    if problems := [line.strip() for line in log.split("\n") if ERROR.search(line)]:
        raise SliceError(f"ngspice: {problems[0]}" + (f" (and {len(problems) - 1} more)" if len(problems) > 1 else ""))
    if "Doing analysis at TEMP" not in log:
        raise SliceError("ngspice ran no analysis")
    names = [name.lower() for name in MEASURE.findall(deck)]
    if not names and need_measures:
        raise SliceError("the deck has no measure")
    _, _, results = log.partition("Measurements for")
    found = {}
    for line in results.split("\n"):
        if match := RESULT.match(line):
            found.setdefault(match[1].lower(), match[2])
    values = {}
    for name in names:
        text = found.get(name)
        try:
            value = float(text)
        except (TypeError, ValueError):
            raise SliceError(f"the measure {name} has no value ({text or 'not printed'})") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise SliceError(f"the measure {name} is {text}")
        values[name] = text
    return values


def simulate(bench, folder, deck, deck_path, need_measures=True):
    """ngspice on an assembled deck in folder, as BENCH.sp with its log BENCH.log; the measures of deck_path."""
    run_deck = folder / f"{bench}.sp"
    run_deck.write_text(deck)
    log_path = folder / f"{bench}.log"
    with open(log_path, "w") as log:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", run_deck.name], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if done.returncode != 0:
        raise SliceError(f"ngspice exited with {done.returncode}; see {log_path}")
    try:
        return judge(deck_path.read_text(), text, need_measures)
    except SliceError as error:
        raise SliceError(f"{error}; see {log_path}") from None


def deck_file(bench, decks):
    """A slice's deck in the folder decks: NAME.sp for a slice FOLDER_NAME whose folder is FOLDER, else BENCH.sp."""
    folder = Path(decks)
    prefix = folder.name + "_"
    if bench.startswith(prefix) and len(bench) > len(prefix):
        return folder / f"{bench[len(prefix):]}.sp"
    return folder / f"{bench}.sp"


def deck_folder(bench):
    """Where a slice's deck lies: tb/FOLDER for a slice FOLDER_NAME when that folder exists, else tb/."""
    folder = TB / bench.split("_")[0]
    return folder if "_" in bench and folder.is_dir() else TB


def run(bench, decks=None, slices=column_loads.SLICES):
    """Loads, deck, ngspice and its measures, for the slice nodes slices[BENCH] and the deck that deck_file finds
    in decks (by default deck_folder's)."""
    try:
        folder, netlist, header = (Path(os.environ[f"SIGNOFF_{key}"]) for key in ("DIR", "NETLIST", "HEADER"))
    except KeyError as error:
        raise SliceError(f"{error.args[0]} is not set (signoff sets it for a command bench)") from None
    deck_path = deck_file(bench, deck_folder(bench) if decks is None else decks)
    if bench not in slices:
        raise SliceError(f"no slice {bench!r} in tb/column_loads.py")
    for path in (deck_path, netlist, header):
        if not path.is_file():
            raise SliceError(f"no file {path}")
    nodes = slices[bench]
    try:
        loads = column_loads.loads(netlist, nodes)
    except column_loads.LoadError as error:
        raise SliceError(str(error)) from None
    loads_path = folder / f"{bench}_loads.inc"
    loads_path.write_text(column_loads.include(bench, nodes, loads, netlist))
    header = sample_header(header, folder)
    deck = assemble(bench, deck_path, header.resolve(), netlist.resolve(), loads_path.resolve())
    measures = simulate(bench, folder, deck, deck_path)
    return column_loads.figures(loads) + [f"{name} = {value}" for name, value in measures.items()]


def main(argv):
    if len(argv) != 1:
        print("usage: run_slice.py BENCH", file=sys.stderr)
        return 2
    try:
        lines = run(argv[0])
    except (SliceError, OSError) as error:
        print(f"run_slice: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
