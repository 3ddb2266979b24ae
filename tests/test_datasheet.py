# Datasheet plot tests

import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from slicesteer.datasheet import STEP_EDGES, read_table, run_label, worst_draw
from synthetic import PERIOD, outputs, staircase, tone_pair, uneven_time, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
DRAWS = 3
TAU = 0.1e-9


def run(arguments, root=True):
    """The datasheet script; by default the run folder's parent stands as the project's root."""
    arguments = list(arguments)
    if root is True:
        arguments += ["--root", Path(arguments[arguments.index("--run") + 1]).parent]
    done = subprocess.run([sys.executable, "-m", "slicesteer.datasheet", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)
    print(f"datasheet {' '.join(map(str, arguments))} -> exit {done.returncode}")
    print(done.stdout + done.stderr, end="")
    return done


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n", f"{path} is not a PNG"
    assert b"slicesteer.datasheet" in data, f"{path} does not name its generator"
    return struct.unpack(">II", data[16:24])


def write_post(folder, name, value):
    (folder / "post.log").write_text(f"post: reading\n{name} = {value:.6g}\n")


def static_run(run, errors):
    """One staircase per draw, each with one code off by a known amount, so its worst INL is that amount."""
    for draw, (code, error) in enumerate(errors, start=1):
        codes = np.arange(64, dtype=float)
        codes[code] += error
        folder = run / "spec" / "static" / f"typical_sample_{draw}"
        folder.mkdir(parents=True)
        write_wrdata(folder / "static.txt", *staircase(12.5e-9, 2e-9, codes, tau=80e-12, step=20e-12))
        write_post(folder, "inl_lsb", abs(error))


def model_run(run, figures):
    """Sweep results per draw, with the printed figure equal to the csv's lowest SFDR."""
    for draw, lowest in enumerate(figures, start=1):
        folder = run / "spec" / "model" / f"typical_sample_{draw}"
        folder.mkdir(parents=True)
        bins = np.arange(41, 1844, 2)
        sfdr = lowest + 5 + 3 * np.cos(bins / 100.0) ** 2
        sfdr[len(bins) // 3] = lowest
        lines = ["bin,frequency_hz,sfdr_dbc"] + [f"{b},{b * 500e6 / 4096:.6f},{s:.4f}" for b, s in zip(bins, sfdr)]
        (folder / "sweep.csv").write_text("\n".join(lines) + "\n")
        (folder / "command.log").write_text(f"model: {bins.size} tones\nsweep_sfdr_dbc = {lowest}\n")
    folder = run / "spec" / "model" / "typical"
    folder.mkdir(parents=True)
    bins = np.arange(1, 2049)
    level = np.full(bins.size, -95.0)
    level[[800, 840]] = -6.0
    level[[760, 880]] = -58.0
    lines = ["bin,frequency_hz,dbfs"] + [f"{b},{b * 500e6 / 4096:.6f},{v:.3f}" for b, v in zip(bins, level)]
    (folder / "two_tone.csv").write_text("\n".join(lines) + "\n")
    (folder / "command.log").write_text("im3_dbc = -52\n")


def tone_run(run):
    """The 27/128 tone with one spur at -50 dBc, so SFDR is 50 dBc."""
    folder = run / "spec" / "tone" / "typical"
    folder.mkdir(parents=True)
    time = uneven_time(27.5e-9, 28.5e-9 + 128 * PERIOD + 1e-9, 10e-12)
    write_wrdata(folder / "tone.txt", time, *tone_pair(time, 0.09, 27, 128, spurs=[(47, -50.0, 0.4)]))
    write_post(folder, "sfdr_dbc", 50.0)


def step_run(run):
    """Full-scale steps settling with a 0.1 ns time constant after each retiming edge."""
    folder = run / "spec" / "step" / "typical"
    folder.mkdir(parents=True)
    time = np.linspace(0, 53e-9, 53001)
    code = np.zeros(time.size)
    level = 0.0
    for index, edge in enumerate(STEP_EDGES):
        target = 63.0 if index % 2 == 0 else 0.0
        after = time >= edge
        code[after] = target + (level - target) * np.exp(-(time[after] - edge) / TAU)
        level = target
    write_wrdata(folder / "step.txt", time, *outputs(code))
    write_post(folder, "settle_ns", TAU * np.log(126) * 1e9)


@pytest.fixture
def whole(tmp_path):
    """A run with every bench the plots read, draw 2 the worst in both static and model."""
    run = tmp_path / "run"
    static_run(run, [(5, 0.1), (40, -0.25), (20, 0.15)])
    model_run(run, [44.0, 39.5, 41.0])
    tone_run(run)
    step_run(run)
    return run


def test_worst_draw_in_both_orders():
    print("the largest, or with lowest the smallest, is picked wherever it stands")
    assert worst_draw([0.1, 0.3]) == 1
    assert worst_draw([0.3, 0.1]) == 0
    assert worst_draw([41.0, 39.5, 44.0], lowest=True) == 1
    assert worst_draw([39.5, 44.0, 41.0], lowest=True) == 0
    assert worst_draw([44.0, 41.0, 39.5], lowest=True) == 2
    with pytest.raises(ValueError, match="draw 2"):
        worst_draw([0.1, float("nan")])


@pytest.mark.parametrize("errors, expected", [
    ([(5, 0.3), (40, -0.1), (20, 0.15)], 1),
    ([(5, 0.1), (40, 0.15), (20, -0.3)], 3),
])
def test_linearity_plot_names_the_worst_draw(tmp_path, errors, expected):
    print(f"worst INL in draw {expected} of {DRAWS}")
    folder = tmp_path / "run"
    static_run(folder, errors)
    done = run(["--run", folder, "--out", tmp_path / "doc", "--draws", DRAWS, "--plots", "linearity"])
    assert done.returncode == 0
    assert f"draw {expected} of {DRAWS} has the largest |INL|, 0.300 LSB" in done.stderr
    assert png_size(tmp_path / "doc" / "datasheet_linearity.png") == (800, 450)


@pytest.mark.parametrize("figures, expected", [([38.5, 41.0, 44.0], 1), ([44.0, 41.0, 38.5], 3)])
def test_sweep_plot_names_the_lowest_draw(tmp_path, figures, expected):
    print(f"lowest sweep SFDR in draw {expected} of {DRAWS}")
    folder = tmp_path / "run"
    model_run(folder, figures)
    done = run(["--run", folder, "--out", tmp_path / "doc", "--draws", DRAWS, "--plots", "sfdr_sweep"])
    assert done.returncode == 0
    assert f"draw {expected} of {DRAWS} has the lowest sweep SFDR, 38.50 dBc" in done.stderr


def test_every_plot_from_a_synthetic_run(whole, tmp_path):
    print("all five plots, with the figures that the run recorded")
    out = tmp_path / "doc"
    done = run(["--run", whole, "--out", out, "--draws", DRAWS])
    assert done.returncode == 0
    assert "tone: SFDR 50.00 dBc" in done.stderr
    assert "draw 2 of 3 has the largest |INL|, 0.250 LSB" in done.stderr
    assert "draw 2 of 3 has the lowest sweep SFDR, 39.50 dBc" in done.stderr
    for name in ("spectrum", "linearity", "step", "sfdr_sweep", "two_tone"):
        width, height = png_size(out / f"datasheet_{name}.png")
        assert 700 <= width <= 900 and 400 <= height <= 500


def test_read_table_known_values(tmp_path):
    print("a two-row table reads back by column")
    path = tmp_path / "sweep.csv"
    path.write_text("bin,frequency_hz,sfdr_dbc\n41,5004882.8,46.5\n43,5249023.4,-1.25\n")
    table = read_table(path, ("bin", "frequency_hz", "sfdr_dbc"))
    assert table["bin"].tolist() == [41, 43]
    assert table["sfdr_dbc"].tolist() == [46.5, -1.25]


def remove(path):
    path.unlink()


def rewrite(old, new):
    def change(path):
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new, 1))
    return change


GARBLED = [
    ("no run folder", "spectrum", "spec", lambda path: shutil.rmtree(path.parent), "is missing"),
    ("missing draw", "linearity", "spec/static/typical_sample_3", lambda path: shutil.rmtree(path),
     "lacks draw 3 of the 3"),
    ("missing staircase", "linearity", "spec/static/typical_sample_1/static.txt", remove, "static.txt is missing"),
    ("truncated staircase", "linearity", "spec/static/typical_sample_2/static.txt",
     lambda path: path.write_text("\n".join(path.read_text().splitlines()[:3000]) + "\n"), "truncated"),
    ("printed INL differs", "linearity", "spec/static/typical_sample_3/post.log", rewrite("= 0.15", "= 0.3"),
     "disagree"),
    ("no post log", "spectrum", "spec/tone/typical/post.log", remove, "post.log is missing"),
    ("missing tone", "spectrum", "spec/tone/typical/tone.txt", remove, "tone.txt is missing"),
    ("printed SFDR differs", "spectrum", "spec/tone/typical/post.log", rewrite("= 50", "= 45"), "disagree"),
    ("missing step", "step", "spec/step/typical", lambda path: shutil.rmtree(path), "no step bench"),
    ("printed settling differs", "step", "spec/step/typical/post.log", rewrite("= 0.48", "= 0.24"), "disagree"),
    ("sweep header", "sfdr_sweep", "spec/model/typical_sample_1/sweep.csv", rewrite("sfdr_dbc", "sfdr"), "header"),
    ("sweep not a number", "sfdr_sweep", "spec/model/typical_sample_2/sweep.csv", rewrite("\n45,", "\nx5,"), "not a number"),
    ("sweep disagrees with its figure", "sfdr_sweep", "spec/model/typical_sample_2/command.log",
     rewrite("= 39.5", "= 38.0"), "differs from the printed"),
    ("no printed sweep figure", "sfdr_sweep", "spec/model/typical_sample_3/command.log", rewrite("sweep_sfdr_dbc", "sfdr"),
     "0 times"),
    ("sweep figure twice", "sfdr_sweep", "spec/model/typical_sample_1/command.log",
     lambda path: path.write_text(path.read_text() * 2), "2 times"),
    ("missing sweep", "sfdr_sweep", "spec/model/typical_sample_2/sweep.csv", remove, "sweep.csv is missing"),
    ("missing two tones", "two_tone", "spec/model/typical/two_tone.csv", remove, "two_tone.csv is missing"),
    ("two tones short", "two_tone", "spec/model/typical/two_tone.csv",
     lambda path: path.write_text("bin,frequency_hz,dbfs\n1,122070.3,-90\n"), "1 data rows"),
    ("no IM3 figure", "two_tone", "spec/model/typical/command.log", rewrite("im3_dbc", "im3"), "0 times"),
]


@pytest.mark.parametrize("what, plot, target, damage, message", GARBLED, ids=[case[0] for case in GARBLED])
def test_missing_or_garbled_input_fails(whole, tmp_path, what, plot, target, damage, message):
    print(f"must fail: {what}")
    damage(whole / target)
    done = run(["--run", whole, "--out", tmp_path / "doc", "--draws", DRAWS, "--plots", plot])
    assert done.returncode == 1
    assert "datasheet: error:" in done.stderr and message in done.stderr


def test_unknown_plot_fails(whole, tmp_path):
    print("must fail: a plot that does not exist")
    done = run(["--run", whole, "--out", tmp_path / "doc", "--plots", "spectrum,noise"])
    assert done.returncode == 1
    assert "unknown plot 'noise'" in done.stderr


def png_text(path):
    """The PNG's text chunks, keyword to value."""
    data, found, offset = path.read_bytes(), {}, 8
    while offset < len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        if kind == b"tEXt":
            keyword, _, value = data[offset + 8:offset + 8 + length].partition(b"\0")
            found[keyword.decode()] = value.decode("latin-1")
        offset += 12 + length
    return found


def test_pictures_name_the_run_from_the_root(whole, tmp_path):
    print("each picture names its run relative to the project's root")
    out = tmp_path / "doc"
    done = run(["--run", whole, "--out", out, "--draws", DRAWS, "--plots", "spectrum,step"])
    assert done.returncode == 0
    for name, source in (("spectrum", "run, spec/tone/typical"), ("step", "run, spec/step/typical")):
        text = png_text(out / f"datasheet_{name}.png")
        assert text["Source"] == source
        assert str(tmp_path) not in (out / f"datasheet_{name}.png").read_bytes().decode("latin-1")


def test_run_label_known_paths(tmp_path):
    print("the sign-off folder under the root, and a nested run")
    assert run_label(ROOT / "build" / "signoff" / "slicesteer", ROOT) == "build/signoff/slicesteer"
    assert run_label(tmp_path / "a" / ".." / "b" / "run", tmp_path) == "b/run"
    with pytest.raises(ValueError, match="outside the project's root"):
        run_label(tmp_path / "run", tmp_path / "project")


def test_run_outside_the_root_fails(whole, tmp_path):
    print("must fail: a run folder outside the project, given or by default")
    for root in ([], ["--root", tmp_path / "project"]):
        done = run(["--run", whole, "--out", tmp_path / "doc", "--draws", DRAWS, "--plots", "step", *root], root=False)
        assert done.returncode == 1
        assert "outside the project's root" in done.stderr
        assert not (tmp_path / "doc" / "datasheet_step.png").exists()
