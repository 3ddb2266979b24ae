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


def test_clock_gates_dac_ckn_twice_ckp():
    print("the DAC's ten slaves and ten masters")
    slaves = [sizing.SLAVE_SCALES[weight] for weight in sizing.WEIGHTS]
    loads = clock_gates(slaves, sizing.MASTER_SCALE, 10)
    ratio = sum(loads["ckn"]) / sum(loads["ckp"])
    assert 1.9 < ratio < 2.1


@pytest.mark.parametrize("slaves, master", [([], 1.0), ([1.0, -1.0], 1.0), ([1.0], 0.0)])
def test_clock_gates_refuses_bad_scales(slaves, master):
    print(f"slaves {slaves}, master {master}")
    with pytest.raises(ValueError, match="must be positive"):
        clock_gates(slaves, master, 10)


def test_sizes_follow_the_netlists():
    print("reading the latch and cell netlists")
    latch = (CIRCUITS / "latch.spice").read_text()
    found = re.search(r"\.param scale = \{weight == 8 \? ([\d.]+) : weight == 4 \? ([\d.]+) : "
                      r"weight == 2 \? ([\d.]+) : ([\d.]+)\}", latch)
    assert found, "scale table not found in latch.spice"
    assert [float(value) for value in found.groups()] == [sizing.SLAVE_SCALES[weight] for weight in (8, 4, 2, 1)]
    assert re.search(r"wclock = \{1\.0\*scale\} wclockhold = \{2\.5\*scale\}", latch)
    assert re.search(r"wneutral = \{0\.5\*scale\} wclockneutral = \{0\.5\*scale\}", latch)
    assert re.search(r"wtail = \{5\*scale\}", latch)

    cell = (CIRCUITS / "cell.spice").read_text()
    assert re.search(r"xcas .* l=0\.3 m=\{4\*weight/finger\}", cell)
    assert re.search(r"xrc vcas vcas rep vss \S+ w=0\.42 l=0\.3", cell)
    assert re.search(r"xrs rep vcas vss vss \S+ w=0\.42 l=1\.25", cell)
    assert sizing.CASCODE_WIDTH == 4.0 and sizing.REPLICA_WIDTH == 0.42 and sizing.TRIODE_LENGTH == 1.25

    bias = (CIRCUITS / "bias.spice").read_text()
    stacks = len(re.findall(r"(?m)^xrc\d* vcas vcas", bias)) + len(sizing.WEIGHTS)
    assert stacks == sizing.LOCAL_BIAS_STACKS == 12
