"""gm/ID and delay tables"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

DEVICES = {
    "nfet_01v8": {"polarity": 1, "lengths": [0.15, 0.3, 0.5, 1.0, 2.0]},
    "nfet_01v8_lvt": {"polarity": 1, "lengths": [0.15, 0.3, 0.5]},
    "pfet_01v8": {"polarity": -1, "lengths": [0.15, 0.5, 1.0, 2.0]},
}
WIDTH = 10.0
COLUMNS = ["id", "gm", "gds", "cgg", "vth", "vdsat"]
BODY = [0.0, 0.6]


def deck(device, corner, temperature, vds):
    """One ngspice deck: a device per length and body bias, swept in gate voltage."""
    setting = DEVICES[device]
    sign = setting["polarity"]
    lines = [f"* {device} sweep", f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {corner}",
             f".temp {temperature}", "vg g 0 0", f"vd d 0 {sign * vds}"]
    saves = []
    for index, length in enumerate(setting["lengths"]):
        for body_index, body in enumerate(BODY):
            name = f"x{index}_{body_index}"
            lines.append(f"vb{index}_{body_index} b{index}_{body_index} 0 {-sign * body}")
            area = WIDTH * 0.29
            lines.append(f"{name} d g 0 b{index}_{body_index} sky130_fd_pr__{device} w={WIDTH} l={length} "
                         f"ad={area:.3f} as={area:.3f} pd={2 * WIDTH + 0.58:.3f} ps={2 * WIDTH + 0.58:.3f}")
            saves += [f"@m.{name}.msky130_fd_pr__{device}[{column}]" for column in COLUMNS]
    lines += [".control", "set num_threads=1", "save " + " ".join(saves), f"dc vg 0 {sign * 1.8} {sign * 0.01}",
              "set wr_singlescale", "set wr_vecnames", "wrdata sweep.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(device, corner="tt", temperature=27, vds=0.9):
    """Run the sweep and return {(length, body): {column: array}} with per-um currents and capacitances."""
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "sweep.sp").write_text(deck(device, corner, temperature, vds))
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
        path = Path(folder, "sweep.txt")
        if done.returncode or not path.exists() or re.search(r"(?m)^Error", done.stdout + done.stderr):
            raise RuntimeError(f"ngspice sweep of {device} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        header = path.read_text().split("\n", 1)[0].split()
        data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(header):
        raise RuntimeError(f"sweep of {device} gave a garbled table")
    sign = DEVICES[device]["polarity"]
    result = {}
    for index, length in enumerate(DEVICES[device]["lengths"]):
        for body_index, body in enumerate(BODY):
            name = f"x{index}_{body_index}"
            columns = {column: data[:, header.index(f"@m.{name}.msky130_fd_pr__{device}[{column}]")] for column in COLUMNS}
            vgs = np.abs(data[:, 0])
            current = np.abs(columns["id"])
            result[(length, body)] = {
                "vgs": vgs, "id_um": current / WIDTH, "gm_id": np.abs(columns["gm"]) / np.maximum(current, 1e-15),
                "gm_gds": np.abs(columns["gm"]) / np.maximum(np.abs(columns["gds"]), 1e-15),
                "cgg_um": np.abs(columns["cgg"]) / WIDTH, "vth": sign * columns["vth"], "vdsat": np.abs(columns["vdsat"]),
                "ft": np.abs(columns["gm"]) / (2 * np.pi * np.maximum(np.abs(columns["cgg"]), 1e-21)),
            }
    return result


def write(table, path):
    """One CSV per device: a row per point, lengths and body biases stacked."""
    names = ["l_um", "vsb", "vgs", "id_um", "gm_id", "gm_gds", "cgg_um", "vth", "vdsat", "ft"]
    rows = []
    for (length, body), columns in table.items():
        for point in range(len(columns["vgs"])):
            rows.append([length, body] + [columns[name][point] for name in names[2:]])
    np.savetxt(path, np.array(rows), delimiter=",", header=",".join(names), comments="", fmt="%.6g")


def load(path):
    """The CSV as {(l_um, vsb): {column: array}}."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run `make tables` first")
    names = path.read_text().split("\n", 1)[0].strip().split(",")
    data = np.loadtxt(path, delimiter=",", skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"{path} is garbled")
    table = {}
    for key in sorted({(row[0], row[1]) for row in data}):
        rows = data[(data[:, 0] == key[0]) & (data[:, 1] == key[1])]
        table[key] = {name: rows[:, index] for index, name in enumerate(names)}
    return table


def at_gm_id(table, length, target, body=0.0, column="id_um"):
    """A column read at a given gm/ID, on the strong-inversion side of the curve."""
    columns = table[(length, body)]
    order = np.argsort(columns["gm_id"])
    usable = columns["id_um"][order] > 1e-9
    return float(np.interp(target, columns["gm_id"][order][usable], columns[column][order][usable]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    args = parser.parse_args(argv)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    for device in DEVICES:
        print(f"sweeping {device} at {args.corner}, {args.temp:g} C", file=sys.stderr)
        table = sweep(device, args.corner, args.temp)
        write(table, Path(args.out) / f"{device}_{args.corner}.csv")
        print(f"wrote {Path(args.out) / f'{device}_{args.corner}.csv'}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
