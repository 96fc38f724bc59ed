import csv
import math
import re
import shutil

import pytest

from crasize import spice
from crasize.lna import model, netlist, refine, sizing

ROOT = netlist.ROOT
TT = model.point("tt", 27)
FS = model.point("fs", 120)
ALLOWANCE = {"ac.gain_mid_db": 0.0, "op.idd_ua": 0.0, "noise.vn_1mhz_nv": 0.0}

GAIN = refine.Row("gain_mid", "ac", "gain_mid_db", least=20, temperatures=(27.0, 120.0))
SUPPLY = refine.Row("supply_current", "op", "idd_ua", most=400, temperatures=(27.0, 120.0))
NOISE = refine.Row("noise_1mhz", "noise", "vn_1mhz_nv", most=4, temperatures=(27.0, 120.0))


def results(gain=24.0, supply=350.0, noise=3.5, at=(TT,)):
    found = {}
    for point in at:
        found[("ac", point.corner, point.temperature, ())] = {"gain_mid_db": gain}
        found[("op", point.corner, point.temperature, ())] = {"idd_ua": supply}
        found[("noise", point.corner, point.temperature, ())] = {"vn_1mhz_nv": noise}
    return found


# Margins

@pytest.mark.parametrize("value, sign", [(19.99, -1), (20.01, 1)])
def test_a_least_limit_is_met_just_above_it(value, sign):
    assert math.copysign(1, refine.margin(value, least=20)) == sign
    assert refine.margin(value, least=20) == pytest.approx((value - 20) / 20)


@pytest.mark.parametrize("value, sign", [(400.01, -1), (399.99, 1)])
def test_a_most_limit_is_met_just_below_it(value, sign):
    assert math.copysign(1, refine.margin(value, most=400)) == sign


def test_a_window_takes_the_nearer_limit():
    assert refine.margin(-45, least=-50, most=50) == pytest.approx(0.1)
    assert refine.margin(40, least=-50, most=50) == pytest.approx(0.2)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "4.1", None, True])
def test_a_figure_that_is_no_number_has_no_margin(value):
    with pytest.raises(refine.RefineError):
        refine.margin(value, most=4)


# Score

@pytest.mark.parametrize("rows", [(GAIN, SUPPLY), (SUPPLY, GAIN)])
def test_the_least_margin_wins_in_either_order(rows):
    found = refine.score(rows, [TT], results(gain=21.0, supply=300.0), ALLOWANCE, held=[])
    assert found.least == "gain_mid"
    assert found.value == pytest.approx(0.05)
    found = refine.score(rows, [TT], results(gain=30.0, supply=390.0), ALLOWANCE, held=[])
    assert found.least == "supply_current"
    assert found.value == pytest.approx(0.025)


@pytest.mark.parametrize("points", [(TT, FS), (FS, TT)])
def test_a_row_takes_its_worst_point_in_either_order(points):
    found = results(at=points)
    found[("op", "fs", 120.0, ())] = {"idd_ua": 399.0}
    assert refine.score([SUPPLY], list(points), found, ALLOWANCE, held=[]).value == pytest.approx(0.0025)


def test_the_allowance_moves_the_figure_before_its_limit():
    allowance = dict(ALLOWANCE, **{"noise.vn_1mhz_nv": 0.2})
    assert refine.score([NOISE], [TT], results(noise=3.79), allowance, held=[]).value > 0
    assert refine.score([NOISE], [TT], results(noise=3.81), allowance, held=[]).value < 0


def test_a_held_row_below_its_limit_scores_below_every_candidate_that_holds_it():
    rows = [NOISE, SUPPLY]
    holding = refine.score(rows, [TT], results(noise=5.0, supply=399.0), ALLOWANCE, held=["supply_current"])
    losing = refine.score(rows, [TT], results(noise=4.0, supply=400.5), ALLOWANCE, held=["supply_current"])
    assert holding.value == pytest.approx(-0.25)
    assert losing.least == "supply_current"
    assert losing.value < holding.value
    assert losing.value == pytest.approx(-0.5 / 400 - refine.HELD_PENALTY)


@pytest.mark.parametrize("damage, message", [
    (lambda found: found.pop(("op", "tt", 27.0, ())), "op at tt 27 C: no result"),
    (lambda found: found.__setitem__(("op", "tt", 27.0, ()), refine.RefineError("op.txt: not written")),
     "op.txt: not written"),
    (lambda found: found.__setitem__(("op", "tt", 27.0, ()), {"idd_ua": float("nan")}), "idd_ua is nan"),
    (lambda found: found.__setitem__(("op", "tt", 27.0, ()), {}), "idd_ua is None"),
])
def test_a_failed_or_missing_result_scores_the_worst_margin(damage, message):
    found = results()
    damage(found)
    scored = refine.score([GAIN, SUPPLY], [TT], found, ALLOWANCE, held=[])
    assert scored.value == refine.WORST
    assert message in scored.failure


def test_a_row_without_an_allowance_is_refused():
    with pytest.raises(refine.RefineError, match="no extraction allowance for op.idd_ua"):
        refine.score([SUPPLY], [TT], results(), {"ac.gain_mid_db": 0.0}, held=[])


def test_the_met_rows_are_held_with_the_own_rows_on_their_figures():
    own_supply = refine.Row("iref_supply_current", "op", "idd_ua", most=400, temperatures=(120.0,), own=True)
    own_noise = refine.Row("iref_noise_1mhz", "noise", "vn_1mhz_nv", most=4, temperatures=(120.0,), own=True)
    rows = [NOISE, SUPPLY, GAIN, own_supply, own_noise]
    assert refine.held_rows(rows, ["gain_mid", "supply_current"]) == ["supply_current", "gain_mid",
                                                                       "iref_supply_current"]
    assert refine.held_rows(rows, ["gain_mid"]) == ["gain_mid"]


# Rows and points from their files

def test_the_rows_are_the_binding_rows_and_the_own_reference_and_wiring_rows():
    rows = refine.read_rows()
    names = [row.name for row in rows]
    assert names[:8] == ["gain_mid", "band_low", "band_high", "noise_1mhz", "noise_10mhz", "supply_current",
                         "phase_margin", "startup"]
    assert all(row.name.startswith(("iref_", "wiring_")) for row in rows[8:])
    assert not any(name.endswith(("_mc", "_stretch")) or name == "dynamic_range" for name in names)


def test_an_own_row_takes_every_combination_of_its_parameters(tmp_path):
    configuration = tmp_path / "lna.toml"
    configuration.write_text('[[spec]]\nname = "iref_band_high"\nfigure = "ac.f_high_mhz"\nmin = 30\n'
                             'corners = ["ss"]\nat = {temp = [120, -40], iref_scale = [0.97, 1.03]}\n'
                             '[[spec]]\nname = "vtune_gain_mid"\nfigure = "ac.gain_mid_db"\nmin = 20\n'
                             'at = {temp = [27], vtune = 0.95}\n')
    rows = refine.read_rows(configuration=configuration)
    own = [row for row in rows if row.own]
    assert [row.name for row in own] == ["iref_band_high"]
    assert own[0].settings == ((("iref_scale", 0.97),), (("iref_scale", 1.03),))
    found = refine.settings(own[0], [TT, model.point("ss", 120), model.point("ss", -40)])
    assert [(at.name, combination[0][1]) for at, combination in found] == [
        ("ss 120 C", 0.97), ("ss 120 C", 1.03), ("ss -40 C", 0.97), ("ss -40 C", 1.03)]
    with pytest.raises(refine.RefineError, match="bears on none"):
        refine.settings(own[0], [TT])


@pytest.mark.parametrize("text, message", [
    ('[[spec]]\nname = "gain_mid"\nfigure = "ac.gain_mid_db"\nat = {temp = [27]}\n', "has no limit"),
    ('[[spec]]\nname = "gain_mid"\nfigure = "gain_mid_db"\nmin = 20\nat = {temp = [27]}\n', "is not BENCH.NAME"),
    ('[[spec]]\nname = "gain_mid"\nfigure = "ac.gain_mid_db"\nmin = 20\n', "names no temperatures"),
    ('[[spec]]\nname = "gain_mid"\nfigure = "ac.gain_mid_db"\nmin = "20"\nat = {temp = [27]}\n', "no finite number"),
    ('[[spec]\nname = "gain_mid"\n', "Expected"),
    ('', "no binding rows"),
])
def test_a_garbled_specification_is_refused(tmp_path, text, message):
    limits = tmp_path / "lna.limits.toml"
    limits.write_text(text)
    with pytest.raises(refine.RefineError, match=message):
        refine.read_rows(limits=limits, configuration=tmp_path / "lna.limits.toml")


def test_a_missing_specification_is_refused(tmp_path):
    with pytest.raises(refine.RefineError, match="No such file"):
        refine.read_rows(limits=tmp_path / "none.toml")


@pytest.mark.parametrize("text, message", [
    ('[[point]]\ncorner = "tt"\ntemp = 28\n', "no point of the specification"),
    ('[[point]]\ncorner = "nokit"\ntemp = 27\n', "no point of the specification"),
    ('[[point]]\ncorner = "tt"\ntemp = 27\n[[point]]\ncorner = "tt"\ntemp = 27\n', "listed twice"),
    ('[[point]]\ncorner = "tt"\n', "needs a corner and a temp"),
    ('[allowance]\n"op.idd_ua" = 1\n', "no points"),
    ('[[point]]\ncorner = "tt"\ntemp = 27\n[allowance]\n"op.idd_ua" = "1"\n', "no finite number"),
    ('met = "gain_mid"\n[[point]]\ncorner = "tt"\ntemp = 27\n', "met must be a list"),
])
def test_a_garbled_points_file_is_refused(tmp_path, text, message):
    path = tmp_path / "refine.toml"
    path.write_text(text)
    with pytest.raises(refine.RefineError, match=message):
        refine.read_plan(path)


def test_a_points_file_that_lacks_an_allowance_is_refused(tmp_path):
    path = tmp_path / "refine.toml"
    path.write_text((ROOT / "designs/lna/refine.toml").read_text().replace('"op.idd_ua"', '"op.other"'))
    with pytest.raises(refine.RefineError, match="no extraction allowance for op.idd_ua"):
        refine.problem(points_path=path)


def test_a_points_file_that_holds_an_unknown_row_is_refused(tmp_path):
    path = tmp_path / "refine.toml"
    path.write_text((ROOT / "designs/lna/refine.toml").read_text().replace('met = ["gain_mid"', 'met = ["gain"'))
    with pytest.raises(refine.RefineError, match="met names gain, which is no binding row"):
        refine.problem(points_path=path)


# Points from a sign-off

@pytest.mark.parametrize("text, expected", [
    ("fs temp=120", ("fs", 120.0, ())),
    ("ff iref_scale=1.03 temp=-40", ("ff", -40.0, (("iref_scale", 1.03),))),
    ("ss temp=27 cwire=5e-14", ("ss", 27.0, (("cwire", 5e-14),))),
])
def test_a_place_is_read_as_signoff_writes_it(text, expected):
    assert refine.parse_where(text) == expected


@pytest.mark.parametrize("text, message", [
    ("", "names no corner"), ("temp=27", "names no corner"), ("fs", "names no temperature"),
    ("fs temp=hot", "is no NAME=NUMBER"), ("fs temp", "is no NAME=NUMBER"), ("fs =3 temp=27", "is no NAME=NUMBER"),
])
def test_a_garbled_place_is_refused(text, message):
    with pytest.raises(refine.RefineError, match=message):
        refine.parse_where(text)


def reading_items(supply=(("fs temp=120", 399.0), ("tt temp=27", 300.0)),
                  gain=(("ff temp=-40", 21.0), ("tt temp=27", 24.0))):
    return ([("supply_current", where, str(value), "layout") for where, value in supply]
            + [("gain_mid", where, str(value), "layout") for where, value in gain]
            + [("supply_current", "fs temp=120", "100", "schematic")])


def test_only_the_extracted_figures_are_read():
    found = refine.readings(reading_items(), [SUPPLY, GAIN])
    assert {(each.row, each.corner, each.temperature, each.value) for each in found} == {
        ("supply_current", "fs", 120.0, 399.0), ("supply_current", "tt", 27.0, 300.0),
        ("gain_mid", "ff", -40.0, 21.0), ("gain_mid", "tt", 27.0, 24.0)}


def test_a_row_without_an_extracted_figure_is_refused():
    with pytest.raises(refine.RefineError, match="no extracted figure of gain_mid"):
        refine.readings(reading_items(gain=()), [SUPPLY, GAIN])


def test_a_figure_that_is_no_number_is_refused():
    with pytest.raises(refine.RefineError, match="'n/a' is no number"):
        refine.readings(reading_items(gain=(("tt temp=27", "n/a"),)), [SUPPLY, GAIN])


@pytest.mark.parametrize("rows", [(SUPPLY, GAIN), (GAIN, SUPPLY)])
def test_the_points_go_from_the_least_margin_up_in_either_row_order(rows):
    found = refine.readings(reading_items(), list(rows))
    chosen, reasons, worst = refine.choose_points(found, list(rows), count=3)
    # supply 1/400 short of its limit comes before gain 1/20 over its own
    assert chosen == [("fs", 120.0), ("ff", -40.0), ("tt", 27.0)]
    assert reasons[("fs", 120.0)] == ["worst of supply_current"]
    assert reasons[("tt", 27.0)] == ["the typical point"]
    assert worst["gain_mid"].value == 21.0


def test_the_points_are_filled_with_the_next_worst():
    items = reading_items(supply=(("fs temp=120", 399.0), ("ff temp=120", 398.0), ("tt temp=27", 300.0)))
    chosen, reasons, _ = refine.choose_points(refine.readings(items, [SUPPLY, GAIN]), [SUPPLY, GAIN], count=4)
    assert chosen == [("fs", 120.0), ("ff", -40.0), ("tt", 27.0), ("ff", 120.0)]
    assert reasons[("ff", 120.0)] == ["next worst of supply_current"]
    assert refine.choose_points(refine.readings(items, [SUPPLY, GAIN]), [SUPPLY, GAIN], count=2)[0] == [
        ("fs", 120.0), ("ff", -40.0)]


@pytest.mark.parametrize("given, fails", [(399.0, False), (398.9, True), ("399", True)])
def test_the_report_and_its_values_must_be_of_one_run(given, fails):
    found = refine.readings(reading_items(), [SUPPLY, GAIN])
    report = {"figures": {"spec.supply_current": given, "spec.gain_mid": 21.0}}
    if fails:
        with pytest.raises(refine.RefineError, match="not of one run"):
            refine.check_worst(report, found, [SUPPLY, GAIN])
    else:
        refine.check_worst(report, found, [SUPPLY, GAIN])


def write_report(folder, figures='{"spec.supply_current": 399.0}', values="row,where,value,unit,netlist\n",
                 items='[{"name": "supply_current", "status": "pass"}]'):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text('{"verdict": "OPEN", "figures": ' + figures
                                        + ', "checks": {"spec": {"items": ' + items + "}}}")
    if values is not None:
        (folder / "spec" / "values.csv").write_text(values)
    return folder / "report.json"


def report_of(items):
    return {"figures": {}, "checks": {"spec": {"items": items}}}


def test_a_row_that_a_run_left_unmeasured_is_named():
    items = [{"name": "supply_current", "status": "error"}, {"name": "gain_mid", "status": "fail"}]
    assert refine.unmeasured_rows(report_of(items), [SUPPLY, GAIN]) == ["supply_current"]
    assert refine.unmeasured_rows(report_of(items[::-1]), [GAIN, SUPPLY]) == ["supply_current"]
    found = refine.readings(reading_items(supply=()), [SUPPLY, GAIN], unmeasured=["supply_current"])
    assert {each.row for each in found} == {"gain_mid"}


@pytest.mark.parametrize("report", [{"figures": {}}, report_of([{"name": "gain_mid", "status": "pass"}]),
                                    report_of([{"name": "supply_current"}])])
def test_a_report_without_its_spec_items_is_refused(report):
    with pytest.raises(refine.RefineError, match="no items of its spec check|has no item"):
        refine.unmeasured_rows(report, [SUPPLY, GAIN])


@pytest.mark.parametrize("figures, values, message", [
    ('{"spec.supply_current": 399.0', "row,where,value,unit,netlist\n", "Expecting"),
    ("[]", "row,where,value,unit,netlist\n", "no figures"),
    ('{"spec.supply_current": 399.0}', None, "No such file"),
    ('{"spec.supply_current": 399.0}', "row,place,value,unit,netlist\nsupply_current,fs temp=120,399,uA,layout\n",
     "no column 'where'"),
])
def test_a_garbled_or_missing_report_is_refused(tmp_path, figures, values, message):
    with pytest.raises(refine.RefineError, match=message):
        refine.report_items(write_report(tmp_path, figures, values))


# Knobs

def test_a_knob_snaps_to_its_grid_and_stays_in_its_box():
    knob = refine.Knob("input_fingers", "m1", "fingers", 80, 160, 8)
    assert knob.value(0.5) == 120
    assert knob.value(0.53) == 120
    assert knob.value(0.56) == 128
    assert knob.value(-1) == 80 and knob.value(2) == 160
    assert knob.unit(120) == pytest.approx(0.5)
    assert knob.unit(200) == 1.0


def test_the_gain_scales_cf_down_and_rz_cp_and_mf_up_together():
    start = netlist.read_sizes(ROOT / "tests/cases/sizes_landed.toml")
    density = sizing.mim_density()
    antenna = TT.params["cant"]
    first = refine.start_values(start, antenna, density)
    # By hand: four units of 19.4 um at 2 fF/um2 and 0.19 fF/um give 3.0700 pF, and 46 pF over that is 14.98.
    assert first["gain"] == pytest.approx(46e-12 / (4 * (2e-15 * 19.4 ** 2 + 0.19e-15 * 4 * 19.4)), rel=1e-6)
    assert first["gain"] == pytest.approx(14.98, abs=0.01)
    sizes = refine.apply(start, dict(first, gain=first["gain"] * 1.05), antenna, density)
    cf = sizing.mim(sizes["cf"]["w"], sizes["cf"]["w"], sizes["cf"]["m"], density)
    cp = sizing.mim(sizes["cp"]["w"], sizes["cp"]["w"], sizes["cp"]["m"], density)
    assert cf == pytest.approx(sizing.mim(19.4, 19.4, 4, density) / 1.05, rel=2e-3)
    assert cp == pytest.approx(sizing.mim(6.42, 6.42, 1, density) / 1.05, rel=3e-3)
    assert sizes["rz"]["l"] == pytest.approx(49.68 * 1.05, abs=0.01)
    assert sizes["mf"]["l"] == pytest.approx(10.5, abs=0.01)
    assert sizes["rz"]["l"] * cf == pytest.approx(start["rz"]["l"] * sizing.mim(19.4, 19.4, 4, density), rel=2e-3)


def test_fingers_keep_the_start_finger_width():
    start = netlist.read_sizes()
    values = refine.start_values(start, TT.params["cant"], sizing.mim_density())
    sizes = refine.apply(start, dict(values, input_fingers=128, mirror_fingers=6), TT.params["cant"],
                         sizing.mim_density())
    assert (sizes["m1"]["w"], sizes["m1"]["nf"]) == (640.0, 128)
    assert (sizes["m8"]["w"], sizes["m8"]["nf"]) == (30.0, 6)


def test_the_start_written_back_is_the_start(tmp_path):
    path = ROOT / "designs/lna/sizes.toml"
    start = netlist.read_sizes(path)
    density, antenna = sizing.mim_density(), TT.params["cant"]
    values = refine.start_values(start, antenna, density)
    text = refine.render(path.read_text(), refine.apply(start, values, antenna, density), "crasize refine lna")
    assert text.splitlines()[0] == "# Written by `crasize refine lna`."
    written = tmp_path / "sizes.toml"
    written.write_text(text)
    assert netlist.checked(written)[1] == start
    assert text.splitlines()[1:] == path.read_text().splitlines()[1:]


def test_a_render_without_a_line_for_a_size_is_refused():
    with pytest.raises(refine.RefineError, match="no line for m1.l"):
        refine.render("# sizes\n[m1]\nw = 1.0\n", {"m1": {"w": 2.0, "l": 0.5}}, "crasize refine lna")


# A short refinement on the schematic

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_a_short_refinement_logs_every_evaluation(tmp_path):
    limits = tmp_path / "limits.toml"
    configuration = tmp_path / "lna.toml"
    configuration.write_text("")
    limits.write_text((ROOT / "signoff/lna.limits.toml").read_text().replace("temp = [-40, 27, 120]", "temp = [27]"))
    figures = {row.key for row in refine.read_rows(limits, configuration)}
    points = tmp_path / "refine.toml"
    points.write_text('[[point]]\ncorner = "tt"\ntemp = 27\n\n[allowance]\n'
                      + "".join(f'"{key}" = 0.0\n' for key in sorted(figures)))
    problem = refine.problem(points_path=points, limits=limits, configuration=configuration)
    log = tmp_path / "evaluations.csv"
    search = refine.refine(problem, "nelder-mead", 3, 1, tmp_path / "work", log, jobs=2)
    rows = list(csv.DictReader(log.open()))
    assert [int(row["evaluation"]) for row in rows] == [0, 1, 2]
    assert all(row["failure"] == "" for row in rows)
    assert search.best.score.value >= search.evaluations[0].score.value
    assert float(rows[0]["supply_current"]) == pytest.approx(search.evaluations[0].score.margins["supply_current"],
                                                             rel=1e-5)
    written = tmp_path / "sizes.toml"
    written.write_text(refine.sizes_text(search, "crasize refine lna --evaluations 3"))
    netlist.checked(written)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_the_points_file_is_rewritten_from_a_sign_off(tmp_path):
    configuration = tmp_path / "lna.toml"
    configuration.write_text("")
    limits = tmp_path / "lna.limits.toml"
    text = (ROOT / "signoff/lna.limits.toml").read_text()
    limits.write_text(text[:text.index("# Binding rows")] + "".join(
        f'[[spec]]\nname = "{name}"\nfigure = "{figure}"\n{bound}\nat = {{temp = [-40, 27, 120]}}\n'
        for name, figure, bound in [("gain_mid", "ac.gain_mid_db", "min = 20"), ("supply_current", "op.idd_ua",
                                                                                 "max = 400")]))
    values = ("row,where,value,unit,netlist\ngain_mid,tt temp=27,19.5,dB,layout\ngain_mid,ss temp=120,22,dB,layout\n"
              "supply_current,tt temp=27,300,uA,layout\nsupply_current,fs temp=120,380,uA,layout\n"
              "supply_current,fs temp=120,370,uA,schematic\n")
    report = write_report(tmp_path, '{"spec.gain_mid": 19.5, "spec.supply_current": 380}', values,
                          '[{"name": "gain_mid", "status": "fail"}, {"name": "supply_current", "status": "pass"}]')
    points = tmp_path / "refine.toml"
    plan = refine.rewrite_points(report, ROOT / "designs/lna/sizes.toml", points, "crasize refine lna --points-from X",
                                 jobs=2, work=tmp_path / "work", limits=limits, configuration=configuration)
    written = points.read_text()
    assert written.splitlines()[0] == "# Written by `crasize refine lna --points-from X`."
    assert [at.name for at in plan.points] == ["tt 27 C", "fs 120 C", "ss 120 C"]
    assert plan.met == ["supply_current"]
    assert set(plan.allowance) == {"ac.gain_mid_db", "op.idd_ua"}
    # The landed design draws near 390 uA at fs 120 C on its schematic.
    assert -30 < plan.allowance["op.idd_ua"] < 10
    schematic = float(re.search(r"supply_current at fs 120 C, 380 extracted and ([0-9.]+) on the schematic",
                                written).group(1))
    assert schematic == pytest.approx(380 - plan.allowance["op.idd_ua"], abs=1e-3)

    # A later sign-off that left the supply current unmeasured keeps its allowance, and the row stays held.
    values = "row,where,value,unit,netlist\ngain_mid,tt temp=27,20.5,dB,layout\n"
    report = write_report(tmp_path, '{"spec.gain_mid": 20.5}', values,
                          '[{"name": "gain_mid", "status": "pass"}, {"name": "supply_current", "status": "error"}]')
    later = refine.rewrite_points(report, ROOT / "designs/lna/sizes.toml", points, "crasize refine lna",
                                  jobs=2, work=tmp_path / "work", limits=limits, configuration=configuration)
    assert later.met == ["gain_mid", "supply_current"]
    assert later.allowance["op.idd_ua"] == plan.allowance["op.idd_ua"]
    assert "kept from the earlier points file, since supply_current was not measured" in points.read_text()
