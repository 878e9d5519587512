"""model_agreement: its 16 inputs, its deck, its table of transistor and model codes, and the header that its
post step cuts from the deck."""

import collections
import importlib.util
import json
import math
import re
from pathlib import Path

import pytest

from hawsegsar.blockruns import BlockRunError
from hawsegsar.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_agreement", ROOT / "benches" / "model_agreement.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
import long_sweep  # noqa: E402  (on the path once the bench is loaded)

RECORD = "selfcal conversion: select {} coarse {} segment {} fine {} code {} rail 0"
LEVELS = {9: 1.5, 10: 73.5, 11: 518.5}


def log_of(codes):
    return "\n".join(RECORD.format(select, code // 64, code % 64 // 8, code % 8 + 4, code)
                     for select, code in codes.items())


def test_inputs_meet_every_coarse_code_once_and_every_segment_twice():
    case = json.loads(bench.INPUTS.read_text())
    assert case["about"] and "\n" not in case["about"]
    levels = case["levels"]
    assert len(levels) == bench.CONVERSIONS == 16
    coarse = [math.floor(level / 64) for level in levels]
    segments = [math.floor(level % 64 / 8) for level in levels]
    assert sorted(coarse) == list(range(16))
    assert segments == [code % 8 for code in coarse]
    assert collections.Counter(segments) == {segment: 2 for segment in range(8)}


def test_inputs_sit_half_an_lsb_from_code_edges_and_inside_their_segments():
    for level in json.loads(bench.INPUTS.read_text())["levels"]:
        assert level % 1 == 0.5, level
        assert 1.5 <= level % 8 <= 6.5, level


def test_inputs_take_the_selects_after_the_endpoints():
    levels = bench.input_levels()
    assert sorted(levels) == list(range(long_sweep.ENDPOINTS, long_sweep.ENDPOINTS + 16))
    assert levels[9] == 1.5 and levels[24] == 1022.5


def test_tester_is_compiled_for_every_input():
    makefile = (ROOT / "Makefile").read_text()
    found = re.search(r"-Psweep_top\.CONVERSIONS=(\d+) -o \$@ \$\(SWEEP_SOURCES\)", makefile)
    assert found, "the Makefile no longer builds the tester of model_agreement"
    assert int(found.group(1)) == bench.CONVERSIONS


def test_committed_sweep_deck_is_current():
    text = long_sweep.deck_text("long_sweep", long_sweep.ABOUT, long_sweep.input_levels(), long_sweep.STOP,
                                "sweep_top.vvp")
    assert (ROOT / "benches" / "long_sweep.sp").read_text() == text


def test_body_runs_in_the_bench_folder():
    body = long_sweep.deck_body("model_agreement", bench.input_levels(), bench.STOP, bench.IMAGE)
    assert f'.include "{ROOT}/spice/hawsegsar.spice"' in body
    assert f'sim_args=["./{bench.IMAGE}"]' in body
    assert "$ROOT" not in body and "../spice" not in body
    assert not body.lstrip().startswith("*") and ".end\n" not in body.replace(".endc", "")
    assert "wrdata model_agreement.dat" in body
    assert "+ 23.75, 1022.5, 24.25, 1022.5" in body


def test_table_and_figures_known_answer():
    rows, figures = bench.agreement(log_of({9: 1, 10: 74, 11: 517}), LEVELS, [1, 72, 518])
    assert rows == [(1.5, 1, 1, 1), (73.5, 73, 74, 72), (518.5, 518, 517, 518)]
    assert figures == {"max_model_difference_lsb": 2, "max_transistor_error_lsb": 1, "max_model_error_lsb": 1,
                       "model_faults": 1}
    lines = bench.table_lines(rows)
    assert len(lines) == 4
    assert lines[2].split() == ["73.5", "73", "74", "72", "+2"]


def test_records_in_any_order_agree():
    rows, figures = bench.agreement(log_of({11: 518, 9: 1, 10: 73}), LEVELS, [1, 73, 518])
    assert [row[2] for row in rows] == [1, 73, 518]
    assert figures["max_model_difference_lsb"] == 0 and figures["model_faults"] == 0


@pytest.mark.parametrize("log, model", [
    (log_of({9: 1, 11: 518}), [1, 73, 518]),
    (log_of({9: 1, 10: 73, 11: 518}).replace("code 73", "code 7x3"), [1, 73, 518]),
    (log_of({9: 1, 10: 73, 11: 518}) + "\nselfcal conversion: select 10", [1, 73, 518]),
    (log_of({9: 1, 10: 73, 11: 518}) + "\n" + log_of({10: 73}), [1, 73, 518]),
    (log_of({9: 1, 10: 73, 11: 518, 12: 600}), [1, 73, 518]),
    (log_of({9: 1, 10: 73, 11: 518}), [1, 73]),
], ids=["missing", "garbled", "cut", "twice", "unknown", "model_short"])
def test_missing_or_garbled_record_fails(log, model):
    with pytest.raises(MeasurementError):
        bench.agreement(log, LEVELS, model)
