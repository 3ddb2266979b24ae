"""Block sizes from the gm/ID tables and the budgets"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from . import tables

UNIT_AMPS = 4e-3 / 63
REFERENCE_AMPS = 50e-6
WEIGHTS = [8] * 7 + [4, 2, 1]
THRESHOLD_SIGMA = 3.356e-3  # V um, nfet_01v8 in the kit's mismatch models
MATCHING_BUDGET = 0.015
SWING = 0.4
SLAVE_TAU = 45e-12
WIRE = {8: 8e-15, 4: 5e-15, 2: 4e-15, 1: 3e-15}
LOCAL_BIAS_AMPS = 12.5e-6


def density_at(table, length, amps_per_um, column, body=0.0):
    """A column read where the current density equals amps_per_um."""
    columns = table[(length, body)]
    order = columns["id_um"].argsort()
    return float(np.interp(amps_per_um, columns["id_um"][order], columns[column][order]))


def report(name, rows):
    print(f"\n{name}")
    for label, value in rows:
        print(f"  {label:<44} {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/tables")
    args = parser.parse_args(argv)
    folder = Path(args.tables)
    print(f"reading tables from {folder}", file=sys.stderr)
    nfet = tables.load(folder / "nfet_01v8_tt.csv")
    lvt = tables.load(folder / "nfet_01v8_lvt_tt.csv")
    pfet = tables.load(folder / "pfet_01v8_tt.csv")

    # unit source: L = 1 um, width where the current per um no longer depends on width
    width, length = 10.0, 1.0
    density = UNIT_AMPS / width
    gm_id = density_at(nfet, length, density, "gm_id")
    sigma = gm_id * THRESHOLD_SIGMA / math.sqrt(width * length)
    report("unit source (nfet_01v8)", [
        ("W / L (um)", f"{width:g} / {length:g}"),
        ("current density (uA/um)", f"{density * 1e6:.2f}"),
        ("gm/ID (1/V)", f"{gm_id:.1f}"),
        ("vdsat (V)", f"{density_at(nfet, length, density, 'vdsat'):.3f}"),
        ("sigma(I)/I from threshold (%)", f"{sigma * 100:.2f} (budget {MATCHING_BUDGET * 100:g})"),
        ("reference device W for 50 uA (um)", f"{width * REFERENCE_AMPS / UNIT_AMPS:.3f}"),
    ])
    if sigma > MATCHING_BUDGET:
        raise SystemExit("unit source misses its matching budget")

    # cascode: 6 um per unit current at L = 0.3
    cascode_density = UNIT_AMPS / 6.0
    report("cell cascode (nfet_01v8, L = 0.3 um)", [
        ("width per unit current (um)", "6"),
        ("gm/ID (1/V)", f"{density_at(nfet, 0.3, cascode_density, 'gm_id'):.1f}"),
        ("vdsat (V)", f"{density_at(nfet, 0.3, cascode_density, 'vdsat'):.3f}"),
        ("replica (0.6 um at 12.5 uA) vgs - cascode vgs (V)",
         f"{density_at(nfet, 0.3, LOCAL_BIAS_AMPS / 0.6, 'vgs') - density_at(nfet, 0.3, cascode_density, 'vgs'):.3f}"),
    ])

    # switch pair: lvt, L = 0.15, 2 um per unit current, source near 0.6 V
    switch_density = UNIT_AMPS / 2.0
    switch_cgg = density_at(lvt, 0.15, switch_density, "cgg_um", body=0.6)
    report("switch pair (nfet_01v8_lvt, L = 0.15 um)", [
        ("width per unit current (um)", "2"),
        ("gm/ID (1/V)", f"{density_at(lvt, 0.15, switch_density, 'gm_id', body=0.6):.1f}"),
        ("vgs with 0.6 V of body bias (V)", f"{density_at(lvt, 0.15, switch_density, 'vgs', body=0.6):.3f}"),
        ("gate capacitance per um (fF)", f"{switch_cgg * 1e15:.2f}"),
    ])

    # slaves: equal time constant, R = swing / I, C = switch gate + wire + own drains
    rows, total = [], 0.0
    for weight in (8, 4, 2, 1):
        load = 2.0 * weight * switch_cgg + WIRE[weight]
        # own devices add about 40 % of the load at these sizes
        amps = SWING * 1.4 * load / SLAVE_TAU
        total += amps * WEIGHTS.count(weight)
        rows.append((f"weight {weight}: load (fF), tail (uA), R (kohm)",
                     f"{load * 1e15:.1f}, {amps * 1e6:.0f}, {SWING / amps / 1e3:.2f}"))
    rows.append(("ten slaves at 1.8 V (mW)", f"{total * 1.8e3:.2f} (budget 5)"))
    report("slave latches, tau = 45 ps, swing 0.4 V", rows)

    # clock buffer: the twenty clock pairs and the line, at 0.4 V swing
    scales = {8: 5.2, 4: 2.85, 2: 1.75, 1: 1.08}
    clock_gate = sum(3.5 * scales[weight] for weight in WEIGHTS) + 10 * 3.5 * scales[1]
    clock_cgg = density_at(nfet, 0.15, 50e-6, "cgg_um")
    clock_load = clock_gate / 2 * clock_cgg + 30e-15
    clock_amps = 1.5e-3
    report("clock buffer, 0.4 V swing", [
        ("clock gate on both lines (um)", f"{clock_gate:.0f}"),
        ("load per line (fF)", f"{clock_load * 1e15:.0f}"),
        ("tail (mA), R (ohm), time constant (ps)",
         f"{clock_amps * 1e3:g}, {SWING / clock_amps:.0f}, {SWING / clock_amps * clock_load * 1e12:.0f}"),
    ])

    # bias: reference copies at 50 uA, pmos diode for vbp, nmos diode for vtail
    report("bias", [
        ("vbp diode: pfet 32/0.5 at 50 uA (gm/ID, vdsat)",
         f"{density_at(pfet, 0.5, 50e-6 / 32, 'gm_id'):.1f}, {density_at(pfet, 0.5, 50e-6 / 32, 'vdsat'):.3f} V"),
        ("vtail diode: nfet 5/0.5 at 50 uA (vgs)", f"{density_at(nfet, 0.5, 10e-6, 'vgs'):.3f} V"),
        ("local bias: 12.5 uA per stack, 11 stacks (uA)", f"{12.5 * 11:g}"),
    ])

    # local cascode bias source: pfet, L = 0.5
    report("local bias source (pfet_01v8, L = 0.5 um)", [
        ("current (uA)", f"{LOCAL_BIAS_AMPS * 1e6:g}"),
        ("W for 8 um (gm/ID, vdsat)",
         f"{density_at(pfet, 0.5, LOCAL_BIAS_AMPS / 8, 'gm_id'):.1f}, {density_at(pfet, 0.5, LOCAL_BIAS_AMPS / 8, 'vdsat'):.3f} V"),
    ])
    return 0


if __name__ == "__main__":
    sys.exit(main())
