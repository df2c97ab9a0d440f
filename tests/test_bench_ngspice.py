import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("ngspice", ROOT / "bench/ngspice.py")
ngspice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ngspice)

DECK = """* divider
v1 a 0 dc 1.8
r1 a b 1k
r2 b 0 1k
.tran 1n 10n
.meas tran half find v(b) at=5n
.meas tran rise trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1
.control
run
echo "Half_Again = 0.9"
quit
.endc
.end
"""


def test_figures():
    values = ngspice.run(DECK, ["half", "half_again"])
    assert values["half"] == pytest.approx(0.9)
    assert values["half_again"] == pytest.approx(0.9)


def test_needed_figure_missing():
    with pytest.raises(ngspice.SpiceError, match="no quarter"):
        ngspice.run(DECK, ["half", "quarter"])


def test_garbled_deck():
    with pytest.raises(ngspice.SpiceError):
        ngspice.run("* garbled\nr1 a\n.tran 1n 10n\n.end\n", ["half"])
