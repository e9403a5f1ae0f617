#!/usr/bin/env python3
"""The model's command benches: run_model.py energy | access | parameters

energy (bench model): every parameter of the model from its block decks at the run's corner, the transistor core on
the comparison stream, the model on the same stream in Icarus, and the error between the two energies.
access (bench model_access): the three delay decks and the model's access time.
parameters (bench model_parameters, for `make sweep`): the parameters alone.
Each prints "name = number" lines; any deck or model run that fails, or a read of the stream that goes wrong, makes
it exit non-zero.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

TB = Path(__file__).resolve().parent
ROOT = TB.parent
sys.path.insert(0, str(TB))
sys.path.insert(0, str(TB / "measure"))
import cases  # noqa: E402
import check_reads  # noqa: E402
import column_loads  # noqa: E402
import run_slice  # noqa: E402

MODEL = ROOT / "model" / "annpred_model.sv"
REPLAY = ROOT / "model" / "replay_tb.sv"
STREAM_CASE = ROOT / "tests" / "cases" / "model_stream.case"

# the model's own slices, beside the column benches' (tb/column_loads.py)
SLICES = {
    **column_loads.SLICES,
    "model_column": column_loads.SLICES["column_mc"],
    "model_dout": {"RBL0": ["RBL0_15"], "RBL1": ["RBL1_15"]},
}

# delay decks: the measure that each gives, in seconds
DELAYS = {"model_wordline": "t_wordline", "model_bitline": "t_bitline", "model_sense": "t_sense"}

# PRED in the stream deck (tb/model/stream.sp): 0x5A, then 0x3C in the low phase after this read
STREAM_PRED = (0x5A, 0x3C)
STREAM_PRED_AFTER = 4
STREAM_FIRST_COUNTED = 1


class ModelError(RuntimeError):
    pass


def environment():
    try:
        return [Path(os.environ[f"SIGNOFF_{key}"]) for key in ("DIR", "NETLIST", "HEADER")]
    except KeyError as error:
        raise ModelError(f"{error.args[0]} is not set (signoff sets it for a command bench)") from None


def array_nodes(netlist, subckt="array"):
    """The node names inside the extracted array's subcircuit."""
    nodes, inside = set(), False
    for _, card in column_loads.cards(netlist):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == subckt:
            inside = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            nodes.update(word for word in words[1:] if "=" not in word)
    if not nodes:
        raise ModelError(f"{netlist}: no .subckt {subckt}")
    return nodes


def extracted_paths(text, nodes, instance="xarray"):
    """Probe and preload paths into the array instance, renamed as in the extracted netlist, where the hierarchy
    below the instance is flattened with underscores: v(xarray.xcell_0_0.q) becomes v(xarray.xcell_0_0_q)."""
    pattern = re.compile(rf"\b({re.escape(instance)})\.([A-Za-z0-9_.]+)")

    def rename(match):
        inner = match[2].replace(".", "_")
        if inner not in nodes:
            raise ModelError(f"{match[0]}: the extracted array has no node {inner}")
        return f"{match[1]}.{inner}"

    return pattern.sub(rename, text)


INERT_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def active_array(netlist, subckt="array"):
    """A copy of the netlist beside it (NAME_active.spice) without the array's inert devices: the transistors inside
    .subckt array whose drain, gate, source and bulk are all one net, as every dummy device of the drawn array is
    (NMOS on VSS, PMOS on VDDC). Such a device holds no voltage across any of its terminals, so it carries no
    current and no charge, and leaving it out changes no figure; the simulator still spent time evaluating it."""
    try:
        lines = netlist.read_text().split("\n")
    except OSError as error:
        raise ModelError(f"{netlist}: {error.strerror}") from None
    cards, inside, found = [], False, False
    for line in lines:
        if line.startswith("+") and cards:
            cards[-1].append(line)
        else:
            cards.append([line])
    kept, dropped = [], 0
    for card in cards:
        words = " ".join([card[0]] + [line[1:] for line in card[1:]]).split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == subckt:
            inside = found = True
        elif keyword == ".ends" and inside:
            inside = False
        elif (inside and keyword[:1] in ("x", "m") and len(words) > 5 and words[5].lower() in INERT_MODELS
              and len({word.lower() for word in words[1:5]}) == 1):
            dropped += 1
            continue
        kept += card
    if not found:
        raise ModelError(f"{netlist}: no .subckt {subckt}")
    out = netlist.with_name(f"{netlist.stem}_active.spice")
    out.write_text(f"* {netlist.name} without the {dropped} inert devices of its {subckt} (tb/run_model.py)\n"
                   + "\n".join(kept))
    return out


def core_deck(bench, deck_path, netlist, header):
    """A deck that holds the whole extracted array at its top level: assembled as run_slice does, with its stimulus
    includes written in and its paths into the array renamed."""
    try:
        assembled = run_slice.assemble(bench, deck_path, header.resolve(), active_array(netlist).resolve(), None)
    except run_slice.SliceError as error:
        raise ModelError(str(error)) from None
    return extracted_paths("\n".join(inlined(assembled.split("\n"), None)), array_nodes(netlist))


def inlined(lines, folder, depth=0):
    """The lines with each included .inc file that defines no subcircuit written in, and so on inside it; a relative
    path in an included file is taken from that file's folder (folder None: the paths are already absolute)."""
    if depth > 8:
        raise ModelError("includes nested more than 8 deep")
    out = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() in (".include", ".inc"):
            path = Path(words[1].strip("'\""))
            if folder is not None and not path.is_absolute():
                path = (folder / path).resolve()
                line = f".include {path}"
            if path.suffix == ".inc":
                if not path.is_file():
                    raise ModelError(f"no file {path}")
                if not run_slice.subcircuits(path):
                    out.append(f"* {path.name}")
                    out += inlined(path.read_text().split("\n"), path.parent, depth + 1)
                    continue
        out.append(line)
    return out


def run_core(bench, folder, netlist, header):
    deck_path = run_slice.deck_file(bench, TB / "model")
    if not deck_path.is_file():
        raise ModelError(f"no file {deck_path}")
    try:
        measures = run_slice.simulate(bench, folder, core_deck(bench, deck_path, netlist, header), deck_path)
    except run_slice.SliceError as error:
        raise ModelError(str(error)) from None
    return {name: float(value) for name, value in measures.items()}


def run_sliced(bench):
    try:
        lines = run_slice.run(bench, slices=SLICES)
    except (run_slice.SliceError, column_loads.LoadError) as error:
        raise ModelError(str(error)) from None
    values = {}
    for line in lines:
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def delays():
    """The three delays in ns, and their decks' other figures (loads)."""
    found = {}
    for bench, measure in DELAYS.items():
        values = run_sliced(bench)
        if measure not in values:
            raise ModelError(f"{bench}: no measure {measure}")
        if not 0 < values[measure] < 1e-6:
            raise ModelError(f"{bench}: {measure} = {values[measure]} s is not a delay")
        found[f"{measure}_ns"] = values[measure] * 1e9
    return found


def stream_ops(case, pred=STREAM_PRED, after=STREAM_PRED_AFTER, first=STREAM_FIRST_COUNTED):
    """The replay file of the comparison stream: the case's preloads and cycles with the deck's PRED."""
    ops = [f"pred {pred[0]:02x}"]
    ops += [f"preload {row} {word:04x}" for row, word in sorted(case.preload.items())]
    ops.append(f"dout {case.dout:04x}")
    reads = 0
    for cycle in case.cycles:
        if cycle.op not in ("read", "idle"):
            raise ModelError(f"the stream holds a {cycle.op} cycle; the model's energy is of reads")
        if cycle.op == "read":
            if reads == first:
                ops.append("count")
            ops.append(f"read {cycle.row}")
            if reads == after:
                ops.append(f"pred {pred[1]:02x}")
            reads += 1
        else:
            ops.append("idle")
    if reads <= max(first, after):
        raise ModelError(f"the stream has {reads} reads; the PRED change follows read {after}")
    return "\n".join(ops) + "\n"


def run_model(folder, parameters, stream_text):
    """The model in Icarus on a replay file, with its parameters as plusargs; its printed figures."""
    binary = folder / "replay.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(REPLAY)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog: {compiled.stderr.strip() or compiled.stdout.strip()}")
    stream = folder / "replay.txt"
    stream.write_text(stream_text)
    plusargs = [f"+{name}={value:.9g}" for name, value in parameters.items()]
    done = subprocess.run(["vvp", "-n", str(binary), f"+STREAM={stream}", *plusargs], capture_output=True, text=True)
    (folder / "replay.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise ModelError(f"the model's run failed; see {folder / 'replay.log'}")
    figures = {}
    for line in done.stdout.split("\n"):
        if match := re.fullmatch(r"(\w+) = (\S+)", line.strip()):
            figures[match[1]] = float(match[2])
    for name in ("counted_energy_pj", "counted_reads", "access_ns", "model_e_fixed_pj"):
        if name not in figures:
            raise ModelError(f"the model printed no {name}; see {folder / 'replay.log'}")
    return figures


def model_parameters(energies, times):
    parameters = {"E_FIXED_PJ": energies["e_fixed_pj"], "E_COLUMN_PJ": energies["e_column_fj"] / 1e3,
                  "E_DOUT_PJ": energies["e_dout_fj"] / 1e3, "E_FLIP_PJ": energies["e_flip_fj"] / 1e3}
    parameters.update({name.upper(): value for name, value in times.items()})
    if set(parameters) != {"E_FIXED_PJ", "E_COLUMN_PJ", "E_DOUT_PJ", "E_FLIP_PJ", "T_WORDLINE_NS", "T_BITLINE_NS",
                           "T_SENSE_NS"}:
        raise ModelError(f"parameters {sorted(parameters)} are not the model's seven")
    return parameters


def error_pct(model, core):
    """Relative error of the model's energy against the transistor core's, in percent: (magnitude, signed)."""
    if not core > 0 or not model > 0:
        raise ModelError(f"energies must be positive: model {model} pJ, core {core} pJ")
    signed = (model - core) / core * 100
    return abs(signed), signed


def judge_stream(folder, vdd):
    case = cases.load(STREAM_CASE)
    try:
        figures = check_reads.judge(case, check_reads.read_waves(folder / "model_stream.dat"), vdd, held_pred=True)
    except (OSError, check_reads.WaveError) as error:
        raise ModelError(f"stream waveforms: {error}") from None
    return case, figures


def parameters_from_decks(folder, netlist, header):
    """The model's seven parameters from its block decks at the run's corner, and the lines that print them."""
    energies = {}
    fixed = run_core("model_fixed", folder, netlist, header)
    if fixed["fixed_errors"] != 0:
        raise ModelError(f"model_fixed: {fixed['fixed_errors']:g} DOUT bits moved or read wrong")
    energies["e_fixed_pj"] = fixed["e_fixed_pj"]
    column = run_sliced("model_column")
    if column["column_errors"] != 0:
        raise ModelError(f"model_column: {column['column_errors']:g} reads or pred lines went wrong")
    energies["e_column_fj"], energies["e_flip_fj"] = column["e_column_fj"], column["e_flip_fj"]
    dout = run_sliced("model_dout")
    if dout["dout_errors"] != 0:
        raise ModelError(f"model_dout: {dout['dout_errors']:g} DOUT levels went wrong")
    energies["e_dout_fj"] = dout["e_dout_fj"]
    times = delays()
    lines = [f"{name} = {value:.6g}" for name, value in energies.items()]
    lines.append(f"e_select_fj = {dout['e_select_fj']:.6g}")
    lines += [f"{name} = {value:.6g}" for name, value in times.items()]
    return model_parameters(energies, times), lines


def supply():
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise ModelError("SIGNOFF_VDD is not set to a supply")
    return vdd


def parameters_bench():
    folder, netlist, header = environment()
    supply()
    _, lines = parameters_from_decks(folder, netlist, header)
    return lines


def energy_bench():
    folder, netlist, header = environment()
    vdd = supply()
    parameters, out = parameters_from_decks(folder, netlist, header)
    stream = run_core("model_stream", folder, netlist, header)
    case, reads = judge_stream(folder, vdd)
    model = run_model(folder, parameters, stream_ops(case))
    core_pj = stream["e_stream_pj"]
    magnitude, signed = error_pct(model["counted_energy_pj"], core_pj)
    counted = int(model["counted_reads"])
    out.append(f"model_access_ns = {model['access_ns']:.6g}")
    out += [f"stream_{name} = {value:.6g}" if isinstance(value, float) else f"stream_{name} = {value}"
            for name, value in reads.items()]
    out += [f"stream_reads = {counted}", f"stream_miss_columns = {model['counted_miss_columns']:g}",
            f"stream_dout_transitions = {model['counted_dout_transitions']:g}",
            f"stream_flips = {model['counted_flips']:g}",
            f"core_energy_pj = {core_pj:.6g}", f"model_energy_pj = {model['counted_energy_pj']:.6g}",
            f"core_read_pj = {core_pj / counted:.6g}", f"model_read_pj = {model['counted_energy_pj'] / counted:.6g}",
            f"energy_error_signed_pct = {signed:.4g}", f"energy_error_pct = {magnitude:.4g}"]
    if reads["errors"] != 0:
        raise ModelError("the core read the stream wrong:\n" + "\n".join(out))
    return out


def access_bench():
    folder, _, _ = environment()
    times = delays()
    parameters = {"E_FIXED_PJ": 0.0, "E_COLUMN_PJ": 0.0, "E_DOUT_PJ": 0.0, "E_FLIP_PJ": 0.0}
    parameters.update({name.upper(): value for name, value in times.items()})
    model = run_model(folder, parameters, "pred 00\npreload 15 ffff\ndout 0000\nread 15\ncount\nread 15\nidle\n")
    return [f"{name} = {value:.6g}" for name, value in times.items()] + [f"t_access_ns = {model['access_ns']:.6g}"]


def main(argv):
    benches = {"energy": energy_bench, "access": access_bench, "parameters": parameters_bench}
    if len(argv) != 1 or argv[0] not in benches:
        print("usage: run_model.py energy | access | parameters", file=sys.stderr)
        return 2
    try:
        lines = benches[argv[0]]()
    except (ModelError, cases.CaseError, OSError) as error:
        print(f"run_model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
