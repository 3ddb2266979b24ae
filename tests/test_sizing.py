# Sizing tests

import re
from pathlib import Path

import pytest

from slicesteer import sizing
from slicesteer.sizing import clock_gates

CIRCUITS = Path(__file__).resolve().parents[1] / "circuits"


def test_clock_gates_known_latches():
    print("two slaves of scale 2 and 1, two masters of scale 1")
    loads = clock_gates([2.0, 1.0], 1.0, 2)
    assert loads["ckp"] == pytest.approx((1.0 * 3 + 2.5 * 2, 1.0 * 2))
    assert loads["ckn"] == pytest.approx((2.5 * 3 + 1.0 * 2, 1.0 * 3))


def test_clock_gates_crossed_masters():
    print("masters alone load ckp with their hold side")
    loads = clock_gates([1e-9], 2.0, 1)
    assert loads["ckp"][0] == pytest.approx(5.0, rel=1e-6)
    assert loads["ckn"][0] == pytest.approx(2.0, rel=1e-6)


def test_clock_gates_dac_ckn_above_ckp():
    print("the DAC's ten slaves and ten masters")
    slaves = [sizing.SLAVE_SCALES[weight] for weight in sizing.WEIGHTS]
    loads = clock_gates(slaves, sizing.MASTER_SCALE, 10)
    ratio = sum(loads["ckn"]) / sum(loads["ckp"])
    print(f"ckn over ckp: {ratio:.3f}")
    # slaves 7 x 4.6 + 3.0 + 2.4 + 1.85 = 39.45, masters 10 x 1.85 = 18.5, by hand:
    # ckn 2.5 x 39.45 + 18.5 on and 39.45 off, ckp 39.45 + 2.5 x 18.5 on and 18.5 off
    assert ratio == pytest.approx((2.5 * 39.45 + 18.5 + 39.45) / (39.45 + 2.5 * 18.5 + 18.5), rel=1e-3)


@pytest.mark.parametrize("slaves, master", [([], 1.0), ([1.0, -1.0], 1.0), ([1.0], 0.0)])
def test_clock_gates_refuses_bad_scales(slaves, master):
    print(f"slaves {slaves}, master {master}")
    with pytest.raises(ValueError, match="must be positive"):
        clock_gates(slaves, master, 10)


def test_sizes_follow_the_netlists():
    print("reading the latch and cell netlists")
    latch = (CIRCUITS / "latch.spice").read_text()
    for weight, scale in sizing.SLAVE_SCALES.items():
        body = latch[latch.index(f".subckt slicesteer_latch{weight} "):latch.index(f".ends slicesteer_latch{weight}")]

        def width(device):
            found = re.search(rf"(?m)^{device} .* w=([\d.]+) ", body)
            assert found, f"{device} not found in slicesteer_latch{weight}"
            return float(found.group(1))

        print(f"slicesteer_latch{weight}: scale {scale}")
        for device, per_scale in (("xtail", 5), ("xclockp", 1.0), ("xclockn", 2.5), ("xneutralp", 0.5),
                                  ("xclockneutralp", 0.5), ("xtrackp", 0.7), ("xholdp", 0.8)):
            assert width(device) == pytest.approx(per_scale * scale, abs=0.005), device

    cell = (CIRCUITS / "cell.spice").read_text()
    assert re.search(r"xcas .* l=0\.3 m=\{4\*weight/finger\}", cell)
    assert re.search(r"xrc vcas vcas rep vss \S+ w=0\.42 l=0\.3", cell)
    assert re.search(r"xrs rep vcas vss vss \S+ w=0\.42 l=1\.25", cell)
    assert sizing.CASCODE_WIDTH == 4.0 and sizing.REPLICA_WIDTH == 0.42 and sizing.TRIODE_LENGTH == 1.25

    bias = (CIRCUITS / "bias.spice").read_text()
    stacks = len(re.findall(r"(?m)^xrc\d* vcas vcas", bias)) + len(sizing.WEIGHTS)
    assert stacks == sizing.LOCAL_BIAS_STACKS == 12
