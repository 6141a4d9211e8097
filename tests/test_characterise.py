# Characteriser tests

import copy
import re
from pathlib import Path

import numpy as np
import pytest

from urlac.characterise import CharacteriseError, bound, decks, grids, liberty, run, specify, tables
from urlac.characterise.__main__ import BUDGET, budget, planned, write
from urlac.characterise.read import parse, read

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
GRIDS = grids.load()
BOUNDS = bound.read()


# Count bound

def test_committed_grids_stay_within_the_bound():
    most = planned(GRIDS, BOUNDS)
    print(f"the committed grids plan at most {most} transients of {BUDGET}")
    assert budget(most) <= BUDGET


def planned_with(tmp_path, changes):
    """The plan of the committed grids with text changed, the planned cells' tables most often."""
    text = (ROOT / "rules" / "characterise.yaml").read_text()
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / "grids.yaml"
    path.write_text(text)
    return planned(grids.load(path), BOUNDS)


# Fifteen transients more: one more input table of dffwp at each corner
INSIDE = [("dffwp: {arcs: 1, still: 4,", "dffwp: {arcs: 1, still: 5,")]

# Eighteen more: two more drivers in the bound's search and four fewer input tables
PAST = [("dffwp: {arcs: 1, still: 4, pairs: 4, drivers: 0}", "dffwp: {arcs: 1, still: 0, pairs: 4, drivers: 2}")]


def test_grids_just_inside_the_bound_pass(tmp_path):
    most = planned_with(tmp_path, INSIDE)
    print(f"{most} transients planned")
    assert BUDGET - 3 < most <= BUDGET
    budget(most)


def test_grids_just_past_the_bound_fail(tmp_path):
    most = planned_with(tmp_path, PAST)
    print(f"{most} transients planned")
    assert BUDGET < most <= BUDGET + 3
    with pytest.raises(CharacteriseError, match="more than the 2500 allowed"):
        budget(most)


def test_the_plan_counts_each_cell_not_drawn_yet():
    per_pair = decks.pair_plan(GRIDS["search"])
    each = {"dffwp": 25 + 4 * 5 + 4 * per_pair}
    assert decks.estimate(GRIDS) == 3 * sum(each.values())


@pytest.mark.parametrize("cell, slews", [("wplatch", 3), ("pglatch", 0)])
def test_the_plan_of_a_drawn_cell_matches_its_description(cell, slews):
    # The latches as the planned cells are described: 2 arcs, 3 input tables, 3 table pairs, and wplatch's D slews
    jobs = [job for job in decks.plan(GRIDS, BOUNDS) if job.cell == cell]
    per_pair = decks.pair_plan(GRIDS["search"])
    assert decks.transients(jobs) == 3 * (2 * 25 + 3 * 5 + 3 * per_pair + slews)


def test_a_table_pair_plans_its_steps_and_spares():
    given = GRIDS["search"]
    assert decks.pair_plan(given) == given["first_steps"] + 4 * 5 + 4 * 3 + given["spare"]


def test_every_job_has_its_own_folder_name():
    names = [(job.corner.name, job.name) for job in decks.plan(GRIDS, BOUNDS)]
    assert len(names) == len(set(names))


# Grids

def broken(tmp_path, old, new):
    text = (ROOT / "rules" / "characterise.yaml").read_text()
    assert old in text
    path = tmp_path / "grids.yaml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("slew: [0.05, 0.15, 0.4, 1.0, 2.5]", "slew: [0.05, 0.4, 0.15, 1.0, 2.5]", "slew does not rise"),
    ("slew: [0.05, 0.15, 0.4, 1.0, 2.5]", "slew: [0.05, 0.15, 0.4, 1.0]", "slew must list 5 numbers"),
    ("constraint_slew: [0.05, 0.4, 2.5]", "constraint_slew: [0, 0.4, 2.5]", "not a positive number"),
    ("corners: [typ_1p20V_3p30V_25C,", "corners: [nokit_typ,", "corner nokit_typ is not in urlac.limits.toml"),
    ("slow_1p08V_3p00V_125C: 18,", "", "has no time for corner slow_1p08V_3p00V_125C"),
    ("max_transition_corner: slow_1p08V_3p00V_125C", "max_transition_corner: slowest", "not one of the corners"),
    ("  spare: 6", "  spare: six", "search.spare is 'six'"),
    ("  spare: 6", "  spare: -1", "search.spare is -1"),
    ("  inner_half: 0.1", "  inner_half: 0.15", "search.inner_half must be"),
    ("  resolution: 0.025", "  resolution: 0", "search.resolution is 0"),
    ("reach: {setup: [-2.0, 8.0],", "reach: {setup: [-0.4, 8.0],", "search.reach.setup must be [low, high] around"),
    ("reach: {setup: [-2.0, 8.0], hold: [-6.0, 3.0], ", "reach: {setup: [-2.0, 8.0], ", "search.reach.hold must be"),
    ("  dffwp: {arcs: 1,", "  inv_1: {arcs: 1,", "planned.inv_1 is a characterised cell"),
    ("  dffwp: {arcs: 1,", "  lcbcvsl_4: {arcs: 1,", "planned.lcbcvsl_4 is a characterised cell"),
    ("dffwp: {arcs: 1, still: 4,", "dffwp: {arcs: 1, still: four,", "planned.dffwp.still is 'four'"),
    ("dffwp: {arcs: 1, still: 4, pairs: 4, drivers: 0}", "dffwp: {arcs: 1, still: 4, pairs: 4}", "planned.dffwp must give"),
    ("hold: [-1.0, 2.0]", "hold: [2.0, -1.0]", "search.first.hold must be"),
    ("  tiehl: {}\n", "", "cells in the grids lacks tiehl"),
    ("  corner: slow_1p08V_3p00V_125C\n  pulse", "  corner: nokit_slow\n  pulse", "d_bound.corner is 'nokit_slow'"),
    ("drivers: [inv_1, inv_4, buf_2, lcbso_4, lcbcvsl_4]", "drivers: [inv_1, wplatch]", "d_bound.drivers must list drivers"),
    ("drivers: [inv_1, inv_4, buf_2, lcbso_4, lcbcvsl_4]", "drivers: [inv_1, inv_1]", "d_bound.drivers must list drivers"),
    ("  most: 8", "  most: 0", "d_bound.most is 0"),
    ("  wire: 0.005", "  wire: -0.005", "d_bound.wire is -0.005"),
    ("  pulse: 5.0", "", "d_bound.pulse is None"),
])
def test_bad_grids_are_refused(tmp_path, old, new, message):
    with pytest.raises(CharacteriseError, match=re.escape(message)):
        grids.load(broken(tmp_path, old, new))


def test_garbled_grids_are_refused(tmp_path):
    path = tmp_path / "grids.yaml"
    path.write_text("slew: [0.05, 0.15\ncells: {")
    with pytest.raises(CharacteriseError, match="garbled YAML"):
        grids.load(path)


def test_missing_grids_are_refused(tmp_path):
    with pytest.raises(CharacteriseError, match="can't be read"):
        grids.load(tmp_path / "none.yaml")


# ngspice runs

def job(deck, transients=1):
    corner = GRIDS["corners"][0]
    return decks.Job("probe", corner, "none", "edges", deck, transients)


RC = """rc probe
V1 a 0 pwl(0 0 1n 0 1.1n 1)
R1 a b 1k
C1 b 0 1p
.control
echo TRAN
tran 10p 5n
meas tran settled find v(b) at=4n
echo "RESULT level b = $&settled"
{extra}
.endc
.end
"""


def test_results_are_read(tmp_path):
    found = run.run(job(RC.format(extra="")), tmp_path / "run")
    assert found.values[("level", "b")] == pytest.approx(0.95, abs=0.02)
    assert found.transients == 1


def test_a_failed_measure_fails(tmp_path):
    extra = 'meas tran never when v(b)=2 rise=1\necho "RESULT delay b = $&never"'
    with pytest.raises(CharacteriseError, match="ngspice failed .*measure +never"):
        run.run(job(RC.format(extra=extra)), tmp_path / "run")


def test_an_ngspice_error_fails(tmp_path):
    deck = RC.format(extra="").replace("R1 a b 1k", "X1 a b nosuchcell")
    with pytest.raises(CharacteriseError, match="ngspice failed"):
        run.run(job(deck), tmp_path / "run")


def test_more_transients_than_planned_fail(tmp_path):
    deck = RC.format(extra="echo TRAN\ntran 10p 1n")
    with pytest.raises(CharacteriseError, match="ran 2 transients, more than the 1 planned"):
        run.run(job(deck), tmp_path / "run")


@pytest.mark.parametrize("text, message", [
    ("RESULT setup 0.0 = unbracketed\n", "measure setup 0.0 failed \\(unbracketed\\)"),
    ("RESULT delay A_rise 0.0 = \n", "measure delay A_rise 0.0 failed \\(no value\\)"),
    ("RESULT delay A_rise 0.0 =\n", "measure delay A_rise 0.0 failed \\(no value\\)"),
    ("RESULT delay A_rise 0.0 = nan\n", "failed"),
    ("RESULT delay A_rise 0.0 1e-10\n", "can't read"),
    ("RESULT\n", "can't read"),
    ("no results here\n", "printed no result"),
])
def test_results_that_are_no_number_fail(text, message):
    with pytest.raises(CharacteriseError, match=message):
        run.parse(text, "probe")


# Tables

def test_monotonic_tables_pass():
    table = np.array([[1.0, 2.0, 2.0], [0.5, 0.6, 0.9]])
    assert tables.monotonic("probe", table) is table


@pytest.mark.parametrize("row", [[1.0, 2.0, 1.999], [2.0, 1.0, 3.0]])
def test_a_table_that_falls_with_load_fails(row):
    with pytest.raises(CharacteriseError, match="falls as the load grows, in row 1"):
        tables.monotonic("probe", np.array([[1.0, 2.0, 3.0], row]))


def test_max_capacitance_lies_where_the_slew_reaches_the_limit():
    loads = [1.0, 2.0, 3.0]
    slews = np.array([[1.0, 2.0, 4.0], [1.5, 3.0, 3.5]])
    # The worst row is the second at the middle load and the first at the last
    assert tables.crossing(loads, slews, 3.0) == pytest.approx(2.0)
    assert tables.crossing(loads, slews[::-1], 3.0) == pytest.approx(2.0)
    assert tables.crossing(loads, slews, 3.75) == pytest.approx(2.75)


def test_max_capacitance_stops_at_the_last_load():
    assert tables.crossing([1.0, 2.0], np.array([[1.0, 2.0]]), 2.5) == 2.0


def test_a_slew_past_the_limit_at_the_lightest_load_fails():
    with pytest.raises(CharacteriseError, match="at the lightest load"):
        tables.crossing([1.0, 2.0], np.array([[3.0, 4.0]]), 2.5)


def test_no_liberty_value_is_written_as_a_number_it_is_not():
    with pytest.raises(CharacteriseError, match="nan"):
        liberty.number(float("nan"))


# Liberty from made-up results

def made_up(grid):
    """Results of every job with delays that grow with load, as a run would give."""
    values = {}
    for job in decks.plan(grid, BOUNDS):
        found = values.setdefault(job.corner.name, {}).setdefault(job.name, {})
        if job.kind == "slew":
            for window in job.meta["windows"]:
                for i in range(3):
                    found[("dslew", window["name"], f"{i}")] = 1e-10 * (1 + i)
                    found[("final", window["name"], f"{i}")] = job.corner.vddh * (window["way"] == "rise")
        elif job.kind == "leakage":
            for key, _, _, outputs in decks.leakage_states(job.cell):
                found[("leakage", key)] = 1e-12 * len(key)
                for pin, level in outputs.items():
                    found[("level", f"{key}.{pin}")] = level * job.corner.vddh
        elif job.kind == "searches":
            for pair in job.meta["pairs"]:
                for way in ("rise", "fall"):
                    for i in range(3):
                        for j in range(3):
                            found[(pair.meta["kind"], way, f"{i}.{j}")] = 0.1 * (i + j + 1)
        else:
            for window in job.meta["windows"]:
                for i in range(5):
                    for j in range(5):
                        key = f"{i}.{j}"
                        found[("energy", window["name"], key)] = 1e-13
                        if window["out"]:
                            found[("delay", window["name"], key)] = 1e-10 * (1 + i + 2 * j)
                            found[("slew", window["name"], key)] = 1e-10 * (1 + 5 * j)
                            found[("final", window["name"], key)] = job.corner.vddh * (window["out"] == "rise")
                        if window["charge"]:
                            found[("charge", window["name"], key)] = 1e-14
    return values


def test_liberty_is_written_for_every_corner(tmp_path):
    written = write(GRIDS, made_up(GRIDS), tmp_path, BOUNDS)
    assert [path.name for path in written] == [f"urlac_{corner.name}.lib" for corner in GRIDS["corners"]]
    library = read(written[0])
    maps = {entry[0]: float(entry[1]) for entry in library.attributes["voltage_map"]}
    assert maps == {"VDDH": 3.3, "VDDL": 1.2, "VSS": 0.0}
    for cell in ("inv_1", "inv_4", "buf_2", "tiehl", "wplatch", "pglatch", "lcbso_4", "lcbcvsl_4"):
        group = library.one("cell", cell)
        assert {pin.names[0] for pin in group.all("pg_pin")} == {"VDDH", "VDDL", "VSS"}
        for pin in group.all("pin"):
            expected = "VDDL" if pin.names[0] == "CLK" and cell != "pglatch" else "VDDH"
            assert pin.attributes["related_power_pin"] == expected, f"{cell} {pin.names[0]}"
    for cell in ("wplatch", "pglatch"):
        latch = library.one("cell", cell)
        kinds = {timing.attributes["timing_type"] for timing in latch.one("pin", "D").all("timing")}
        assert kinds == {"setup_falling", "hold_falling"}
        assert latch.one("pin", "CLK").attributes["clock"] == "true"
    assert "default_fanout_load" not in library.attributes
    cells = ("inv_1", "inv_4", "buf_2", "tiehl", "wplatch", "pglatch", "lcbso_4", "lcbcvsl_4")
    loads = {(cell, pin.names[0]): pin.attributes["fanout_load"] for cell in cells
             for pin in library.one("cell", cell).all("pin") if pin.attributes["direction"] == "input"}
    assert loads == {("inv_1", "A"): "0", ("inv_4", "A"): "0", ("buf_2", "A"): "0", ("wplatch", "D"): "1", ("wplatch", "CLK"): "0",
                     ("pglatch", "D"): "0", ("pglatch", "CLK"): "0", ("lcbso_4", "CLK"): "0", ("lcbcvsl_4", "CLK"): "0"}
    fanouts = {(cell, pin.names[0]): pin.attributes.get("max_fanout") for cell in cells
               for pin in library.one("cell", cell).all("pin") if pin.attributes["direction"] == "output"}
    assert fanouts == {("inv_1", "Y"): str(BOUNDS["inv_1"]), ("inv_4", "Y"): str(BOUNDS["inv_4"]), ("buf_2", "Y"): str(BOUNDS["buf_2"]),
                       ("tiehl", "HI"): "0", ("tiehl", "LO"): "0", ("wplatch", "Q"): "0", ("pglatch", "Q"): "0",
                       ("lcbso_4", "Y"): str(BOUNDS["lcbso_4"]), ("lcbcvsl_4", "Y"): str(BOUNDS["lcbcvsl_4"])}
    for cell, function, sense in (("inv_4", "!A", "negative_unate"), ("buf_2", "A", "positive_unate")):
        output = library.one("cell", cell).one("pin", "Y")
        assert output.attributes["function"] == function
        assert output.one("timing").attributes["timing_sense"] == sense
    # wplatch's setup carries D's own slews as its index, and pglatch's the grid's
    for cell, index in (("wplatch", ["0.1, 0.2, 0.3"]), ("pglatch", None)):
        setup = next(timing for timing in library.one("cell", cell).one("pin", "D").all("timing")
                     if timing.attributes["timing_type"] == "setup_falling")
        assert setup.one("rise_constraint").attributes.get("index_2") == index, cell
    for cell in ("lcbso_4", "lcbcvsl_4"):
        buffer = library.one("cell", cell)
        assert buffer.one("pin", "Y").attributes["function"] == "!CLK"
        assert buffer.one("pin", "Y").one("timing").attributes["timing_sense"] == "negative_unate"


def test_a_missing_corner_fails(tmp_path):
    values = made_up(GRIDS)
    del values["fast_1p32V_3p60V_m40C"]
    with pytest.raises(CharacteriseError, match="corner fast_1p32V_3p60V_m40C has no results"):
        write(GRIDS, values, tmp_path, BOUNDS)
    assert not list(tmp_path.glob("*.lib"))


def test_a_missing_result_fails(tmp_path):
    values = made_up(GRIDS)
    del values["typ_1p20V_3p30V_25C"]["pglatch.constraints"][("hold", "fall", "2.1")]
    with pytest.raises(CharacteriseError, match="hold fall 2.1 of pglatch.constraints is missing at corner typ_1p20V_3p30V_25C"):
        write(GRIDS, values, tmp_path, BOUNDS)


@pytest.mark.parametrize("volts, faulty", [(0.329, False), (0.331, True)])
def test_a_state_that_the_operating_point_loses_fails(tmp_path, volts, faulty):
    values = made_up(GRIDS)
    values["typ_1p20V_3p30V_25C"]["wplatch.leakage"][("level", "!CLK&D&!Q.Q")] = volts
    if faulty:
        with pytest.raises(CharacteriseError, match="wplatch in state !CLK&D&!Q settles with Q at 0.331 V"):
            write(GRIDS, values, tmp_path, BOUNDS)
    else:
        write(GRIDS, values, tmp_path, BOUNDS)


def test_a_delay_that_falls_with_load_fails(tmp_path):
    values = made_up(GRIDS)
    values["slow_1p08V_3p00V_125C"]["wplatch.CLK"][("delay", "CLK_rise_Q_fall", "3.4")] = 1e-12
    with pytest.raises(CharacteriseError, match="wplatch wplatch.CLK cell_fall falls as the load grows, in row 3"):
        write(GRIDS, values, tmp_path, BOUNDS)


@pytest.mark.parametrize("final, edge, faulty", [(0.9901, "rise", False), (0.9899, "rise", True),
                                                 (0.0099, "fall", False), (0.0101, "fall", True)])
def test_an_output_that_has_not_settled_fails(final, edge, faulty):
    corner = GRIDS["corners"][0]
    values = {("final", "A_fall", f"{i}.{j}"): corner.vddh * (edge == "rise") for i in range(5) for j in range(5)}
    values[("final", "A_fall", "3.4")] = corner.vddh * final
    results = tables.Results(corner, {"inv_1.A": values})
    if faulty:
        with pytest.raises(CharacteriseError, match="inv_1 inv_1.A A_fall at point 3.4 ends .* short of its rail"):
            tables.settled(results, "inv_1", "inv_1.A", "A_fall", edge)
    else:
        tables.settled(results, "inv_1", "inv_1.A", "A_fall", edge)


def test_a_settle_too_short_for_the_heaviest_load_fails(tmp_path):
    grid = copy.deepcopy(GRIDS)
    corner = grid["corners"][0]
    grid["cells"]["inv_1"]["settle"][corner.name] = 2.0
    job = decks.edges_job(grid, corner, "inv_1", "A", "A", {}, "Y", "negative", decks.grid_points(grid, "inv_1"))
    results = tables.Results(corner, {"inv_1.A": run.run(job, tmp_path / "run").values})
    with pytest.raises(CharacteriseError, match=r"inv_1 inv_1.A A_fall at point \d.4 ends"):
        tables.settled(results, "inv_1", "inv_1.A", "A_fall", "rise")


# Reader and specify blocks

def test_garbled_liberty_is_refused():
    with pytest.raises(CharacteriseError):
        parse("library (x) { cell (y) { area : 1; }")
    with pytest.raises(CharacteriseError, match="no Liberty library"):
        parse("cell (y) { }")


def test_min_typ_max_takes_the_typical_corner_in_the_middle():
    assert specify.triple([2.0, 1.0, 3.0]) == "1.000:2.000:3.000"
    assert specify.triple([2.0, 3.0, 1.0]) == "1.000:2.000:3.000"


def test_specify_blocks_replace_the_old_one():
    libraries = [read(specify.library_path(ROOT / "lib", corner))
                 for corner in sorted(GRIDS["corners"], key=lambda corner: corner.process != "tt")]
    model = (ROOT / "cells" / "inv_1.v").read_text()
    once = specify.rewrite(model, "inv_1", libraries, "lib/urlac_*.lib")
    assert once.count("\n  specify\n") == 1 and once.count("\n  endspecify\n") == 1
    assert specify.rewrite(once, "inv_1", libraries, "lib/urlac_*.lib") == once


def test_specify_needs_every_arc(tmp_path):
    text = (ROOT / "lib" / "urlac_typ_1p20V_3p30V_25C.lib").read_text()
    cut = text.replace("timing_type : rising_edge;", "timing_type : falling_edge;")
    with pytest.raises(CharacteriseError, match="0 rising_edge arcs from CLK"):
        specify.block([parse(cut)], "wplatch", "probe")


# D-pin slews of inv_1 at its bound

def slew_results(final=0.0, slews=(1e-10, 2e-10, 3e-10)):
    corner = GRIDS["corners"][0]
    values = {}
    for edge in ("rise", "fall"):
        for i in range(3):
            values[("dslew", f"D_{edge}", f"{i}")] = slews[i]
            values[("final", f"D_{edge}", f"{i}")] = corner.vddh * (1 if edge == "rise" else final)
    return tables.Results(corner, {"wplatch.D.slew": values}), corner.vddh


@pytest.mark.parametrize("final, faulty", [(0.0099, False), (0.0101, True)])
def test_a_d_pin_that_has_not_settled_fails(final, faulty):
    results, vddh = slew_results(final)
    if faulty:
        with pytest.raises(CharacteriseError, match="ends its fall at 1.0 % of VDDH at point 0"):
            tables.d_slews(results, 3, vddh)
    else:
        assert tables.d_slews(results, 3, vddh)["fall"] == pytest.approx([0.1, 0.2, 0.3])


def test_d_pin_slews_that_do_not_rise_fail():
    results, vddh = slew_results(slews=(1e-10, 3e-10, 2e-10))
    with pytest.raises(CharacteriseError, match="do not rise with A's slew"):
        tables.d_slews(results, 3, vddh)


@pytest.mark.parametrize("kind, copies", [("setup", 2), ("pulse", 2), ("hold", 1)])
def test_setup_and_pulse_decks_drive_the_bound(kind, copies):
    constraints = next(job for job in decks.plan(GRIDS, dict(BOUNDS, inv_1=2)) if job.name == "wplatch.constraints")
    job = next(pair for pair in constraints.meta["pairs"] if pair.meta["kind"] == kind)
    latches = re.findall(r"(?m)^X\d+ d clk \S+ vddh vddl vss wplatch$", job.deck)
    print(f"{kind}: {len(latches)} latches on D")
    assert len(latches) == copies
    assert ("Cwire d 0 1e-14" in job.deck) == (kind != "hold")
    if kind == "pulse":
        assert ".ic v(x2.s)=" in job.deck


@pytest.mark.parametrize("kind", ["setup", "hold", "pulse"])
def test_pglatch_decks_ramp_d_and_swing_clk_to_vddh(kind):
    constraints = next(job for job in decks.plan(GRIDS, BOUNDS) if job.name == "pglatch.constraints")
    job = next(pair for pair in constraints.meta["pairs"] if pair.meta["kind"] == kind)
    clock = next(line for line in job.deck.splitlines() if line.startswith("VCLK "))
    print(f"{kind}: {clock}")
    assert "inv_1" not in job.deck and re.search(r"(?m)^VD d 0 pwl\(", job.deck)
    assert " 3.3 " in clock and " 1.2 " not in clock
    assert (".ic v(x1.x)=0" in job.deck and ".ic v(x1.xb)=3.3" in job.deck) == (kind == "pulse")
