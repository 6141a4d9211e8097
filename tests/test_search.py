# Constraint search tests

import pytest

from urlac.characterise import CharacteriseError, decks, grids, run, search
from urlac.characterise.search import Bracket, bracket, least
from urlac.characterise.session import Session

GIVEN = grids.load()["search"]
SLEWS = ([0.05, 0.4, 2.5], [0.05, 0.4, 2.5])


def searched(start, limit, widen=2, floor=None):
    """(result, trials) of least() against a latch that passes from limit up."""
    trials = least(start, widen, floor)
    tried = []
    value = next(trials)
    try:
        while True:
            tried.append(value)
            value = trials.send(value >= limit)
    except StopIteration as stop:
        return stop.value, tried


# Least passing value

@pytest.mark.parametrize("limit", [0.81, 1.0, 1.1999, 0.8001])
def test_a_limit_inside_the_bracket_costs_its_steps(limit):
    start = Bracket(0.8, 1.2, 4)
    found, tried = searched(start, limit)
    print(f"limit {limit}: {found:.4f} after {len(tried)} trials")
    assert limit <= found <= limit + start.resolution
    assert len(tried) <= start.steps + 1


def test_a_limit_at_the_bracket_centre_takes_no_end_trial():
    found, tried = searched(Bracket(0.8, 1.2, 4), 0.99)
    assert len(tried) == 4 and found == pytest.approx(1.0)


@pytest.mark.parametrize("limit", [0.3, 1.9])
def test_a_limit_outside_the_bracket_is_found_by_widening(limit):
    start = Bracket(0.8, 1.2, 4)
    found, tried = searched(start, limit)
    print(f"limit {limit}: {found:.4f} after {len(tried)} trials: {[round(value, 3) for value in tried]}")
    assert limit <= found <= limit + start.resolution


@pytest.mark.parametrize("limit, message", [(5.0, "no trial up to"), (-5.0, "every trial down to")])
def test_a_limit_past_every_widening_fails(limit, message):
    with pytest.raises(CharacteriseError, match=message):
        searched(Bracket(0.8, 1.2, 4), limit)


def test_one_widening_fewer_misses_what_two_reach():
    # 1.2 + 0.4 + 0.8 = 2.4 is the last end that two widenings try
    assert searched(Bracket(0.8, 1.2, 4), 2.3)[0] == pytest.approx(2.3, abs=0.025)
    with pytest.raises(CharacteriseError):
        searched(Bracket(0.8, 1.2, 4), 2.3, widen=1)


def test_a_passing_floor_is_the_result():
    found, tried = searched(Bracket(0.8, 1.2, 4), 0.2, floor=0.9)
    assert found == 0.9 and tried[-1] == 0.9


def test_a_floor_inside_the_bracket_is_tried_first():
    found, tried = searched(Bracket(0.8, 1.2, 4), 0.2, floor=0.9)
    assert tried == [0.9]
    found, tried = searched(Bracket(0.8, 1.2, 4), 1.0, floor=0.9)
    print(f"floor failed: {[round(value, 4) for value in tried]}")
    assert tried[0] == 0.9 and 0.9 not in tried[1:]
    assert 1.0 <= found <= 1.0 + 0.025


def test_a_floor_under_the_bracket_is_not_tried():
    found, tried = searched(Bracket(0.8, 1.2, 4), 1.0, floor=0.7)
    assert 0.7 not in tried and 1.0 <= found <= 1.0 + 0.025


def test_a_failing_floor_leaves_the_search_above_it():
    found, _ = searched(Bracket(0.8, 1.2, 4), 0.93, floor=0.9)
    assert 0.93 <= found <= 0.93 + 0.025


def test_a_bracket_under_the_floor_starts_at_the_floor():
    found, tried = searched(Bracket(0.2, 0.6, 4), 0.5, floor=0.9)
    assert tried[0] == 0.9 and found == 0.9


# Starting brackets

def test_the_first_point_starts_from_the_first_bracket():
    start = bracket((0, 0), None, SLEWS, GIVEN, "hold")
    assert (start.low, start.high, start.steps) == (-1.0, 2.0, GIVEN["first_steps"])


def test_the_second_point_of_a_row_starts_around_its_neighbour():
    found = [[1.0, None, None], [None] * 3, [None] * 3]
    start = bracket((0, 1), found, SLEWS, GIVEN, "setup")
    assert (start.low + start.high) / 2 == pytest.approx(1.0)
    assert start.resolution == pytest.approx(GIVEN["resolution"])


@pytest.mark.parametrize("values, guess", [((1.0, 1.1), 1.7), ((1.1, 1.0), 0.4)])
def test_the_last_point_of_a_row_follows_the_line_in_either_direction(values, guess):
    found = [[*values, None], [None] * 3, [None] * 3]
    start = bracket((0, 2), found, SLEWS, GIVEN, "setup")
    assert (start.low + start.high) / 2 == pytest.approx(guess)


@pytest.mark.parametrize("values, guess", [((1.0, 1.2), 2.4), ((1.2, 1.0), -0.2)])
def test_the_last_point_of_a_column_follows_the_line_in_either_direction(values, guess):
    found = [[values[0], None, None], [values[1], None, None], [None] * 3]
    start = bracket((2, 0), found, SLEWS, GIVEN, "setup")
    assert (start.low + start.high) / 2 == pytest.approx(guess)


def test_an_inner_point_starts_on_the_plane_of_its_neighbours():
    found = [[1.0, 1.3, None], [1.5, None, None], [None] * 3]
    start = bracket((1, 1), found, SLEWS, GIVEN, "pulse")
    assert (start.low + start.high) / 2 == pytest.approx(1.8)
    assert start.high - start.low == pytest.approx(2 * GIVEN["inner_half"])


# A table pair against a stand-in session

class Stand:
    """A session that answers each analysis from two limits, one for each edge."""

    def __init__(self, limits):
        self.limits, self.transients, self.trials = limits, 0, []

    def __call__(self, deck, folder):
        self.transients = 0
        return self

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        pass

    def send(self, commands):
        if "tran" not in commands:
            return ""
        self.transients += 1
        given = dict(line.split()[1].split("=") for line in commands.splitlines() if line.startswith("alterparam"))
        rise, fall = float(given["xr"]), float(given["xf"])
        self.trials.append((rise, fall))
        high = 3.3 if rise >= self.limits["rise"] else 0.0
        low = 0.0 if fall >= self.limits["fall"] else 3.3
        return f"RESULT q_rise = {high}\nRESULT q_fall = {low}\n"


def pulse_job():
    grid = grids.load()
    return decks.pair_job(grid, grid["corners"][0], "pulse", 2)


@pytest.fixture
def stand(monkeypatch):
    def make(limits):
        session = Stand(limits)
        monkeypatch.setattr(run, "Session", session)
        return session
    return make


@pytest.mark.parametrize("limits", [{"rise": 1.9, "fall": 2.3}, {"rise": 2.3, "fall": 1.9}])
def test_both_edges_share_each_analysis(stand, tmp_path, limits):
    session = stand(limits)
    outcome = run.searched(pulse_job(), tmp_path)
    for way in ("rise", "fall"):
        first = outcome.values[("pulse", way, "0.0")]
        assert limits[way] <= first <= limits[way] + 0.026
    print(f"{outcome.transients} analyses for both tables")
    assert outcome.transients == len(session.trials) <= pulse_job().transients


def test_a_search_past_its_planned_analyses_fails(stand, tmp_path):
    stand({"rise": 1.9, "fall": 2.3})
    job = pulse_job()
    job.transients = 20
    with pytest.raises(CharacteriseError, match="needs more than the 20 analyses planned"):
        run.searched(job, tmp_path)


def pooled(pairs, transients):
    """A latch's constraint job over the given table pairs, sharing one count."""
    first = pairs[0]
    return decks.Job("wplatch.constraints", first.corner, "wplatch", "searches", "", transients, {"pairs": pairs})


def test_table_pairs_take_what_the_pairs_before_them_left(stand, tmp_path):
    session = stand({"rise": 1.9, "fall": 2.3})
    need = run.searched(pulse_job(), tmp_path).transients
    pairs = [pulse_job() for _ in range(3)]
    for pair in pairs:
        pair.transients = need - 1
    print(f"each pair needs {need} analyses and plans {need - 1}")
    outcome = run.run(pooled(pairs, 3 * need), tmp_path)
    assert outcome.transients == 3 * need and session.transients == need


def test_table_pairs_past_their_shared_count_fail(stand, tmp_path):
    stand({"rise": 1.9, "fall": 2.3})
    need = run.searched(pulse_job(), tmp_path).transients
    with pytest.raises(CharacteriseError, match=rf"needs more than the {need - 1} analyses left of the {3 * need - 1} planned for wplatch.constraints"):
        run.run(pooled([pulse_job() for _ in range(3)], 3 * need - 1), tmp_path)


def test_a_trial_outside_the_reach_fails(stand, tmp_path):
    stand({"rise": 7.9, "fall": 1.0})
    with pytest.raises(CharacteriseError, match="outside the deck's reach"):
        run.searched(pulse_job(), tmp_path)


def test_an_analysis_without_its_measure_fails(stand, tmp_path, monkeypatch):
    session = stand({"rise": 1.9, "fall": 2.3})
    monkeypatch.setattr(session, "send", lambda commands: "RESULT q_rise = 3.3\n" if "tran" in commands else "")
    with pytest.raises(CharacteriseError, match="gave no q_fall"):
        run.searched(pulse_job(), tmp_path)



# Hold windows

def hold_job():
    grid = grids.load()
    return decks.pair_job(grid, grid["corners"][0], "hold")


def windows(job, point, trial):
    """{edge: start of the window in which Q is judged, s} of one hold trial."""
    text = decks.analysis(job, point, trial)
    found = {}
    for line in text.splitlines():
        if line.startswith("meas tran worst_"):
            words = dict(word.split("=") for word in line.split() if "=" in word)
            found[line.split()[2].split("_")[1]] = float(words["from"])
    assert "{" not in text and set(found) == {"rise", "fall"}, text
    return found


# (CLK slew, D slew, trial in ns, the input whose ramp starts first)
@pytest.mark.parametrize("related, constrained, trial, first", [
    (2.5, 2.5, -1.0, "D"), (2.5, 2.5, 0.5, "CLK"), (2.5, 0.05, -1.8, "CLK"), (2.5, 0.05, -2.2, "D"),
    (0.05, 2.5, 1.0, "D"), (0.05, 2.5, 2.2, "CLK")])
def test_a_hold_is_judged_from_the_earlier_ramp(related, constrained, trial, first):
    job = hold_job()
    point = next(point for point in job.meta["points"] if point["point"] == (SLEWS[0].index(related), SLEWS[1].index(constrained)))
    found = windows(job, point, {"rise": trial, "fall": trial})
    for way, clock in job.meta["clocks"].items():
        starts = {"D": clock + (trial - constrained / 0.6 / 2) * 1e-9, "CLK": clock - related / 0.6 / 2 * 1e-9}
        print(f"{way}: D from {starts['D'] * 1e9:.4f} ns, CLK from {starts['CLK'] * 1e9:.4f} ns, judged from {found[way] * 1e9:.4f} ns")
        assert found[way] == pytest.approx(starts[first], abs=1e-12)
        assert found[way] < starts["D" if first == "CLK" else "CLK"]


def test_each_edge_of_a_hold_takes_its_own_trial():
    job = hold_job()
    point = job.meta["points"][-1]
    found = windows(job, point, {"rise": -2.0, "fall": -3.0})
    ahead = {way: job.meta["clocks"][way] - found[way] for way in found}
    print(f"windows start {ahead['rise'] * 1e9:.4f} and {ahead['fall'] * 1e9:.4f} ns ahead of the clocks")
    assert ahead["fall"] - ahead["rise"] == pytest.approx(1e-9, abs=1e-12)


def test_the_earliest_hold_window_lies_after_the_run_starts():
    job = hold_job()
    reach = job.meta["search"]["reach"]["hold"][0]
    found = windows(job, job.meta["points"][-1], {"rise": reach, "fall": reach})
    assert 0 < found["rise"] < job.meta["clocks"]["rise"] < found["fall"] < job.meta["clocks"]["fall"]


def test_other_searches_keep_their_analysis():
    job = pulse_job()
    assert decks.analysis(job, job.meta["points"][0], {"rise": 1.0, "fall": 1.0}) == job.meta["analysis"]


# The interactive ngspice session

RC = """rc probe
.param rr=1k
V1 a 0 pwl(0 0 1n 0 1.1n 1)
R1 a b {rr}
C1 b 0 1p
.end
"""


def test_a_session_runs_analyses_and_counts_them(tmp_path):
    with Session(RC, tmp_path / "run") as session:
        levels = []
        for resistance in ("1k", "2k"):
            output = session.send(f"alterparam rr={resistance}\nreset\ntran 10p 5n\nmeas tran level find v(b) at=2n\n"
                                  "echo RESULT level = $&level")
            levels.append(run.parse(output, "rc")[("level",)])
        assert session.transients == 2
    print(f"levels {levels}")
    assert levels[0] == pytest.approx(0.613, abs=0.01) and levels[1] < levels[0]
    assert "RESULT level" in (tmp_path / "run" / "ngspice.log").read_text()


def test_an_error_in_a_session_fails(tmp_path):
    with Session(RC, tmp_path / "run") as session:
        with pytest.raises(CharacteriseError, match="ngspice failed"):
            session.send("tran 10p 5n\necho RESULT level = $&nothing")


def test_a_session_whose_ngspice_stops_fails(tmp_path):
    with Session(RC, tmp_path / "run") as session:
        with pytest.raises(CharacteriseError, match="ngspice stopped"):
            session.send("quit")


def test_a_session_that_hangs_fails_after_its_patience(tmp_path):
    with Session(RC, tmp_path / "run", patience=1) as session:
        with pytest.raises(CharacteriseError, match="no answer in 1 s"):
            session.send("shell sleep 5")


@pytest.mark.parametrize("half, count", [(0.025, 1), (0.1, 3), (0.4, 5)])
def test_a_bracket_half_gives_its_bisection_steps(half, count):
    assert search.steps(half, 0.025) == count


@pytest.mark.parametrize("half", [0.0125, 0.15])
def test_a_bracket_half_off_the_powers_of_2_fails(half):
    with pytest.raises(CharacteriseError, match="not half the resolution"):
        search.steps(half, 0.025)
