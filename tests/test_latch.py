from pathlib import Path

import pytest

from benches import latch

CASES = Path(__file__).parent / "cases" / "latch"


def test_recovered_copy_reads_its_final_over_the_reference():
    found = latch.figures(latch.read(CASES / "recovered.txt"))
    assert found["high_ratio"] == pytest.approx(1.02, rel=1e-6)
    assert found["reference_ua"] == pytest.approx(10.0)


def test_latched_copy_reads_fifty_times():
    assert latch.figures(latch.read(CASES / "latched.txt"))["high_ratio"] == pytest.approx(50.0)


def test_columns_in_another_order_are_refused(tmp_path):
    text = (CASES / "recovered.txt").read_text().replace("iout_ramped iout_high", "iout_high iout_ramped", 1)
    (tmp_path / "swapped.txt").write_text(text)
    with pytest.raises(latch.LatchError, match="columns"):
        latch.read(tmp_path / "swapped.txt")


@pytest.mark.parametrize("name", ["garbled.txt", "missing.txt"])
def test_garbled_or_missing_record_fails(name):
    with pytest.raises(latch.LatchError):
        latch.read(CASES / name)


def test_dead_reference_gives_no_ratio(tmp_path):
    lines = (CASES / "recovered.txt").read_text().split("\n")
    dead = [lines[0]] + [" ".join([row.split()[0], "0.0", row.split()[2]]) for row in lines[1:] if row.strip()]
    (tmp_path / "dead.txt").write_text("\n".join(dead) + "\n")
    with pytest.raises(latch.LatchError, match="reference"):
        latch.figures(latch.read(tmp_path / "dead.txt"))


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert latch.main() == 2


def test_copy_still_moving_is_refused():
    # the forced copy creeps towards the reference and crosses it in the last window
    with pytest.raises(latch.LatchError, match="not settled"):
        latch.figures(latch.read(CASES / "drifting.txt"))
