from pathlib import Path

import pytest

from nousel.analysis import calboost
from nousel.analysis.boost import FEMTO, BoostError, model_constants
from nousel.templates.mim import mim_capacitance
from nousel.wells import isolbox_capacitance, models_folder
from tests.helpers import assert_no_figure, run_module

CASE = Path(__file__).parent / "cases" / "cal" / "boost_tt.toml"

SIZES = """\
groups = 2

[cb]
w = 10.0
l = 20.0
"""

CELL = """\
* tiny bitcell8t, extracted by Magic
.subckt bitcell8t bl blb wl cal vdd vss
Cw0 cal bl 1f
Cw1 cal vdd 0.5f
Cw2 dn dnb 0.1f
Cw3 pn pnb 0.1f
Cw4 blb wl 0.1f
.ends bitcell8t
"""

WELLS = "Xisobox_vn vn vdd vss isolbox aw=100p pw=50u ab=150p pb=60u\n"


def write(path, text):
    path.write_text(text)
    return path


def tiny_driver(vn="vn", mim="X1 vn kick cap_cmim w=10u l=20u", devices=()):
    """Every following net 1 fF to vss, every high net 1 fF to vdd, vn 0.5 fF to kick and 2 fF to cal[0]."""
    following, high = calboost.driver_nets(0, 2)
    lines = ["* tiny cal_driver, extracted by Magic", ".subckt tiny vn kick vdd vss", mim, *devices]
    lines += [f"Cf{index} {net} vss 1f" for index, net in enumerate(sorted(following))]
    lines += [f"Ch{index} {net} vdd 1f" for index, net in enumerate(sorted(high))]
    lines += ["Ck vn kick 0.5f", "Cc vn cal[0] 2f", ".ends tiny"]
    return "\n".join(lines).replace(" vn ", f" {vn} ") + "\n"


@pytest.fixture
def tiny(tmp_path):
    return {
        "extracted": write(tmp_path / "driver.spice", tiny_driver()),
        "cell_netlist": write(tmp_path / "cell.spice", CELL),
        "wells": write(tmp_path / "wells.spice", WELLS),
        "sizes": write(tmp_path / "sizes.toml", SIZES),
    }


def with_level(case, vn):
    return dict(case, vn_v=vn)


# committed case

def test_committed_case_passes():
    assert CASE.read_text().splitlines()[0] == calboost.WRITTEN_BY
    comparison = calboost.check(calboost.read_case(CASE))
    assert comparison.passed, comparison


def test_loss_just_past_the_tolerance_fails_both_ways():
    case = calboost.read_case(CASE)
    comparison = calboost.check(case)
    for sign in (1, -1):
        for margin, passed in ((-0.01, True), (0.01, False)):
            loss = comparison.hand_loss * (1 + sign * (calboost.TOLERANCE + margin))
            assert calboost.check(with_level(case, loss - case["vdd"])).passed == passed, (sign, margin)


def test_twice_and_half_cvn_fail():
    case = calboost.read_case(CASE)
    drive, load = case["cb_ff"] + case["kick_ff"], sum(case["load_ff"].values())
    for factor in (2, 0.5):
        assert not calboost.check(with_level(case, calboost.hand_vn(case["vdd"], drive, factor * load))).passed


def test_flipped_sign_fails(tmp_path):
    case = calboost.read_case(CASE)
    assert not calboost.check(with_level(case, -case["vn_v"])).passed
    flipped = write(tmp_path / "flipped.toml", calboost.format_case(with_level(case, -case["vn_v"])))
    result = run_module("nousel.analysis.calboost", "check", flipped)
    assert result.returncode == 1 and "result = fail" in result.stdout


def test_load_at_cb_cannot_be_judged():
    case = calboost.read_case(CASE)
    drive = case["cb_ff"] + case["kick_ff"]
    for factor, judged in ((0.99, True), (1.01, False)):
        scale = factor * drive / sum(case["load_ff"].values())
        load = {part: value * scale for part, value in case["load_ff"].items()}
        hand = calboost.hand_vn(case["vdd"], drive, factor * drive)
        scaled = dict(case, load_ff=load, vn_v=hand)
        if judged:
            assert calboost.check(scaled).passed
        else:
            with pytest.raises(BoostError, match="not below Cb"):
                calboost.check(scaled)


def test_check_command():
    result = run_module("nousel.analysis.calboost", "check", CASE)
    assert result.returncode == 0 and "result = pass" in result.stdout
    assert "well" in result.stdout and "cvn" in result.stdout


# summation

def test_tiny_case(tiny):
    case = calboost.make_case(**tiny, vn=-0.5, vdd=0.6, run="tiny", cells=4)
    well = isolbox_capacitance(((100, 50), (150, 60)), 0.6, 0.6).inner / 1e-15
    following, _ = calboost.driver_nets(0, 2)
    assert case["load_ff"] == pytest.approx({
        "cell_gates": 0.0, "cell_wiring": 4 * 1.5, "driver_wiring": len(following), "driver_junctions": 0.0,
        "driver_overlaps": 0.0, "driver_channels": 0.0, "well": well})
    assert case["kick_ff"] == pytest.approx(0.5)
    assert case["cb_ff"] == pytest.approx(mim_capacitance(10000, 20000))
    assert 50 < well < 150


def test_select_device_conducts(tiny, tmp_path):
    # sel0 is high and both ends start at 0 V with vn, so the whole channel loads vn and no junction does
    select = "X2 cal[0] sel0 vn vn sg13_lv_nmos ad=0.2p pd=2.1u as=0.2p ps=2.1u w=0.8u l=0.13u pre_layout=0"
    tiny["extracted"] = write(tmp_path / "select.spice", tiny_driver(devices=[select]))
    load = calboost.make_case(**tiny, vn=-0.5, vdd=0.6, run="tiny")["load_ff"]

    constants = model_constants(str(models_folder()), "sg13g2_lv_nmos_psp", 0, 1)
    assert load["driver_channels"] == pytest.approx(constants.channel(0.8e-6, 0.13e-6) / FEMTO)
    assert load["driver_overlaps"] == pytest.approx(2 * constants.edge(0.8e-6, 0.13e-6) / FEMTO)
    assert load["driver_junctions"] == 0
    assert 0.1 < load["driver_channels"] < 2


def test_case_command(tiny, tmp_path):
    hand = calboost.check(calboost.make_case(**tiny, vn=-0.5, vdd=0.6, run="tiny", cells=4)).hand_v
    out = tmp_path / "case.toml"
    options = [f"--{key.replace('_', '-')}={value}" for key, value in tiny.items()]
    result = run_module("nousel.analysis.calboost", "case", *options, f"--vn={hand:.6f}", "--vdd=0.6",
                        "--run=tiny", "--cells=4", f"--out={out}")
    assert result.returncode == 0 and "result = pass" in result.stdout
    assert out.read_text().splitlines()[0] == calboost.WRITTEN_BY
    assert calboost.read_case(out)["run"] == "tiny"


# unreadable input

def test_netlist_without_vn(tiny, tmp_path):
    tiny["extracted"] = write(tmp_path / "renamed.spice", tiny_driver(vn="vnx"))
    with pytest.raises(BoostError, match="no net vn"):
        calboost.make_case(**tiny, vn=-0.5, vdd=0.6, run="tiny")
    options = [f"--{key.replace('_', '-')}={value}" for key, value in tiny.items()]
    result = run_module("nousel.analysis.calboost", "case", *options, "--vn=-0.5", "--vdd=0.6", "--run=tiny",
                        f"--out={tmp_path / 'case.toml'}")
    assert_no_figure(result, "no net vn", "calboost")
    assert not (tmp_path / "case.toml").exists()


def test_wrong_boost_capacitor(tiny, tmp_path):
    for mim, message in (("X1 kick vn cap_cmim w=10u l=20u", "plus on kick"),
                         ("X1 vn kick cap_cmim w=10u l=30u", "the size table gives"),
                         ("* no boost capacitor", "found 0")):
        tiny["extracted"] = write(tmp_path / "driver.spice", tiny_driver(mim=mim))
        with pytest.raises(BoostError, match=message):
            calboost.make_case(**tiny, vn=-0.5, vdd=0.6, run="tiny")


def test_missing_and_garbled_wells(tiny, tmp_path):
    for text, message in (("", "no isolbox instance"),
                          (WELLS.replace(" pb=60u", ""), "exactly aw, pw, ab and pb"),
                          (WELLS.replace("aw=100p", "aw=big"), "is not a number"),
                          (WELLS.replace("vn vdd vss", "vss vdd vn"), "not a following well"),
                          (WELLS.replace("vn vdd vss", "vn vss vdd"), "not held at VDD"),
                          (WELLS.replace("isolbox", "ddnwpsub"), "expected Xname")):
        tiny["wells"] = write(tmp_path / "wells.spice", text)
        with pytest.raises(BoostError, match=message):
            calboost.make_case(**tiny, vn=-0.5, vdd=0.6, run="tiny")
    tiny["wells"] = tmp_path / "absent.spice"
    with pytest.raises(BoostError, match="cannot read"):
        calboost.make_case(**tiny, vn=-0.5, vdd=0.6, run="tiny")


def test_missing_and_garbled_case(tmp_path):
    text = CASE.read_text()
    with pytest.raises(BoostError, match="cannot read"):
        calboost.read_case(tmp_path / "absent.toml")
    with pytest.raises(BoostError, match="not a case"):
        calboost.read_case(write(tmp_path / "cut.toml", text[:text.index("= ", text.index("cb_ff")) + 2]))
    with pytest.raises(BoostError, match="missing \\['vn_v'\\]"):
        calboost.read_case(write(tmp_path / "no_vn.toml", text.replace("vn_v", "# vn_v")))
    with pytest.raises(BoostError, match="well = 'many' is not a finite number"):
        calboost.read_case(write(tmp_path / "letter.toml", text.replace("well = ", "well = 'many' #")))
    with pytest.raises(BoostError, match="load_ff.well is negative"):
        calboost.read_case(write(tmp_path / "negative.toml", text.replace("well = ", "well = -")))
    result = run_module("nousel.analysis.calboost", "check", tmp_path / "cut.toml")
    assert_no_figure(result, "not a case", "calboost")
