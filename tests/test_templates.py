import klayout.db as db
import pytest

from cells.bitcell8t import layout as bitcell8t
from nousel.netlist import cell_sizes, resized
from nousel.tech import RuleError
from nousel.tech.rules import rule
from nousel.templates import mos
from nousel.templates import contact_gate_space, geometry_of, least_spaces, nmos_row, ntap, pmos_row, ptap


def shapes(template, **params):
    drawing = template.draw(params)
    return [(rect.layer[0], rect.xy.tolist()) for rect in drawing.elements.values()]


@pytest.mark.parametrize("template", [nmos_row, pmos_row])
def test_width_just_under_minimum_names_act_a(template):
    with pytest.raises(RuleError) as error:
        template.draw({"w": [145]})
    assert error.value.rule == "Act.a"


@pytest.mark.parametrize("template", [nmos_row, pmos_row])
def test_off_grid_width_names_grid(template):
    with pytest.raises(RuleError) as error:
        template.draw({"w": [152]})
    assert error.value.rule == "grid"


@pytest.mark.parametrize("template", [nmos_row, pmos_row])
def test_minimum_width_passes(template):
    assert any(layer == "GatPoly" for layer, _ in shapes(template, w=[150]))


def test_length_just_under_minimum_names_gat_a():
    with pytest.raises(RuleError) as error:
        nmos_row.draw({"w": [300], "l": 125})
    assert error.value.rule == "Gat.a"


def test_length_with_gate_edges_off_grid_names_grid():
    with pytest.raises(RuleError) as error:
        nmos_row.draw({"w": [300], "l": 135})
    assert error.value.rule == "grid"


def test_short_endcap_names_gat_c():
    with pytest.raises(RuleError) as error:
        nmos_row.draw({"w": [300], "poly": [(-325, 400)]})
    assert error.value.rule == "Gat.c"


def test_small_gate_poly_names_gat_e():
    with pytest.raises(RuleError) as error:
        nmos_row.draw({"w": [300], "poly": [(-330, 330)]})
    assert error.value.rule == "Gat.e"


def test_contacted_pitch_by_hand():
    # pitch of a narrow gate: 160 contact + 2 x (70 Gat.d + 70 Cnt.c) + 130 gate = 570
    # pitch of a 0.30 um gate: 160 contact + 2 x 110 Cnt.f + 130 gate = 510
    narrow = geometry_of({"w": [150, 150]})
    wide = geometry_of({"w": [300, 300]})
    assert narrow.contacts == [255, 825, 1395]
    assert wide.contacts == [255, 765, 1275]
    assert narrow.gates == [540, 1110]


def test_wider_contact_space_lines_a_wide_gate_up_with_a_narrow_one():
    # a 0.30 um gate given the 140 nm space of a narrow gate takes the narrow pitch of 570
    assert geometry_of({"w": [300, 300], "spaces": [140, 140]}).contacts == [255, 825, 1395]


@pytest.mark.parametrize("widths,spaces,name", [([300], [105], "Cnt.f"), ([150], [135], "Gat.d")])
def test_contact_space_under_its_rule_is_named(widths, spaces, name):
    with pytest.raises(RuleError) as error:
        geometry_of({"w": widths, "spaces": spaces})
    assert error.value.rule == name
    geometry_of({"w": widths, "spaces": [spaces[0] + 5]})


def test_contact_spaces_off_grid_or_miscounted_fail():
    with pytest.raises(RuleError) as error:
        geometry_of({"w": [300], "spaces": [112]})
    assert error.value.rule == "grid"
    with pytest.raises(ValueError, match="2 contact spaces given for 1 gates"):
        geometry_of({"w": [300], "spaces": [110, 110]})


def test_narrow_gate_pad_clears_poly_by_gat_d():
    drawing = nmos_row.draw({"w": [150]})
    poly = [rect.xy for rect in drawing.elements.values() if rect.layer[0] == "GatPoly"][0]
    pads = [rect.xy for rect in drawing.elements.values()
            if rect.layer[0] == "Activ" and rect.xy[1][1] - rect.xy[0][1] == 300]
    assert min(abs(poly[0][0] - pad[1][0]) for pad in pads) == 70


def gat_d_overlap(drawing):
    """Area of Activ within Gat.d of a poly end, sideways, in nm2; a poly end only touches its own gate."""
    poly, diffusion = db.Region(), db.Region()
    for rect in drawing.elements.values():
        (x0, y0), (x1, y1) = rect.xy.tolist()
        if rect.layer[0] in ("GatPoly", "Activ"):
            (poly if rect.layer[0] == "GatPoly" else diffusion).insert(db.Box(x0, y0, x1, y1))
    ends = poly - diffusion
    return (ends.sized(rule("Gat.d") - 1, 0, 2) & diffusion).area()


@pytest.mark.parametrize("widths, least", [([400, 150], [110, 140]), ([150, 400], [140, 110]),
                                           ([400, 600], [140, 110]), ([600, 400], [110, 140]),
                                           ([400, 400], [110, 110]), ([300, 400], [140, 110]),
                                           ([150, 150], [140, 140])])
def test_narrow_gate_beside_a_wider_one_keeps_gat_d(widths, least):
    assert least_spaces(widths) == least
    assert gat_d_overlap(pmos_row.draw({"w": widths})) == 0


def test_gat_d_measure_sees_the_old_spacing(monkeypatch):
    # the row as drawn before least_spaces, with 110 nm for both the 0.40 and the 0.60 um gate:
    # the poly ends of the 0.40 um gate face the wide diffusion 40 nm away, over 100 nm above and below
    monkeypatch.setattr(mos, "least_spaces", lambda widths: [contact_gate_space(width) for width in widths])
    assert gat_d_overlap(pmos_row.draw({"w": [400, 600]})) == 2 * (69 - 40) * 100


def test_space_just_under_gat_d_beside_a_wider_gate_is_named():
    # a 0.40 um gate beside a 0.60 um one: its poly end faces the wide diffusion 110 - 70 = 40 nm away
    with pytest.raises(RuleError) as error:
        geometry_of({"w": [400, 600], "spaces": [135, 110]})
    assert error.value.rule == "Gat.d"
    geometry_of({"w": [400, 600], "spaces": [140, 110]})
    with pytest.raises(RuleError) as error:
        geometry_of({"w": [600, 400], "spaces": [110, 135]})
    assert error.value.rule == "Gat.d"


def test_fourfold_pull_up_draws_a_bitcell_with_gat_d_kept():
    # the pullup_4x fault's sizes: before least_spaces the pass gates faced the wide pull-up
    # diffusion 40 nm away, and the kit's deck found Gat.d in the bitcell
    sizes = resized(cell_sizes("bitcell8t"), {"p1": (0.60, 0.13), "p2": (0.60, 0.13)})
    clean, (clean_width, _) = bitcell8t.draw()
    wide, (wide_width, _) = bitcell8t.draw(sizes)
    # both pass gates take 30 nm more on each side
    assert wide_width == clean_width + 4 * 30


def test_pmos_row_has_well_and_implant():
    layers = {layer for layer, _ in shapes(pmos_row, w=[150])}
    assert {"NWell", "pSD"} <= layers
    assert not {"NWell", "pSD"} & {layer for layer, _ in shapes(nmos_row, w=[150])}


def test_tap_below_minimum_area_names_act_d():
    with pytest.raises(RuleError) as error:
        ptap.draw({"length": 400})
    assert error.value.rule == "Act.d"


def test_tap_just_over_minimum_area_passes():
    assert shapes(ptap, length=410, rail=300)


def test_short_rail_names_m1_d():
    # 160 nm rail over 560 nm is 0.0896 um2, 565 nm gives 0.0904 um2
    with pytest.raises(RuleError) as error:
        ptap.draw({"length": 560, "rail": 160})
    assert error.value.rule == "M1.d"
    assert shapes(ptap, length=565, rail=160)


def test_off_grid_tap_names_grid():
    with pytest.raises(RuleError) as error:
        ntap.draw({"length": 1003})
    assert error.value.rule == "grid"


def test_narrow_rail_names_m1_a():
    with pytest.raises(RuleError) as error:
        ptap.draw({"length": 1000, "rail": 150})
    assert error.value.rule == "M1.a"


def test_taps_carry_their_implant_and_well():
    assert "pSD" in {layer for layer, _ in shapes(ptap, length=1000)}
    assert "NWell" in {layer for layer, _ in shapes(ntap, length=1000)}


def test_unknown_kind_fails():
    with pytest.raises(ValueError):
        nmos_row.draw({"kind": "nokit", "w": [150]})
