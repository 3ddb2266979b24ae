# Tests of the run-time ledger

import os

import pytest

from slicesteer import ledger

START = 1_800_000_000.0


def make_run(root, relative, minutes, start_file="run.sp"):
    """A run folder whose last file is written the given minutes after its deck."""
    folder = root / relative
    folder.mkdir(parents=True)
    (folder / start_file).write_text("* deck\n")
    (folder / "run.log").write_text("log\n")
    os.utime(folder / start_file, (START, START))
    os.utime(folder / "run.log", (START + 60 * minutes, START + 60 * minutes))
    return folder


def test_minutes_of_a_run(tmp_path):
    folder = make_run(tmp_path, "slicesteer/spec/tone/typical", 6.5)
    assert ledger.run_minutes(folder) == pytest.approx(6.5)


def test_command_bench_starts_at_its_command_line(tmp_path):
    folder = make_run(tmp_path, "slicesteer/spec/model/typical", 2.0, start_file="command.log.cmd")
    assert ledger.run_minutes(folder) == pytest.approx(2.0)


@pytest.mark.parametrize("first, second", [(1.5, 4.0), (4.0, 1.5)])
def test_longest_run_and_core_minutes_in_both_orders(tmp_path, first, second):
    make_run(tmp_path, "slicesteer/spec/static/typical/1", first)
    make_run(tmp_path, "slicesteer/spec/static/typical/2", second)
    make_run(tmp_path, "slicesteer/spec/step/slow_cold", 3.0)
    lines = ledger.ledger(ledger.runs(tmp_path))
    static = next(line for line in lines if line.bench == "static")
    assert static.runs == 2
    assert static.longest == pytest.approx(4.0)
    assert static.core_minutes == pytest.approx(5.5)
    step = next(line for line in lines if line.bench == "step")
    assert (step.runs, step.core_minutes) == (1, pytest.approx(3.0))


def test_fault_runs_stand_apart(tmp_path):
    make_run(tmp_path, "slicesteer/spec/function/typical", 5.0)
    make_run(tmp_path, "slicesteer/faults/crossed/build/signoff/slicesteer/spec/function/typical", 5.5)
    lines = ledger.ledger(ledger.runs(tmp_path))
    assert [(line.fault, line.core_minutes) for line in lines] == [("", pytest.approx(5.0)),
                                                                    ("crossed", pytest.approx(5.5))]


def test_table_totals(tmp_path):
    make_run(tmp_path, "core/spec/core_step/typical", 2.0)
    make_run(tmp_path, "slicesteer/spec/tone/typical", 6.0)
    text = ledger.table(ledger.ledger(ledger.runs(tmp_path)))
    assert text.splitlines()[-1] == "| total | | | 2 | 6.0 | 8.0 |"


def test_no_run_fails(tmp_path):
    (tmp_path / "slicesteer" / "spec").mkdir(parents=True)
    with pytest.raises(ValueError, match="no bench run"):
        ledger.runs(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="not a folder"):
        ledger.runs(tmp_path / "absent")


def test_run_outside_a_corner_fails(tmp_path):
    make_run(tmp_path, "slicesteer/spec/tone", 1.0)
    with pytest.raises(ValueError, match="outside spec/BENCH/CORNER"):
        ledger.runs(tmp_path)


def test_a_bench_on_two_cores_counts_twice(tmp_path):
    make_run(tmp_path, "slicesteer/spec/flow/typical", 4.0)
    make_run(tmp_path, "slicesteer/spec/tone/typical", 3.0)
    lines = ledger.ledger(ledger.runs(tmp_path), ledger.core_counts(["flow=2"]))
    assert {line.bench: line.core_minutes for line in lines} == {"flow": pytest.approx(8.0), "tone": pytest.approx(3.0)}


@pytest.mark.parametrize("word", ["flow", "flow=", "=2", "flow=0", "flow=two"])
def test_garbled_core_count_fails(word):
    with pytest.raises(ValueError, match="BENCH=N"):
        ledger.core_counts([word])
