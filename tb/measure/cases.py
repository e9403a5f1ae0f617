"""Read-and-write cases of the macro: the cycle list of a case file, and the reference that the benches check against.

A case file holds one operation a line, each taking one clock cycle, in the macro's own terms:

    reset                 RST_N low for the cycle, no access
    write ROW WORD        WORD in hex
    read ROW
    idle
    nsel N                NSEL from the next cycle on (takes no cycle)
    preload ROW WORD      the row's content at the start, set by initial condition (takes no cycle)
    dout WORD             the word that the output latches hold at the start, as the last read left it (no cycle)
    data_latch WORD       the word that the write data latches hold at the start (no cycle)

Blank lines and lines starting with # are skipped. Anything else is an error.
"""

import dataclasses
import re


@dataclasses.dataclass
class Cycle:
    op: str                 # reset, write, read, idle
    row: int = 0
    word: int = 0
    nsel: int = 0


@dataclasses.dataclass
class Case:
    cycles: list
    preload: dict           # row -> word
    dout: int = 0           # output latches at the start
    data_latch: int = 0     # write data latches at the start


class CaseError(ValueError):
    pass


def parse(text, name="case"):
    cycles, preload, nsel, start = [], {}, 0, {"dout": 0, "data_latch": 0}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        where = f"{name}:{number}"

        def row(word):
            if not re.fullmatch(r"\d+", word) or not 0 <= int(word) < 16:
                raise CaseError(f"{where}: row {word!r} is not 0 to 15")
            return int(word)

        def data(word):
            if not re.fullmatch(r"(0x)?[0-9a-fA-F]{1,4}", word):
                raise CaseError(f"{where}: word {word!r} is not 16-bit hex")
            return int(word, 16)

        if words == ["reset"] or words == ["idle"]:
            cycles.append(Cycle(words[0], nsel=nsel))
        elif words[0] == "write" and len(words) == 3:
            cycles.append(Cycle("write", row(words[1]), data(words[2]), nsel))
        elif words[0] == "read" and len(words) == 2:
            cycles.append(Cycle("read", row(words[1]), nsel=nsel))
        elif words[0] == "nsel" and len(words) == 2 and re.fullmatch(r"[0-7]", words[1]):
            nsel = int(words[1])
        elif words[0] == "preload" and len(words) == 3:
            preload[row(words[1])] = data(words[2])
        elif words[0] in start and len(words) == 2:
            start[words[0]] = data(words[1])
        else:
            raise CaseError(f"{where}: cannot read {raw.strip()!r}")
    if not cycles:
        raise CaseError(f"{name}: no cycles")
    return Case(cycles, preload, **start)


def load(path):
    with open(path) as source:
        return parse(source.read(), str(path))


@dataclasses.dataclass
class Expected:
    reads: dict             # cycle index -> word that DOUT must show after it
    pred: list              # PRED valid before each rising edge, one per cycle (index = cycle)
    loads: list             # cycle index whose falling edge loads a new PRED


def reference(case):
    """What the macro must do: the read data, and PRED as the predictor generator's rounded window average.

    Cycle k's rising edge latches its inputs. A read's DOUT is added on the rising edge of cycle k+1; the
    window's sum starts at 2^N there, NSEL is taken there, and PRED loads on the falling edge that ends cycle k+1
    after the window's 2^N-th read, so the new value stands before the rising edge of cycle k+2.
    """
    memory = dict(case.preload)
    reads, pred_before, loads = {}, [], []
    pred, start, done, read_flag = 128, True, False, None
    total, count, n_held = 0, 0, 0
    for index, cycle in enumerate(case.cycles):
        # rising edge of this cycle: the predictor takes the previous read
        if cycle.op == "reset":
            pred, start, done, read_flag = 128, True, False, None
            pred_before.append(pred)
            continue
        pred_before.append(pred)
        if start or done:
            n_held = min(cycle.nsel, 4)
            total, count, start = 1 << n_held, 0, False
        done = False
        if read_flag is not None:
            word = memory.get(read_flag)
            if word is None:
                raise CaseError(f"cycle {index - 1} reads row {read_flag}, which was never written")
            total += (word & 0xFF) + (word >> 8)
            count += 1
            done = count == 1 << n_held
        read_flag = cycle.row if cycle.op == "read" else None
        if cycle.op == "write":
            memory[cycle.row] = cycle.word
        elif cycle.op == "read":
            if cycle.row not in memory:
                raise CaseError(f"cycle {index} reads row {cycle.row}, which was never written")
            reads[index] = memory[cycle.row]
        # falling edge at the end of this cycle
        if done:
            pred = (total >> (n_held + 1)) & 0xFF
            loads.append(index)
    return Expected(reads, pred_before, loads)
