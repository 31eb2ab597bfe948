import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "fingers.spice"


def instances(lines):
    found = {}
    for line in lines:
        words = line.split()
        if len(words) > 5 and merge.TRANSISTOR.fullmatch(words[5]):
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return found


def test_fingers_join_with_their_areas_on_each_net():
    merged = merge.merge(CASE.read_text().splitlines())
    found = instances(merged)
    assert sorted(found) == ["X0", "X3", "X5"]
    nets, values = found["X0"]
    assert nets == ["d", "g", "s", "b"]
    assert float(values["m"]) == 3
    # area and perimeter on d: 2 + 1 + 1 and 10 + 6 + 6; on s: 1 + 1 + 3 and 6 + 6 + 14
    assert float(values["ad"]) * 3 == pytest.approx(4.0)
    assert float(values["pd"]) * 3 == pytest.approx(22.0)
    assert float(values["as"]) * 3 == pytest.approx(5.0)
    assert float(values["ps"]) * 3 == pytest.approx(26.0)
    assert (values["w"], values["l"]) == ("9", "0.15")


def test_a_dummy_shares_its_net_between_drain_and_source():
    _, values = instances(merge.merge(CASE.read_text().splitlines()))["X3"]
    assert float(values["m"]) == 2
    # 1.5 + 0.5 + 0.5 + 0.5 of area and 8 + 4 + 4 + 4 of perimeter on b, over both sides of two fingers
    assert float(values["ad"]) == pytest.approx(float(values["as"]))
    assert 2 * 2 * float(values["ad"]) == pytest.approx(3.0)
    assert 2 * 2 * float(values["pd"]) == pytest.approx(20.0)


def test_other_lines_stay_as_written_and_in_place():
    lines = CASE.read_text().splitlines()
    merged = merge.merge(lines)
    others = [line for line in lines if line.split()[0] not in {f"X{k}" for k in range(6)}]
    assert [line for line in merged if line in others] == others
    assert merged.index("C0 d s 1.5f") > merged.index(next(line for line in merged if line.startswith("X5 ")))


def test_a_multi_finger_instance_is_refused():
    with pytest.raises(ValueError, match="nf=2"):
        merge.merge(["X0 d g s b sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2"])


def test_a_parameter_without_a_value_is_refused():
    with pytest.raises(ValueError, match="key=value"):
        merge.merge(["X0 d g s b sky130_fd_pr__nfet_01v8 w=9 l"])


def test_a_parameter_the_join_would_lose_is_refused():
    with pytest.raises(ValueError, match="nrd"):
        merge.merge(["X0 d g s b sky130_fd_pr__nfet_01v8 w=9 l=0.15 nrd=0.1"])
