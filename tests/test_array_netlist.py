"""The committed array netlist is what its generator types out."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_committed_array_is_what_the_generator_types(tmp_path):
    out = tmp_path / "array.sp"
    subprocess.run([sys.executable, os.path.join(ROOT, "cells", "array.py"), str(out)], check=True)
    with open(os.path.join(ROOT, "cells", "array.sp")) as old:
        assert out.read_text() == old.read()


def test_every_cell_and_replica_once():
    with open(os.path.join(ROOT, "cells", "array.sp")) as netlist:
        names = [line.split()[0] for line in netlist if line.startswith("x")]
    assert len(names) == 16 * 16 + 16
    assert len(set(names)) == len(names)
    assert "xcell_15_15" in names and "xreplica_15" in names


def test_generator_without_output_fails():
    done = subprocess.run([sys.executable, os.path.join(ROOT, "cells", "array.py")], capture_output=True, text=True)
    assert done.returncode != 0
