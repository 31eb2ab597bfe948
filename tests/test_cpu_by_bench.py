import importlib.util
import json
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parent.parent / ".ci" / "cpu_by_bench.py"
SPEC = importlib.util.spec_from_file_location("cpu_by_bench", PATH)
SAMPLER = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(SAMPLER)


def test_run_folders_name_their_bench_corner_and_fault():
    assert SAMPLER.group("/r", "/r/build/signoff/escort/spec/loop/tt") == ("escort", "loop", "tt")
    assert SAMPLER.group("/r", "/r/build/signoff/escort/spec/dcc/tt_sample_3/x") == ("escort", "dcc", "tt_sample_3")
    assert SAMPLER.group("/r", "/r/build/signoff/escort/faults/pfd_reset_nor_long/run/spec") == (
        "escort", "fault pfd_reset_nor_long", "all")
    assert SAMPLER.group("/r", "/r/build/venv") is None


def test_a_tool_outside_the_tree_counts_for_the_bench_that_started_it():
    processes = {10: (1, "/r", 0, 0.0), 11: (10, "/r/build/signoff/escort/spec/flow/tt", 0, 0.0),
                 12: (11, "/opt/flow", 0, 0.0), 20: (1, "/elsewhere", 0, 0.0), 21: (10, "/r/build", 0, 0.0)}
    assert SAMPLER.owner("/r", 12, processes) == ("escort", "flow", "tt")
    assert SAMPLER.owner("/r", 21, processes)[0] == "other"
    assert SAMPLER.owner("/r", 20, processes) is None


def test_report_sums_cpu_by_bench_largest_first(tmp_path, capsys):
    record = tmp_path / "cpu.json"
    rows = [{"group": ["escort", "loop", "tt"], "cpu": 600.0, "first": 0.0, "last": 60.0},
            {"group": ["escort", "loop", "tt"], "cpu": 120.0, "first": 10.0, "last": 30.0},
            {"group": ["escort", "pfd", "ss"], "cpu": 1200.0, "first": 60.0, "last": 120.0}]
    record.write_text("\n".join(json.dumps(row) for row in rows) + "\n")
    SAMPLER.report(str(record))
    lines = capsys.readouterr()[0].splitlines()
    assert "32.0 CPU-min over 3 processes" in lines[0]
    assert lines[2].split()[:4] == ["escort", "pfd", "ss", "20.00"]
    assert lines[3].split()[:4] == ["escort", "loop", "tt", "12.00"]


def test_an_empty_record_fails(tmp_path):
    record = tmp_path / "cpu.json"
    record.write_text("")
    with pytest.raises(SystemExit):
        SAMPLER.report(str(record))
