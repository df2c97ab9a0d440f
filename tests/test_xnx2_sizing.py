import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("xnx2_sizing", ROOT / "bench/xnx2_sizing/run.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)
STATES = sizing.STATES
SINGLE = [k for k in range(1, len(STATES)) if bin(STATES[k - 1] ^ STATES[k]).count("1") == 1]


def ideal(vdd=1.6, delay=100e-12):
    values = {}
    for k in range(1, len(STATES)):
        xor = (STATES[k] >> 1) ^ (STATES[k] & 1)
        values[f"nx_{k}"], values[f"nxn_{k}"] = (vdd, 0.0) if xor else (0.0, vdd)
    for k in SINGLE:
        values[f"dx_{k}"] = values[f"dxn_{k}"] = delay
    return values


def test_changes():
    # every ordered change once: eight single and four double
    pairs = list(zip(STATES, STATES[1:]))
    assert len(set(pairs)) == 12 and all(a != b for a, b in pairs)
    assert len(SINGLE) == 8
    text = sizing.measures(1.6)
    assert text.count(" trig ") == 16
    assert text.count(" find ") == 24


def test_ideal():
    assert sizing.summarise(ideal(), 1.6) == (1.0, 0.0, 1.0, "100")


# the slowest delay, the least high and the greatest low are found in either order; NX should be high
# in phases 1 and 10 and low in phases 2 and 12
@pytest.mark.parametrize("early, late", [(0, 1), (1, 0)])
def test_worst_in_either_order(early, late):
    values = ideal()
    values[f"dx_{SINGLE[0]}"], values[f"dxn_{SINGLE[-1]}"] = (300e-12, 200e-12)[early], (300e-12, 200e-12)[late]
    values["nx_1"], values["nx_10"] = (1.2, 1.4)[early], (1.2, 1.4)[late]
    values["nx_2"], values["nx_12"] = (0.3, 0.1)[early], (0.3, 0.1)[late]
    high, low, nxn_11, worst = sizing.summarise(values, 1.6)
    assert (high, low, nxn_11) == pytest.approx((0.75, 0.1875, 1.0))
    assert worst == "300"


def test_output_that_never_switches():
    values = ideal()
    del values[f"dx_{SINGLE[3]}"]
    assert sizing.summarise(values, 1.6)[3] == "1 of 16 outputs never switch"


def test_missing_level():
    values = ideal()
    del values["nxn_5"]
    with pytest.raises(KeyError):
        sizing.summarise(values, 1.6)
