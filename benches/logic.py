#!/usr/bin/env python3
import ast
import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model.coldstart import QUIET, TIMESCALE, TOPLEVEL, build  # noqa: E402

CASES_FILE = ROOT / "benches" / "logic_cases.py"
COLD_STARTS = {"cold_start_122M5": "lock_us_122p5", "cold_start_125M": "lock_us_125p0",
               "cold_start_127M5": "lock_us_127p5"}


def case_names():
    """Every cocotb test in the case module, in file order, and the listed misses among them.

    A listed miss is a case the design is known to fail, marked expect_fail, so that cocotb
    passes it while it fails and fails it once it passes.
    """
    tree = ast.parse(CASES_FILE.read_text())
    names, misses = [], []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
                    if isinstance(decorator, ast.Call) and any(
                            keyword.arg == "expect_fail" and ast.literal_eval(keyword.value)
                            for keyword in decorator.keywords):
                        misses.append(node.name)
    return names, misses


def outcomes(xml):
    """Case name to True (passed) or False (failed or errored)."""
    result = {}
    for case in ElementTree.parse(xml).getroot().iter("testcase"):
        bad = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        result[case.get("name")] = not bad and not skipped
    return result


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    records = folder / "cases.jsonl"
    xml = folder / "results.xml"
    for stale in (records, xml):
        if stale.exists():
            stale.unlink()

    runner = build(folder)
    runner.test(test_module="logic_cases", hdl_toplevel=TOPLEVEL, build_dir=folder / "sim_build",
                test_dir=folder, results_xml=str(xml), timescale=TIMESCALE,
                extra_env=dict(QUIET, ESCORT_RECORD=str(records)), log_file=folder / "cases.log")
    if not xml.exists():
        print(f"no results file {xml}", file=sys.stderr)
        return 1

    expected, misses = case_names()
    ran = outcomes(xml)
    rows = [json.loads(line) for line in records.read_text().splitlines()] if records.exists() else []
    by_case = {row["case"]: row for row in rows}

    for name in expected:
        state = "pass" if ran.get(name) else ("FAIL" if name in ran else "MISSING")
        state = f"{state} (listed miss)" if name in misses else state
        print(f"# {state:7s} {name}  {json.dumps({k: v for k, v in by_case.get(name, {}).items() if k != 'case'})}")

    missing = [name for name in expected if name not in ran]
    if missing:
        print(f"cases that never reported: {', '.join(missing)}", file=sys.stderr)
        return 1

    failures = sum(not ran[name] for name in expected)
    reset = by_case.get("reset_outputs_known")
    if reset is None:
        print("the reset test left no record", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"cases = {len(expected)}")
    print(f"listed_misses = {len(misses)}")
    print(f"unreachable_flagged = {sum(row.get('unreachable', 0) and row.get('flagged', 0) for row in rows)}")
    print(f"reset_unknown_bits = {reset['reset_unknown_bits']}")
    print(f"reset_checked_bits = {reset['reset_checked_bits']}")
    for case, figure in COLD_STARTS.items():
        lock = by_case.get(case, {}).get("lock_us")
        if lock is not None:
            print(f"{figure} = {lock:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
