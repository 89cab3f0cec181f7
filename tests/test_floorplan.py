import pytest

from snopix import floorplan, tech
from snopix.floorplan import Block, FloorplanError, Plan, Shape

WIDE = 10 ** 6


@pytest.fixture(scope="module")
def rules():
    return floorplan.read_rules()


@pytest.fixture(scope="module")
def plan():
    return floorplan.build()


def block(name, layer, box, tag="", **options):
    return Block(name, [Shape(layer, box, tag)], **options)


def failures(check):
    return "\n".join(check.failures)


# the study's sizes
def test_study_sizes_fit(plan):
    checks = floorplan.run_checks(plan)
    assert [check.name for check in checks if not check.passed] == []
    used, frame = floorplan.routing_area(plan)
    assert frame == pytest.approx(9.60 * 9.66)
    assert 0 < frame - used < frame


def test_command_passes_on_the_study_sizes(capsys):
    assert floorplan.main([]) == 0
    output = capsys.readouterr().out
    assert "left for routing" in output
    assert "FAIL" not in output


def test_pmos_end_caps_stay_inside(plan, rules):
    pmos = [block for block in plan.blocks if block.name in ("pair", "MS and MT", "MP3 and n-tap")]
    lowest_poly = min(box[1] for block in pmos for box in block.boxes("GatPoly"))
    lowest_activ = min(box[1] for block in pmos for box in block.boxes("Activ"))
    assert 2 * lowest_poly >= rules["Gat_b"]
    assert lowest_activ >= rules["Gat_b"] // 2 + rules["Gat_c"]


# spacing between blocks, each case a rule with its two shapes (layer, implant)
PAIRS = [
    ("Act_b", ("Activ", "n+"), ("Activ", "n+")),
    ("Act_b", ("Activ", "ptap"), ("Activ", "n+")),
    ("Gat_b", ("GatPoly", ""), ("GatPoly", "")),
    ("Gat_d", ("GatPoly", ""), ("Activ", "n+")),
    ("Gat_d", ("Activ", "ptap"), ("GatPoly", "")),
    ("M1_b", ("Metal1", ""), ("Metal1", "")),
    ("NW_d", ("NWell", ""), ("Activ", "n+")),
    ("NW_f", ("NWell", ""), ("Activ", "ptap")),
]


@pytest.mark.parametrize("name, first, second", PAIRS)
@pytest.mark.parametrize("shortfall, passes", [(0, True), (5, False)])
def test_spacing_at_and_just_under_the_rule(rules, name, first, second, shortfall, passes):
    gap = rules[name] - shortfall
    blocks = [block("left", first[0], (0, 0, 1000, 1000), first[1]),
              block("right", second[0], (1000 + gap, 0, 2000 + gap, 1000), second[1])]
    check = floorplan.check_spacing(blocks, rules, WIDE)
    assert check.passed == passes
    if not passes:
        assert floorplan.dotted(name) in failures(check)
        assert "left" in failures(check) and "right" in failures(check)


@pytest.mark.parametrize("dy, passes", [(168, True), (167, False)])
def test_spacing_is_measured_corner_to_corner(rules, dy, passes):
    # 126 and 168 nm make exactly 210 nm on the diagonal
    blocks = [block("lower", "Activ", (0, 0, 1000, 1000), "n+"),
              block("upper", "Activ", (1126, 1000 + dy, 2000, 2000), "n+")]
    assert floorplan.check_spacing(blocks, rules, WIDE).passed == passes


def test_overlapping_blocks_fail(rules):
    blocks = [block("one", "GatPoly", (0, 0, 1000, 1000)), block("two", "GatPoly", (500, 500, 1500, 1500))]
    check = floorplan.check_spacing(blocks, rules, WIDE)
    assert "Gat.b" in failures(check)
    assert "0.000 um apart" in failures(check)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 0, 2)])
def test_least_spacing_reported_in_any_order(rules, order):
    blocks = [block("base", "Activ", (0, 0, 1000, 1000), "n+"),
              block("near", "Activ", (1250, 0, 2000, 1000), "n+"),
              block("far", "Activ", (-1300, 0, -300, 1000), "n+")]
    check = floorplan.check_spacing([blocks[index] for index in order], rules, WIDE)
    assert check.passed
    line = next(line for line in check.lines if line.startswith("Act.b"))
    assert "least 0.250 um" in line
    assert "near" in line and "far" not in line


@pytest.mark.parametrize("top, passes", [(570, True), (575, False)])
def test_well_encloses_pmos_activ(rules, top, passes):
    well = block("band", "NWell", (0, 0, 9600, 880), edge=True)
    # the band runs on across the left and lower edges, so only its inner edge counts
    pmos = block("pmos", "Activ", (105, top - 300, 1000, top), "p+")
    check = floorplan.check_spacing([well, pmos], rules, 9600)
    assert check.passed == passes
    if not passes:
        assert "NW.c" in failures(check)


def test_pmos_activ_outside_the_well_fails(rules):
    well = block("band", "NWell", (0, 0, 9600, 880), edge=True)
    pmos = block("pmos", "Activ", (1000, 2000, 2000, 2300), "p+")
    assert "not inside the n-well" in failures(floorplan.check_spacing([well, pmos], rules, 9600))


@pytest.mark.parametrize("top, passes", [(640, True), (645, False)])
def test_well_encloses_the_n_tap(rules, top, passes):
    well = block("band", "NWell", (0, 0, 9600, 880), edge=True)
    tap = block("tap", "Activ", (1000, top - 300, 1300, top), "ntap")
    check = floorplan.check_spacing([well, tap], rules, 9600)
    assert check.passed == passes
    if not passes:
        assert "NW.e" in failures(check)


# frame
def test_frame_just_too_narrow_fails(plan):
    need, _ = floorplan.packed(plan.blocks, plan.rules)
    fits = floorplan.build(width=need / 1000)
    assert floorplan.check_frame(fits.blocks, fits.rules, fits.width, fits.height).passed
    short = floorplan.build(width=(need - 5) / 1000)
    check = floorplan.check_frame(short.blocks, short.rules, short.width, short.height)
    assert "MP3 and n-tap" in failures(check) and "right edge" in failures(check)


def test_frame_just_too_low_fails(plan):
    _, need = floorplan.packed(plan.blocks, plan.rules)
    fits = floorplan.build(height=need / 1000)
    assert floorplan.check_frame(fits.blocks, fits.rules, fits.width, fits.height).passed
    short = floorplan.build(height=(need - 5) / 1000)
    check = floorplan.check_frame(short.blocks, short.rules, short.width, short.height)
    assert "D1" in failures(check) and "upper edge" in failures(check)


@pytest.mark.parametrize("bottom, passes", [(90, True), (85, False)])
def test_only_well_and_rail_reach_the_lower_edge(rules, bottom, passes):
    blocks = [block("VDD rail", "Metal1", (0, 0, 9600, 80), edge=True),
              block("n-well band", "NWell", (0, 0, 9600, 880), edge=True),
              block("pmos", "GatPoly", (1000, bottom, 1130, 900))]
    check = floorplan.check_frame(blocks, rules, 9600, 9660)
    assert check.passed == passes
    if not passes:
        assert "pmos reaches the shared lower edge" in failures(check)


def test_pmos_row_moved_down_reaches_the_lower_edge(plan):
    blocks = [block.moved(0, -5) if block.name == "MS and MT" else block for block in plan.blocks]
    check = floorplan.check_frame(blocks, plan.rules, plan.width, plan.height)
    assert failures(check).startswith("MS and MT reaches the shared lower edge")


@pytest.mark.parametrize("order", [0, 1])
def test_frame_names_the_worst_shape_of_a_block(rules, order):
    shapes = [Shape("Activ", (9000, 1000, 9550, 1300), "n+"), Shape("Activ", (9000, 2000, 9580, 2300), "n+")]
    if order:
        shapes.reverse()
    check = floorplan.check_frame([Block("strip", shapes)], rules, 9600, 9660)
    assert check.failures == ["strip: Activ 0.020 um from the right edge, half of Act.b is 0.105 um"]


def test_well_band_keeps_clear_of_the_upper_edge(rules):
    well = block("n-well band", "NWell", (0, 0, 9600, 9400), edge=True)
    check = floorplan.check_frame([well], rules, 9600, 9660)
    assert "n-well band: NWell 0.260 um from the upper edge" in failures(check)


# latch-up distance to the ties
def diffusion_and_tie(reach, tag="n+", tie="ptap"):
    return [block("tie", "Activ", (0, 0, 300, 300), tie), block("far", "Activ", (1000, 0, reach, 300), tag)]


@pytest.mark.parametrize("reach, passes", [(20300, True), (20305, False)])
def test_diffusion_within_latch_up_distance(rules, reach, passes):
    check = floorplan.check_latch_up(diffusion_and_tie(reach), rules)
    assert check.passed == passes
    if not passes:
        assert "LU.b" in failures(check) and "far" in failures(check)


@pytest.mark.parametrize("reach, passes", [(20300, True), (20305, False)])
def test_pmos_within_latch_up_distance_of_the_n_tap(rules, reach, passes):
    check = floorplan.check_latch_up(diffusion_and_tie(reach, "p+", "ntap"), rules)
    assert check.passed == passes
    if not passes:
        assert "LU.a" in failures(check)


def test_latch_up_is_measured_from_the_farthest_corner(rules):
    # 12 um across and 16 um up from the tie's corner make exactly 20 um
    tie = block("tie", "Activ", (0, 0, 300, 300), "ptap")
    assert floorplan.check_latch_up([tie, block("corner", "Activ", (300, 300, 12300, 16300), "n+")], rules).passed
    assert not floorplan.check_latch_up([tie, block("corner", "Activ", (300, 300, 12300, 16305), "n+")], rules).passed


@pytest.mark.parametrize("order", [0, 1])
def test_latch_up_names_the_farthest_diffusion(rules, order):
    blocks = [block("near", "Activ", (1000, 0, 2000, 300), "n+"), block("far", "Activ", (1000, 0, 25000, 300), "n+")]
    if order:
        blocks.reverse()
    check = floorplan.check_latch_up([block("tie", "Activ", (0, 0, 300, 300), "ptap")] + blocks, rules)
    assert "far" in failures(check) and "near" not in failures(check)
    assert any("(far)" in line for line in check.lines)


@pytest.mark.parametrize("order", [0, 1])
def test_latch_up_takes_the_nearest_tie(rules, order):
    ties = [block("near tie", "Activ", (0, 0, 300, 300), "ptap"), block("far tie", "Activ", (40000, 0, 40300, 300), "ptap")]
    if order:
        ties.reverse()
    assert floorplan.check_latch_up(ties + [block("diffusion", "Activ", (1000, 0, 2000, 300), "n+")], rules).passed


def test_latch_up_without_a_tie_fails(rules):
    check = floorplan.check_latch_up([block("alone", "Activ", (0, 0, 300, 300), "n+")], rules)
    assert "no p-tap" in failures(check)


# keep-out over D1
def diode(contact_right):
    zone = (1000, 1000, 3500, 3500)
    shapes = [Shape("Activ", (0, 0, 4075, 4075), "n+"),
              Shape("Cont", (contact_right - 160, 2000, contact_right, 2160)),
              Shape("Metal1", (contact_right - 210, 1950, contact_right + 50, 2210))]
    return Block("D1", shapes, keep_out=zone)


@pytest.mark.parametrize("contact_right, passes", [(950, True), (1005, False)])
def test_d1_contact_near_the_keep_out(rules, contact_right, passes):
    # the contact's Metal1 reaches 50 nm past it, so 950 puts the Metal1 on the edge
    check = floorplan.check_keep_out([diode(contact_right)], rules)
    assert check.passed == passes
    if not passes:
        assert "Cont of D1 reaches 0.005 um into the keep-out" in failures(check)


def test_d1_contact_5_nm_inside_the_planned_keep_out(plan):
    drawn = next(block for block in plan.blocks if block.keep_out)
    right = max(box[2] for box in drawn.boxes("Cont"))
    margin = floorplan.KEEP_OUT_MARGIN * 1000 + drawn.keep_out[0] - right + 5
    wider = floorplan.build(keep_out_margin=margin / 1000)
    assert "Cont of D1 reaches 0.005 um into the keep-out" in failures(floorplan.check_keep_out(wider.blocks, wider.rules))


def test_metal_of_another_block_in_the_keep_out_fails(rules):
    intruder = block("route", "Metal1", (2000, 2000, 2160, 2160))
    assert "Metal1 of route" in failures(floorplan.check_keep_out([diode(900), intruder], rules))


def test_d1_contacts_off_one_row_fail(rules):
    scattered = diode(900)
    scattered.shapes += [Shape("Cont", (300, 1000, 460, 1160)), Shape("Metal1", (250, 950, 510, 1210))]
    scattered.shapes += [Shape("Cont", (3700, 3800, 3860, 3960)), Shape("Metal1", (3650, 3750, 3910, 4010))]
    assert "one row" in failures(floorplan.check_keep_out([scattered], rules))


def test_d1_contact_without_metal_around_fails(rules):
    bare = diode(900)
    bare.shapes = [shape for shape in bare.shapes if shape.layer != "Metal1"]
    assert "M1.c1" in failures(floorplan.check_keep_out([bare], rules))


def test_plan_without_d1_fails(rules):
    assert "no D1" in failures(floorplan.check_keep_out([block("alone", "Activ", (0, 0, 300, 300), "n+")], rules))


# doubled D1
def test_doubled_d1_is_twice_the_area(plan):
    side = plan.doubled.diode
    assert side % 5 == 0
    assert side * side >= 2 * plan.diode ** 2 > (side - 5) ** 2


def test_doubled_d1_just_fits_and_just_does_not(plan):
    _, need = floorplan.packed(plan.doubled.blocks, plan.rules)
    assert floorplan.check_doubled(floorplan.build(height=need / 1000)).passed
    check = floorplan.check_doubled(floorplan.build(height=(need - 5) / 1000))
    assert "frame: D1" in failures(check)


def test_doubled_d1_overlapping_a_block_fails(plan):
    # a pull-down row long enough to reach under the doubled D1
    doubled = plan.doubled
    moved = [block.moved(400, 0) if block.name == "MN3, p-tap and MO" else block for block in doubled.blocks]
    plan = Plan(plan.width, plan.height, plan.rules, plan.sizes, plan.blocks, plan.diode,
                Plan(doubled.width, doubled.height, doubled.rules, doubled.sizes, moved, doubled.diode))
    check = floorplan.check_doubled(plan)
    assert "spacing" in failures(check) and "MN3, p-tap and MO" in failures(check)


def test_doubled_d1_missing_fails(plan):
    alone = Plan(plan.width, plan.height, plan.rules, plan.sizes, plan.blocks, plan.diode)
    assert "no doubled-D1" in failures(floorplan.check_doubled(alone))


def test_frame_of_21_tracks_has_no_room_for_the_doubled_d1(capsys):
    assert floorplan.main(["--tracks-y", "21"]) == 1
    assert "failed checks: doubled D1" in capsys.readouterr().err


# routing area
def test_routing_area_counts_overlapping_footprints_once(rules):
    blocks = [block("one", "Activ", (1000, 1000, 2000, 2000), "n+"),
              block("two", "Activ", (1500, 1000, 2500, 2000), "n+")]
    small = Plan(10000, 10000, rules, {}, blocks, 0)
    used, frame = floorplan.routing_area(small)
    assert frame == pytest.approx(100)
    assert used == pytest.approx(1.71 * 1.21)



def test_empty_plan_fails(rules):
    assert not floorplan.check_spacing([], rules, WIDE).passed
    assert not floorplan.check_frame([], rules, 9600, 9660).passed
    assert not floorplan.check_latch_up([], rules).passed


# inputs
def test_wrong_kit_fails_with_a_message(capsys):
    with pytest.raises(FloorplanError, match="no kit 'nokit'"):
        floorplan.build(kit="nokit")
    assert floorplan.main(["--kit", "nokit"]) == 1
    assert "no kit 'nokit'" in capsys.readouterr().err


@pytest.mark.parametrize("value, message", [
    (None, "the kit has no rule 'Gat_c'"),
    ("wide", "cannot read the value 'wide'"),
    (-0.18, "not a positive length"),
    (0.1805, "not on the database grid"),
])
def test_unreadable_rule_fails_with_a_message(monkeypatch, capsys, value, message):
    real = dict(tech.rules())
    if value is None:
        del real["Gat_c"]
    else:
        real["Gat_c"] = value
    monkeypatch.setattr(tech, "rules", lambda kit=tech.KIT: real)
    with pytest.raises(FloorplanError, match="Gat.c"):
        floorplan.build()
    assert floorplan.main([]) == 1
    error = capsys.readouterr().err
    assert "rule Gat.c" in error and message in error


@pytest.mark.parametrize("arguments, message", [
    (["--diode", "4.073"], "off the 5 nm manufacturing grid"),
    (["--diode", "0.3"], "below the least 0.48 um"),
    (["--load-length", "-1"], "below the least"),
    (["--pair-length", "nan"], "not a length"),
    (["--tracks-y", "0"], "not a positive whole number"),
])
def test_bad_options_fail_with_a_message(capsys, arguments, message):
    assert floorplan.main(arguments) == 1
    assert message in capsys.readouterr().err


# variants of the mismatch study
def test_variants_report(capsys):
    assert floorplan.main(["--variants"]) == 1
    rows = {tuple(line.split()[:3]) for line in capsys.readouterr().out.splitlines()[1:]}
    assert ("1.50", "1.00", "yes") in rows
    assert ("1.75", "1.00", "yes") in rows
    assert ("2.00", "1.00", "no") in rows
    assert ("1.50", "1.25", "no") in rows



def test_study_and_settled_sizes_both_fit():
    study, settled = floorplan.build(study=True, load_length=1.5), floorplan.build()
    for plan in (study, settled):
        assert all(check.passed for check in floorplan.run_checks(plan))
    used, frame = floorplan.routing_area(study)
    assert frame - used == pytest.approx(41.67, abs=0.01)
    used, frame = floorplan.routing_area(settled)
    assert frame - used == pytest.approx(38.38, abs=0.01)
