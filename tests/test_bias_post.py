# Bias measurement tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from slicesteer.bias_post import NODES, parse_event, response

ROOT = Path(__file__).resolve().parents[1]
STOP = 6e-6
WINDOW = 0.5e-6
EVENTS = [("supply", 0.0, 1e-6), ("reference", 1e-6, 1.01e-6)]


def first_order(time, end, initial, final, tau):
    """A node that moves with one time constant after its edge ends."""
    return np.where(time < end, initial, final + (initial - final) * np.exp(-(time - end) / tau))


def second_order(time, end, initial, final, tau, damping):
    """An underdamped node, with natural frequency 1/tau."""
    elapsed = np.maximum(time - end, 0)
    damped = np.sqrt(1 - damping ** 2) / tau
    envelope = np.exp(-damping * elapsed / tau)
    shape = 1 - envelope * (np.cos(damped * elapsed) + damping / np.sqrt(1 - damping ** 2) * np.sin(damped * elapsed))
    return initial + (final - initial) * shape


def overshoot_of(damping):
    return 100 * np.exp(-np.pi * damping / np.sqrt(1 - damping ** 2))


def test_first_order_rise_settles_in_its_log():
    print("a 0.2 us exponential rise settles in ln(100) time constants, without overshoot")
    time = np.linspace(0, STOP, 60001)
    signal = first_order(time, 1e-6, 0.0, 0.8, 0.2e-6)
    settle, overshoot, peak, initial, final = response(time, signal, 0.0, 1e-6, STOP, WINDOW)
    assert settle == pytest.approx(0.2e-6 * np.log(100), abs=2e-9)
    assert overshoot == pytest.approx(0.0, abs=1e-3)
    assert initial == pytest.approx(0.0, abs=1e-9)
    assert final == pytest.approx(0.8, abs=1e-6)


def test_underdamped_fall_gives_its_overshoot_below_the_final_value():
    print("a falling node that rings past its final value reports the textbook overshoot")
    time = np.linspace(0, STOP, 120001)
    signal = second_order(time, 1.01e-6, 1.1, 0.7, 0.1e-6, 0.5)
    settle, overshoot, peak, initial, final = response(time, signal, 1e-6, 1.01e-6, STOP, WINDOW)
    assert overshoot == pytest.approx(overshoot_of(0.5), abs=0.05)
    assert initial == pytest.approx(1.1)
    # the last exit lies within half a ringing period before the envelope meets the band
    envelope = 0.1e-6 / 0.5 * np.log(0.4 / (0.01 * 0.7) / np.sqrt(1 - 0.25))
    assert envelope - np.pi * 0.1e-6 / np.sqrt(1 - 0.25) < settle <= envelope


def test_a_swapped_sign_is_not_overshoot():
    print("a rise that never passes its final value has no overshoot, whichever way it moves")
    time = np.linspace(0, STOP, 60001)
    for initial, final in ((0.0, 0.8), (1.1, 0.7)):
        _, overshoot, _, _, _ = response(time, first_order(time, 1e-6, initial, final, 0.1e-6), 0.0, 1e-6, STOP, WINDOW)
        assert overshoot == pytest.approx(0.0, abs=1e-3)


def test_overshoot_of_a_rise_is_above_and_of_a_fall_below():
    print("overshoot is read on the far side of the final value in both directions")
    time = np.linspace(0, STOP, 120001)
    rise = second_order(time, 1e-6, 0.0, 0.8, 0.1e-6, 0.7)
    fall = second_order(time, 1e-6, 0.8, 0.0 + 0.4, 0.1e-6, 0.7)
    for signal in (rise, fall):
        _, overshoot, _, _, _ = response(time, signal, 0.0, 1e-6, STOP, WINDOW)
        assert overshoot == pytest.approx(overshoot_of(0.7), abs=0.05)


def test_an_excursion_while_the_supply_rises_is_a_peak_not_overshoot():
    print("a node that passes its final value only during the edge reports it as its peak")
    time = np.linspace(0, STOP, 60001)
    signal = np.interp(time, [0, 0.6e-6, 0.8e-6, 1e-6, STOP], [0.0, 0.0, 0.88, 0.8, 0.8])
    settle, overshoot, peak, initial, final = response(time, signal, 0.0, 1e-6, STOP, WINDOW)
    assert overshoot == pytest.approx(0.0, abs=1e-9)
    assert peak == pytest.approx(10.0, abs=0.01)
    assert settle == 0.0


def test_unsettled_and_dead_nodes_fail():
    print("a node still moving at the end, one that never moves and a short record all fail")
    time = np.linspace(0, STOP, 60001)
    with pytest.raises(ValueError, match="still moves"):
        response(time, first_order(time, 1e-6, 0.0, 0.8, 2e-6), 0.0, 1e-6, STOP, WINDOW)
    with pytest.raises(ValueError, match="hardly moves"):
        response(time, np.full(time.size, 0.8), 0.0, 1e-6, STOP, WINDOW)
    with pytest.raises(ValueError, match="truncated"):
        keep = time < 5e-6
        response(time[keep], first_order(time, 1e-6, 0.0, 0.8, 0.2e-6)[keep], 0.0, 1e-6, STOP, WINDOW)


def test_events_are_read_strictly():
    print("events must be instance:start:end with the end after the start")
    assert parse_event("supply:0:1e-6") == ("supply", 0.0, 1e-6)
    for text in ("supply:0", ":0:1e-6", "supply:a:1e-6", "supply:2e-6:1e-6"):
        with pytest.raises(ValueError):
            parse_event(text)


def record(taus, overshoots=None):
    """Time and the six nodes, each a first-order move or, where a damping is given, a ringing one."""
    time = np.linspace(0, STOP, 12001)
    columns = {}
    finals = {"vbn": 0.8, "vbp": 0.7, "vtail": 0.81}
    starts = {"supply": {"vbn": 0.0, "vbp": 0.0, "vtail": 0.0}, "reference": {"vbn": 0.0, "vbp": 1.1, "vtail": 0.0}}
    for name, _, end in EVENTS:
        for node in NODES:
            damping = (overshoots or {}).get((name, node))
            tau = taus.get((name, node), 0.1e-6)
            if damping:
                signal = second_order(time, end, starts[name][node], finals[node], tau, damping)
            else:
                signal = first_order(time, end, starts[name][node], finals[node], tau)
            columns[f"{name}_{node}"] = signal
    return time, columns


def write(folder, time, columns):
    with open(folder / "bias.txt", "w") as file:
        file.write(" time " + " ".join(columns) + "\n")
        for index in range(time.size):
            file.write(" ".join(f"{value:.12e}" for value in [time[index], *(column[index] for column in columns.values())]) + "\n")


def run(folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    arguments = [f"--event={name}:{start:g}:{end:g}" for name, start, end in EVENTS]
    done = subprocess.run([sys.executable, "-m", "slicesteer.bias_post", "--dir", str(folder), *arguments,
                           "--stop", f"{STOP:g}"], cwd=ROOT, env=environment, capture_output=True, text=True)
    print(done.stdout + done.stderr, end="")
    return done


def figures(done):
    assert done.returncode == 0, done.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines()
            if " = " in line and not line.startswith("*")}


def test_script_reports_the_worse_event_in_either_order(tmp_path):
    print("bias_post takes the slower and the more ringing event for each node, in either order")
    for slow in ("supply", "reference"):
        time, columns = record({(slow, "vbp"): 0.3e-6}, {(slow, "vtail"): 0.5})
        write(tmp_path, time, columns)
        result = figures(run(tmp_path))
        assert result["vbp_settle_us"] == pytest.approx(0.3 * np.log(100 * 0.4 / 0.7 if slow == "reference" else 100), abs=0.01)
        assert result["vbn_settle_us"] == pytest.approx(0.1 * np.log(100), abs=0.01)
        assert result["vtail_overshoot_pct"] == pytest.approx(overshoot_of(0.5), abs=0.1)
        assert result["vbn_overshoot_pct"] == pytest.approx(0.0, abs=1e-3)


def test_script_fails_on_missing_and_garbled_records(tmp_path):
    print("bias_post fails on a missing file, a missing column and a garbled number")
    assert run(tmp_path).returncode != 0
    time, columns = record({})
    del columns["reference_vtail"]
    write(tmp_path, time, columns)
    assert run(tmp_path).returncode != 0
    time, columns = record({})
    write(tmp_path, time, columns)
    lines = (tmp_path / "bias.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "bias.txt").write_text("\n".join(lines) + "\n")
    done = run(tmp_path)
    assert done.returncode != 0
    assert "settle_us" not in done.stdout
