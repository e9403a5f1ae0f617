"""Figures of the predictor's flow run: router violations, worst setup and hold slack at each corner, cell count."""

import argparse
import re
import sys

# each corner is judged on its own library alone
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C",
}
SECTIONS = ("annotation", "check_setup", "setup", "hold", "end")
# report_checks and report_worst_slack print three decimals
DIGITS = 0.0015


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def router_violations(route_log, drc_report):
    """The detailed router's count after its last iteration, which its DRC report must list one by one."""
    counts = list(re.finditer(r"^\[INFO DRT-0199\].*$", route_log, re.M))
    if not counts:
        raise ReportError("route log: no violation count")
    last = re.match(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", counts[-1].group(0))
    if not last:
        raise ReportError(f"route log: unparsed count {counts[-1].group(0)!r}")
    finished = [m.start() for m in re.finditer(r"^\[INFO DRT-0198\] Complete detail routing\.", route_log, re.M)]
    if not finished or finished[-1] < counts[-1].start():
        raise ReportError("route log: the router did not finish after its last count")
    final = int(last.group(1))

    listed = 0
    lines = drc_report.splitlines()
    index = 0
    while index < len(lines):
        if not lines[index].strip():
            index += 1
            continue
        block = lines[index:index + 3]
        if (len(block) < 3 or not re.match(r"violation type: \S", block[0])
                or not re.match(r"\s+srcs:", block[1])
                or not re.match(r"\s+bbox = \(.*\) on Layer \S+$", block[2])):
            raise ReportError(f"DRC report: unparsed line {index + 1}: {lines[index]!r}")
        listed += 1
        index += 3
    if listed != final:
        raise ReportError(f"router count {final} but its DRC report lists {listed}")
    return final


def cell_count(final_log):
    """Instances of the final design but fillers, from the flow's cell type report."""
    match = re.search(r"^Cell type report:\s+Count\s+Area\s*\n((?:  \S.*\n)+)", final_log, re.M)
    if not match:
        raise ReportError("final report: no cell type report")
    rows = {}
    for line in match.group(1).splitlines():
        row = re.match(r"^  (\S.*?)\s+(\d+)\s+[\d.]+$", line)
        if not row:
            raise ReportError(f"final report: unparsed line {line!r}")
        rows[row.group(1)] = int(row.group(2))
    if "Total" not in rows:
        raise ReportError("final report: cell type report has no total")
    total = rows.pop("Total")
    if sum(rows.values()) != total:
        raise ReportError(f"final report: cell types add up to {sum(rows.values())}, not the total {total}")
    return total - rows.get("Fill cell", 0)


def sections(text, corner):
    """The judge's report for one corner, split at its section marks."""
    headers = re.findall(r"^judge corner (\S+) library (\S+)\s*$", text, re.M)
    if len(headers) != 1:
        raise ReportError(f"{corner}: {len(headers)} judge headers, not one")
    header_corner, library = headers[0]
    if header_corner != corner or library != LIBRARIES[corner]:
        raise ReportError(f"{corner}: report is of corner {header_corner} with library {library}")
    parts = re.split(r"^== (\S+)\s*$", text, flags=re.M)
    names = parts[1::2]
    if tuple(names) != SECTIONS:
        raise ReportError(f"{corner}: sections {names}, expected {list(SECTIONS)}")
    return dict(zip(names, parts[2::2]))


def worst_slack(section, side, corner, check):
    """The least slack of the reported paths, which must equal the timer's worst slack."""
    if "No paths found" in section:
        raise ReportError(f"{corner} {check}: no paths found")
    slacks = [float(s) for s in re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)\s*$", section, re.M)]
    worst = re.findall(rf"^worst slack {side} (-?\d+\.\d+)\s*$", section, re.M)
    if not slacks or len(worst) != 1:
        raise ReportError(f"{corner} {check}: no slack")
    if abs(min(slacks) - float(worst[0])) > DIGITS:
        raise ReportError(f"{corner} {check}: path slack {min(slacks)} but worst slack {worst[0]}")
    return float(worst[0])


def judge(text, corner):
    """Setup and hold slack of one corner, once its parasitics and constraints are whole."""
    parts = sections(text, corner)
    annotation = re.match(r"\s*Found (\d+) unannotated drivers\.\s*\n((?: \S+\s*\n)*)"
                          r"Found (\d+) partially unannotated drivers\.\s*\n((?: \S+\s*\n)*)"
                          r"((?:unconnected \S+\s*\n)*)\s*$", parts["annotation"])
    if not annotation:
        raise ReportError(f"{corner}: no parasitic annotation report")
    unannotated = annotation.group(2).split()
    partial = annotation.group(4).split()
    if len(unannotated) != int(annotation.group(1)) or len(partial) != int(annotation.group(3)):
        raise ReportError(f"{corner}: unannotated drivers counted and listed differ")
    # an output on no net has nothing to annotate
    unconnected = set(re.findall(r"^unconnected (\S+)", annotation.group(5), re.M))
    missing = [pin for pin in unannotated if pin not in unconnected]
    if missing or partial:
        raise ReportError(f"{corner}: drivers without parasitics: {missing + partial}")
    if parts["check_setup"].strip():
        raise ReportError(f"{corner}: check_setup: {parts['check_setup'].strip()}")
    return (worst_slack(parts["setup"], "max", corner, "setup"),
            worst_slack(parts["hold"], "min", corner, "hold"))


def figures(route_log, drc_report, final_log, timing):
    """Every figure, in print order; timing maps each corner to its judge's report."""
    found = {"router_violations": router_violations(route_log, drc_report)}
    slacks = {corner: judge(timing[corner], corner) for corner in LIBRARIES}
    found["setup_slack_ns"] = min(setup for setup, _ in slacks.values())
    found["hold_slack_ns"] = min(hold for _, hold in slacks.values())
    for corner, (setup, hold) in slacks.items():
        found[f"setup_slack_{corner}_ns"] = setup
        found[f"hold_slack_{corner}_ns"] = hold
    found["cell_count"] = cell_count(final_log)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True, help="the detailed router's log")
    parser.add_argument("--drc", required=True, help="the detailed router's final DRC report")
    parser.add_argument("--final-log", required=True, help="the flow's final report log")
    for corner in LIBRARIES:
        parser.add_argument(f"--{corner}", required=True, help=f"the judge's report at the {corner} corner")
    args = parser.parse_args(argv)
    try:
        found = figures(read(args.route_log), read(args.drc), read(args.final_log),
                        {corner: read(getattr(args, corner)) for corner in LIBRARIES})
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
