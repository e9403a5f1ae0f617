"""The sweep table's reader of the model's parameter runs."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import sweep  # noqa: E402
import sweep_table  # noqa: E402

PRINTED = """cap_rbl0_ff = 19.88
e_fixed_pj = 0.25
e_column_fj = 40
e_flip_fj = 30
e_dout_fj = 12.5
e_select_fj = 1.5
t_wordline_ns = 1.5
t_bitline_ns = 2.25
t_sense_ns = 0.5
"""


def runs_folder(tmp_path, logs):
    for name, text in logs.items():
        run = tmp_path / "spec" / "model_parameters" / name
        run.mkdir(parents=True)
        if text is not None:
            (run / "command.log").write_text(text)
    return tmp_path


def test_parameters_per_supply(tmp_path):
    folder = runs_folder(tmp_path, {"tt_vdd_0.9": PRINTED, "tt_vdd_1.2": PRINTED.replace("0.25", "0.5")})
    runs = sweep_table.parameter_runs(folder)
    assert sorted(runs) == [0.9, 1.2]
    # femtojoules become picojoules, the delays stay in ns
    assert runs[0.9] == {"E_FIXED_PJ": "0.25", "E_COLUMN_PJ": "0.04", "E_DOUT_PJ": "0.0125", "E_FLIP_PJ": "0.03",
                         "T_WORDLINE_NS": "1.5", "T_BITLINE_NS": "2.25", "T_SENSE_NS": "0.5"}
    assert runs[1.2]["E_FIXED_PJ"] == "0.5"


@pytest.mark.parametrize("logs", [
    {"tt_vdd_0.9": PRINTED.replace("e_dout_fj = 12.5\n", "")},   # a parameter missing
    {"tt_vdd_0.9": None},                                         # no log
    {"ss_vdd_0.9": PRINTED},                                      # another corner
    {},                                                           # no run
])
def test_missing_or_garbled_runs_fail(tmp_path, logs):
    with pytest.raises(sweep.SweepError):
        sweep_table.parameter_runs(runs_folder(tmp_path, logs))
