# Step measurement tests

import subprocess
import sys

import numpy as np
import pytest

from slicesteer.step_post import settle_time, steps

LSB = 3.175e-3
TAU = 0.1e-9
EDGES = [10e-9, 20e-9, 30e-9, 40e-9]
HOLD = 10e-9


def staircase(tau=TAU, early_edge=None):
    """Full-scale steps up and down, each settling exponentially after its edge."""
    time = np.linspace(0, 50e-9, 50001)
    signal = np.full(time.size, -0.1)
    level = -0.1
    for index, edge in enumerate(EDGES):
        target = 0.1 if index % 2 == 0 else -0.1
        start = early_edge if early_edge is not None and index == 1 else edge
        after = time >= start
        signal[after] = target + (level - target) * np.exp(-(time[after] - start) / tau)
        level = target
    return time, signal


def test_settle_of_an_exponential():
    print("settling of a 0.1 ns exponential to 0.5 LSB")
    time, signal = staircase()
    lsb, results = steps(time, signal, EDGES, HOLD, 1e-9)
    expected = TAU * np.log(0.2 / (0.5 * lsb))
    assert lsb == pytest.approx(0.2 / 63, rel=1e-3)
    for edge, rising, settle, moved, kick in results:
        assert settle == pytest.approx(expected, abs=2e-12)
        assert moved < 0.01
        assert kick < 0.01
    assert [rising for _, rising, *_ in results] == [True, False, True, False]


def test_slower_step_is_the_worst_in_either_order():
    print("a slower step is reported whichever step it is")
    for slow in (0, 3):
        time = np.linspace(0, 50e-9, 50001)
        signal = np.full(time.size, -0.1)
        level = -0.1
        for index, edge in enumerate(EDGES):
            target = 0.1 if index % 2 == 0 else -0.1
            tau = 2 * TAU if index == slow else TAU
            after = time >= edge
            signal[after] = target + (level - target) * np.exp(-(time[after] - edge) / tau)
            level = target
        lsb, results = steps(time, signal, EDGES, HOLD, 1e-9)
        worst = max(range(4), key=lambda index: results[index][2])
        assert worst == slow
        assert results[slow][2] == pytest.approx(2 * TAU * np.log(0.2 / (0.5 * lsb)), abs=2e-12)


def test_ringing_counts_to_its_last_exit():
    print("a step that rings settles at its last exit from the band")
    time = np.linspace(0, 10e-9, 100001)
    signal = np.where(time >= 1e-9, 0.1 - 0.2 * np.exp(-(time - 1e-9) / 0.3e-9) * np.cos(2 * np.pi * 2e9 * (time - 1e-9)), -0.1)
    settle, final = settle_time(time, signal, 1e-9, 9e-9, 0.5 * 0.2 / 63)
    envelope = 0.3e-9 * np.log(0.2 / (0.5 * 0.2 / 63))
    assert final == pytest.approx(0.1, abs=1e-6)
    assert envelope - 0.3e-9 < settle <= envelope


def test_a_step_before_its_edge_is_seen():
    print("an output that moves before its retiming edge is caught")
    time, signal = staircase(early_edge=EDGES[1] - 0.5e-9)
    lsb, results = steps(time, signal, EDGES, HOLD, 1e-9)
    assert results[1][3] > 30


def test_truncated_record_fails():
    print("a record that stops before the last step has settled fails")
    time, signal = staircase()
    keep = time < 45e-9
    with pytest.raises(ValueError, match="truncated"):
        steps(time[keep], signal[keep], EDGES, HOLD, 1e-9)


def test_spikes_inside_the_band_are_allowed_and_outside_are_not():
    print("a periodic spike counts only when it leaves the band")
    time, signal = staircase()
    lsb = 0.2 / 63
    for height, expect_late in ((0.4 * lsb, False), (0.7 * lsb, True)):
        spiked = signal.copy()
        for spike in np.arange(11e-9, 50e-9, 1e-9):
            spiked[(time >= spike) & (time < spike + 0.05e-9)] += height
        _, results = steps(time, spiked, EDGES, HOLD, 1e-9)
        late = max(settle for _, _, settle, *_ in results) > 2e-9
        assert late == expect_late



def test_feedthrough_is_the_bump_before_the_retiming_edge():
    print("a 0.30 LSB bump before a rising and a falling edge, in both signs")
    time, signal = staircase()
    lsb = 0.2 / 63
    _, clean = steps(time, signal, EDGES, HOLD, 1e-9)
    assert max(moved for _, _, _, moved, _ in clean) < 0.01
    for step, sign in ((0, 1), (1, -1), (2, -1), (3, 1)):
        bumped = signal.copy()
        centre = EDGES[step] - 0.5e-9
        near = np.abs(time - centre) < 0.15e-9
        bumped[near] += sign * 0.30 * lsb * 0.5 * (1 + np.cos(np.pi * (time[near] - centre) / 0.15e-9))
        _, results = steps(time, bumped, EDGES, HOLD, 1e-9)
        moves = [moved for _, _, _, moved, _ in results]
        print(f"  step {step} ({'up' if results[step][1] else 'down'}), sign {sign:+d}: {moves[step]:.4f} LSB")
        assert moves[step] == pytest.approx(0.30, abs=0.01)
        assert max(moved for index, moved in enumerate(moves) if index != step) < 0.01

def write(path, time, outp, outn):
    with open(path, "w") as file:
        file.write(" time v(outp) v(outn) v(cs) v(src)\n")
        for row in zip(time, outp, outn, np.full(time.size, 0.7), np.full(time.size, 0.3)):
            file.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run(folder, *extra):
    edges = ",".join(f"{edge:g}" for edge in EDGES)
    return subprocess.run([sys.executable, "-m", "slicesteer.step_post", "--dir", str(folder), "--edges", edges,
                           "--hold", f"{HOLD:g}", *extra], capture_output=True, text=True)


def test_script_prints_its_figures(tmp_path):
    print("step_post on a written record")
    time, signal = staircase()
    write(tmp_path / "step.txt", time[::10], 1.7 - signal[::10] / 2, 1.7 + signal[::10] / 2)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line and not line.startswith("*"))
    assert float(figures["settle_ns"]) == pytest.approx(TAU * np.log(0.2 / (0.5 * 0.2 / 63)) * 1e9, abs=0.02)
    assert float(figures["cs_min_v"]) == pytest.approx(0.7)
    assert float(figures["cascode_vds_min_v"]) == pytest.approx(0.4)
    assert float(figures["clock_kick_lsb"]) < 0.05
    assert float(figures["feedthrough_lsb"]) < 0.05


def test_script_fails_on_an_early_move(tmp_path):
    print("step_post fails when the output moves before its edge")
    time, signal = staircase(early_edge=EDGES[1] - 0.5e-9)
    write(tmp_path / "step.txt", time[::10], 1.7 - signal[::10] / 2, 1.7 + signal[::10] / 2)
    done = run(tmp_path)
    assert done.returncode != 0
    assert "settle_ns" not in done.stdout


def test_script_fails_on_missing_and_garbled_files(tmp_path):
    print("step_post fails on a missing file and on a garbled one")
    assert run(tmp_path).returncode != 0
    (tmp_path / "step.txt").write_text(" time v(outp) v(outn)\n0 1 1\n1e-9 x 1\n")
    assert run(tmp_path).returncode != 0


def test_clock_kick_is_the_largest_excursion_in_the_hold():
    print("a clock kick of known height is read in LSB, whichever step and sign it has")
    time, signal = staircase()
    lsb = 0.2 / 63
    for step, sign in ((0, 1), (3, -1), (2, -1), (1, 1)):
        kicked = signal.copy()
        edge = EDGES[step]
        for spike, height in ((edge + 3e-9, 0.4 * lsb), (edge + 5e-9, 0.2 * lsb)):
            kicked[(time >= spike) & (time < spike + 0.05e-9)] += sign * height
        _, results = steps(time, kicked, EDGES, HOLD, 1e-9)
        kicks = [kick for *_, kick in results]
        assert kicks[step] == pytest.approx(0.4, abs=0.01)
        assert max(kick for index, kick in enumerate(kicks) if index != step) < 0.01


def test_kick_window_opens_half_a_period_after_the_edge():
    print("a step still settling half a period after its edge shows in the kick by exactly its residue")
    time, signal = staircase(tau=0.2e-9)
    _, results = steps(time, signal, EDGES, HOLD, 1e-9)
    expected = 63 * np.exp(-1e-9 / 0.2e-9)
    for *_, kick in results:
        assert kick == pytest.approx(expected, rel=0.02)
