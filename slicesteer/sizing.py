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
CASCODE_WIDTH = 4.0
REPLICA_WIDTH = 0.42
TRIODE_LENGTH = 1.25
LOCAL_BIAS_AMPS = 12.5e-6
LOCAL_BIAS_STACKS = len(WEIGHTS) + 2
WIRE = {8: 8e-15, 4: 5e-15, 2: 4e-15, 1: 3e-15}
SLAVE_SCALES = {8: 4.6, 4: 3.0, 2: 2.4, 1: 1.85}

# The core's own switch-gate lines, from the latch row's pins down to the
# fingers, and each drawn latch's own output wiring load every cell by about the
# same amount, whatever its weight, so the small slaves run above their weight's
# share of current.
CORE_GATE_LINE = 8e-15
LATCH_WIRE = 6e-15
MASTER_SCALE = SLAVE_SCALES[1]
TAIL_AMPS_PER_SCALE = 50e-6
KEEP_AMPS_PER_SCALE = 7.5e-6
SLAVE_TAU_GOAL = 45e-12

# The slave's own drains, the hold pair's gates, the neutralising overlaps and
# the load resistors add about as much as the switch gates and wire do. 2.1
# puts the estimate within 6 % of the latch bench's time constants at typical
# (61.6 ps at weight 8 to 65.3 ps at weight 2), where a hand count gave 1.4.
OWN_LOAD_FACTOR = 2.1

CLOCK_AMPS = 1.5e-3
CLOCK_WIRE = 30e-15

# clock gate of one latch per unit of scale, on its ckp and ckn pins
# The neutralising devices on the ckn pin are always off, so they load it by
# their overlap only.
LATCH_CKP_GATE = 1.0
LATCH_CKN_GATE = 2.5
LATCH_CKN_NEUTRAL = 2 * 0.5


def density_at(table, length, amps_per_um, column, body=0.0):
    """A column read where the current density equals amps_per_um."""
    columns = table[(length, body)]
    order = columns["id_um"].argsort()
    return float(np.interp(amps_per_um, columns["id_um"][order], columns[column][order]))


def off_capacitance(table, length):
    """Gate capacitance per um of a device held off (vgs = 0)."""
    columns = table[(length, 0.0)]
    return float(columns["cgg_um"][np.argmin(columns["vgs"])])


def clock_gates(slave_scales, master_scale, masters):
    """Gate width on each clock line: {line: (on, off)} in um.

    Each latch's clock pair is wired as in the DAC: slaves take ckp on their
    ckp pin, masters take the two lines crossed."""
    if not slave_scales or min(slave_scales) <= 0 or master_scale <= 0 or masters < 0:
        raise ValueError(f"latch scales must be positive, got slaves {slave_scales} and masters {master_scale}")
    slaves = sum(slave_scales)
    master_total = master_scale * masters
    return {
        "ckp": (LATCH_CKP_GATE * slaves + LATCH_CKN_GATE * master_total, LATCH_CKN_NEUTRAL * master_total),
        "ckn": (LATCH_CKN_GATE * slaves + LATCH_CKP_GATE * master_total, LATCH_CKN_NEUTRAL * slaves),
    }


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
        ("reference devices: three copies at one unit each (uA)", f"{3 * UNIT_AMPS * 1e6:.1f}"),
    ])
    if sigma > MATCHING_BUDGET:
        raise SystemExit("unit source misses its matching budget")

    # cascode: 4 um per unit current at L = 0.3, biased by a replica at about twice its density
    cascode_density = UNIT_AMPS / CASCODE_WIDTH
    replica_density = LOCAL_BIAS_AMPS / REPLICA_WIDTH
    report("cell cascode (nfet_01v8, L = 0.3 um)", [
        ("width per unit current (um)", f"{CASCODE_WIDTH:g}"),
        ("gm/ID (1/V)", f"{density_at(nfet, 0.3, cascode_density, 'gm_id'):.1f}"),
        ("vdsat (V)", f"{density_at(nfet, 0.3, cascode_density, 'vdsat'):.3f}"),
        (f"replica W / L (um), {LOCAL_BIAS_AMPS * 1e6:g} uA", f"{REPLICA_WIDTH:g} / 0.3"),
        ("replica density over cascode density", f"{replica_density / cascode_density:.2f}"),
        ("replica vgs - cascode vgs (V)",
         f"{density_at(nfet, 0.3, replica_density, 'vgs') - density_at(nfet, 0.3, cascode_density, 'vgs'):.3f}"),
        ("triode device under the replica W / L (um)", f"{REPLICA_WIDTH:g} / {TRIODE_LENGTH:g}"),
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
    for weight, scale in SLAVE_SCALES.items():
        load = 2.0 * weight * switch_cgg + WIRE[weight] + CORE_GATE_LINE + LATCH_WIRE
        amps = TAIL_AMPS_PER_SCALE * scale
        tau = SWING / amps * OWN_LOAD_FACTOR * load
        total += (amps + KEEP_AMPS_PER_SCALE * scale) * WEIGHTS.count(weight)
        rows.append((f"weight {weight}: scale, load (fF), tail (uA), R (kohm)",
                     f"{scale:g}, {load * 1e15:.1f}, {amps * 1e6:.0f}, {SWING / amps / 1e3:.2f}"))
        rows.append((f"weight {weight}: time constant, estimate (ps)", f"{tau * 1e12:.0f} (stretch goal {SLAVE_TAU_GOAL * 1e12:g})"))
    rows.append(("ten slaves with their hold keepers (mA), at 1.8 V (mW)",
                 f"{total * 1e3:.2f}, {total * 1.8e3:.2f} (budget 5)"))
    report("slave latches, swing 0.4 V", rows)

    # clock buffer: the twenty clock pairs and the line, at 0.4 V swing, each line on its own
    clock_cgg = density_at(nfet, 0.15, 50e-6, "cgg_um")
    clock_off = off_capacitance(nfet, 0.15)
    slave_scales = [SLAVE_SCALES[weight] for weight in WEIGHTS]
    rows = []
    for line, (on, off) in clock_gates(slave_scales, MASTER_SCALE, len(WEIGHTS)).items():
        load = on * clock_cgg + off * clock_off + CLOCK_WIRE
        rows.append((f"{line}: gate on, gate held off (um)", f"{on:.1f}, {off:.1f}"))
        rows.append((f"{line}: load (fF), time constant (ps)",
                     f"{load * 1e15:.0f}, {SWING / CLOCK_AMPS * load * 1e12:.0f}"))
    rows.append(("tail (mA), R (ohm)", f"{CLOCK_AMPS * 1e3:g}, {SWING / CLOCK_AMPS:.0f}"))
    report("clock buffer, 0.4 V swing", rows)

    # bias: reference copies at 50 uA, pmos diode for vbp, nmos diode for vtail
    report("bias", [
        ("vbp diode: pfet 32/0.5 at 50 uA (gm/ID, vdsat)",
         f"{density_at(pfet, 0.5, 50e-6 / 32, 'gm_id'):.1f}, {density_at(pfet, 0.5, 50e-6 / 32, 'vdsat'):.3f} V"),
        ("vtail diode: nfet 5/0.5 at 50 uA (vgs)", f"{density_at(nfet, 0.5, 10e-6, 'vgs'):.3f} V"),
        (f"local bias: {LOCAL_BIAS_AMPS * 1e6:g} uA per stack, {LOCAL_BIAS_STACKS} stacks (uA)",
         f"{LOCAL_BIAS_AMPS * LOCAL_BIAS_STACKS * 1e6:g}"),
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
