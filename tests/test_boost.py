from pathlib import Path

import pytest

from nousel.analysis import boost
from tests.helpers import run_module

CASE = Path(__file__).parent / "cases" / "wordline" / "boost_tt.toml"

# a and b follow the boost and c holds still. X1 has its drain on a and its gate low, so it is off
TINY = """\
* tiny, extracted by Magic
.subckt tiny a b c kick vss
X1 a g vss vss sg13_lv_nmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.3u l=0.13u pre_layout=0
Cw0 a b 1e-15
Cw1 a c 2e-15
Cw2 b kick 0.5f
Cw3 c vss 4e-15
.ends tiny
"""


def write(path, text):
    path.write_text(text)
    return path


def with_peak(case, step):
    return dict(case, vppn_peak_v=case["vdd"] + step)


# committed case

def test_committed_case_passes():
    assert CASE.read_text().splitlines()[0] == boost.WRITTEN_BY
    comparison = boost.check(boost.read_case(CASE))
    assert comparison.passed, comparison


def test_twice_and_half_the_hand_step_fail():
    case = boost.read_case(CASE)
    step = boost.check(case).hand_step
    assert boost.check(with_peak(case, step)).passed
    assert not boost.check(with_peak(case, 2 * step)).passed
    assert not boost.check(with_peak(case, step / 2)).passed


def test_check_command(tmp_path):
    passed = run_module("nousel.analysis.boost", "check", CASE)
    assert passed.returncode == 0 and "result = pass" in passed.stdout
    case = boost.read_case(CASE)
    doubled = boost.format_case(with_peak(case, 2 * boost.check(case).hand_step))
    failed = run_module("nousel.analysis.boost", "check", write(tmp_path / "doubled.toml", doubled))
    assert failed.returncode == 1 and "result = fail" in failed.stdout


# summation

def test_tiny_netlist(tmp_path):
    netlist = boost.read_netlist(write(tmp_path / "tiny.spice", TINY))
    load = boost.boosted_load(netlist, {"a", "b"}, kick="kick", supply=0.6)

    constants = boost.model_constants(str(boost.models_folder()), "sg13g2_lv_nmos_psp", 0, 1)
    junction = constants.junction(0.1e-12, 1.4e-6, 0.3e-6, 0.13e-6, 1, 0.6) / boost.FEMTO
    edge = constants.edge(0.3e-6, 0.13e-6) / boost.FEMTO
    assert load.wiring == pytest.approx(2.0)
    assert load.kick == pytest.approx(0.5)
    assert load.junctions == pytest.approx(junction)
    assert load.overlaps == pytest.approx(edge)
    assert load.channels == 0
    assert 0.1 < junction < 1 and 0.05 < edge < 0.5


# unreadable input

def test_missing_and_garbled_netlist(tmp_path):
    with pytest.raises(boost.BoostError, match="cannot read"):
        boost.read_netlist(tmp_path / "absent.spice")
    with pytest.raises(boost.BoostError, match="is not a number"):
        boost.read_netlist(write(tmp_path / "value.spice", TINY.replace("2e-15", "two")))
    with pytest.raises(boost.BoostError, match="cannot read 'R1 a c 1k'"):
        boost.read_netlist(write(tmp_path / "resistor.spice", TINY.replace(".ends", "R1 a c 1k\n.ends")))
    with pytest.raises(boost.BoostError, match="no ad, as, pd, ps"):
        boost.read_netlist(write(tmp_path / "schematic.spice", "X1 a g vss vss sg13_lv_nmos w=0.3u l=0.13u\n"))


def test_missing_and_garbled_case(tmp_path):
    text = CASE.read_text()
    with pytest.raises(boost.BoostError, match="cannot read"):
        boost.read_case(tmp_path / "absent.toml")
    with pytest.raises(boost.BoostError, match="not a case"):
        boost.read_case(write(tmp_path / "cut.toml", text[:text.index("= ", text.index("cb_ff")) + 2]))
    with pytest.raises(boost.BoostError, match="missing \\['cb_ff'\\]"):
        boost.read_case(write(tmp_path / "no_cb.toml", text.replace("cb_ff", "# cb_ff")))
    with pytest.raises(boost.BoostError, match="wells = 'many' is not a finite number"):
        boost.read_case(write(tmp_path / "letter.toml", text.replace("wells = ", "wells = 'many' #")))
