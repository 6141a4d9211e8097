# pglatch sizing tests

import pytest
import yaml

from urlac import pglatch_sizing, sizing
from urlac.sizing import SizingError

CORNERS = ("typ_1p20V_3p30V_25C", "slow_1p08V_3p00V_125C")


def search(values=(0.4, 0.6), objective="slow_1p08V_3p00V_125C"):
    return {"values": list(values), "objective": objective, "nmos": "MN2"}


def measured(charges, delays, limit=(17.0, 19.0)):
    """{corner: {copy: figures}} with every corner alike: charges and delays by width, wplatch's charge as limit."""
    corner = {value: {"charge_rise": charge, "charge_fall": charge, "delay_rise": delays[value][0], "delay_fall": delays[value][1]}
              for value, charge in charges.items()}
    corner["wplatch"] = {"charge_rise": limit[0], "charge_fall": limit[1]}
    return {name: {copy: dict(figures) for copy, figures in corner.items()} for name in CORNERS}


# Choice

def test_a_pass_gate_just_past_wplatchs_d_capacitance_is_rejected():
    found = measured({0.4: 18.99, 0.6: 19.01}, {0.4: (520, 440), 0.6: (500, 430)})
    chosen, rejected = pglatch_sizing.judge(search(), found)
    print(f"chose {chosen}, rejected {rejected}")
    assert chosen == 0.4
    assert list(rejected) == [0.6] and "19.01 fF" in rejected[0.6] and "19.00 fF" in rejected[0.6]


def test_the_limit_is_wplatchs_worse_edge_at_each_corner():
    found = measured({0.4: 18.3, 0.6: 18.5}, {0.4: (520, 440), 0.6: (500, 430)}, limit=(19.0, 17.0))
    found["typ_1p20V_3p30V_25C"]["wplatch"] = {"charge_rise": 18.0, "charge_fall": 18.4}
    chosen, rejected = pglatch_sizing.judge(search(), found)
    print(f"chose {chosen}, rejected {rejected}")
    assert chosen == 0.4
    assert list(rejected) == [0.6] and "at typ_1p20V_3p30V_25C" in rejected[0.6] and "18.40 fF" in rejected[0.6]


@pytest.mark.parametrize("delays, chosen", [
    ({0.4: (520, 440), 0.6: (514, 436)}, 0.6),
    ({0.4: (514, 436), 0.6: (520, 440)}, 0.4),
    ({0.4: (430, 520), 0.6: (519, 300)}, 0.6),
])
def test_the_least_worst_delay_wins_in_either_order(delays, chosen):
    found = measured({0.4: 8.0, 0.6: 9.0}, delays)
    assert pglatch_sizing.judge(search(), found)[0] == chosen


def test_equal_delays_take_the_narrower_pass_gate():
    found = measured({0.6: 9.0, 0.4: 8.0}, {0.4: (514, 436), 0.6: (514, 436)})
    assert pglatch_sizing.judge(search((0.6, 0.4)), found)[0] == 0.4


def test_the_objective_reads_its_own_corner():
    found = measured({0.4: 8.0, 0.6: 9.0}, {0.4: (520, 440), 0.6: (514, 436)})
    found["typ_1p20V_3p30V_25C"][0.6]["delay_rise"] = 900
    assert pglatch_sizing.judge(search(objective="slow_1p08V_3p00V_125C"), found)[0] == 0.6
    assert pglatch_sizing.judge(search(objective="typ_1p20V_3p30V_25C"), found)[0] == 0.4


def test_no_pass_gate_within_the_limit_fails():
    found = measured({0.4: 20.0, 0.6: 21.0}, {0.4: (520, 440), 0.6: (514, 436)})
    with pytest.raises(SizingError, match="no pass gate holds the D-capacitance limit"):
        pglatch_sizing.judge(search(), found)


# Search file

def search_file(tmp_path, change):
    table = yaml.safe_load(sizing.SEARCH.read_text())
    change(table["pglatch"])
    path = tmp_path / "search.yaml"
    path.write_text(yaml.safe_dump(table, sort_keys=False))
    return path


def test_the_committed_search_file_loads():
    found = pglatch_sizing.load()
    print(f"pass gates {found['values']} at {', '.join(found['points'])}")
    assert found["objective"] in found["points"]
    assert {value: devices["MP2"]["w"] for value, devices in pglatch_sizing.candidates(found).items()} == \
        {value: pytest.approx(2 * value) for value in found["values"]}


@pytest.mark.parametrize("change, message", [
    (lambda entry: entry.pop("objective"), "pglatch.objective is missing"),
    (lambda entry: entry["search"].update(ratio=0), "pglatch.search.ratio is 0"),
    (lambda entry: entry["search"].update(values=[0.4, 0.4]), "must be distinct widths"),
    (lambda entry: entry["search"].update(values=[]), "holds no width"),
    (lambda entry: entry["search"].update(nmos="MN9"), "pglatch.search.nmos is 'MN9'"),
    (lambda entry: entry.update(corners=["nokit_corner"]), "corner nokit_corner is not in"),
    (lambda entry: entry["objective"].update(corner="ss_m40C"), "pglatch.objective.corner is 'ss_m40C'"),
    (lambda entry: entry.update(edge_ns="fast"), "pglatch.edge_ns is 'fast', not a number"),
    (lambda entry: entry.update(settle_ns=-1), "pglatch.settle_ns is -1"),
])
def test_a_garbled_search_file_fails(tmp_path, change, message):
    with pytest.raises(SizingError, match=message):
        pglatch_sizing.load(search_file(tmp_path, change))


# Runs

def test_a_run_that_prints_no_figure_fails(tmp_path, monkeypatch):
    found = pglatch_sizing.load()
    topologies = {"pglatch": sizing.read_schematic(sizing.CELLS / "pglatch.spice"),
                  "wplatch": sizing.read_schematic(sizing.CELLS / "wplatch.spice")}
    sized = pglatch_sizing.candidates(found)
    wplatch = sizing.devices(sizing.SIZING, "wplatch")
    printed = "\n".join(f"charge_rise_{index} = -1e-14\ncharge_fall_{index} = 1e-14\ndelay_rise_{index} = 5e-10\n"
                        f"delay_fall_{index} = 4e-10" for index in range(len(sized)))
    monkeypatch.setattr(sizing, "run", lambda deck, folder: printed)
    with pytest.raises(SizingError, match=f"printed no charge_rise_{len(sized)}"):
        pglatch_sizing.measure(found, topologies, sized, wplatch, "typ_1p20V_3p30V_25C", tmp_path)
    monkeypatch.setattr(sizing, "run", lambda deck, folder: printed + f"\ncharge_rise_{len(sized)} = -2e-14\ncharge_fall_{len(sized)} = 2e-14")
    results = pglatch_sizing.measure(found, topologies, sized, wplatch, "typ_1p20V_3p30V_25C", tmp_path)
    assert results["wplatch"]["charge_rise"] == pytest.approx(20e-15 / 3.3 * 1e15)
    assert results[found["values"][0]]["delay_rise"] == pytest.approx(500)


def test_the_deck_drives_each_clock_to_its_own_supply():
    found = pglatch_sizing.load()
    topologies = {"pglatch": sizing.read_schematic(sizing.CELLS / "pglatch.spice"),
                  "wplatch": sizing.read_schematic(sizing.CELLS / "wplatch.spice")}
    deck = pglatch_sizing.deck(found, topologies, pglatch_sizing.candidates(found), sizing.devices(sizing.SIZING, "wplatch"),
                               found["points"]["typ_1p20V_3p30V_25C"])
    assert "VCH clkh 0 3.3" in deck and "VCL clkl 0 1.2" in deck
    assert f"clkl q{len(found['values'])} vddh vddl 0 wplatch_sized" in deck
    assert all(f"clkh q{index} vddh vddl 0 pglatch_{index}" in deck for index in range(len(found["values"])))


# The committed sizing against the Liberty of the extracted cells

SLEWS = [0.05, 0.15, 0.4, 1.0, 2.5]
RAMP_SPAN = 0.6


def arc(library, cell, output, related):
    pin = library.one("cell", cell).one("pin", output)
    found = [timing for timing in pin.all("timing") if timing.attributes.get("related_pin") == related]
    assert len(found) == 1, f"{cell} {output} has {len(found)} arcs from {related}"
    return found[0]


def through_liberty(corner):
    """{edge: ps} from inv_1's input through D to Q into one inv_1, composed from the committed Liberty."""
    import sys
    sys.path.insert(0, str(sizing.ROOT / "benches"))
    import drivers
    from urlac.characterise import grids
    from urlac.characterise.read import read

    library = read(sizing.ROOT / "lib" / f"urlac_{corner}.lib")
    loads = grids.load()["cells"]
    d_pin = float(library.one("cell", "pglatch").one("pin", "D").attributes["capacitance"])
    a_pin = float(library.one("cell", "inv_1").one("pin", "A").attributes["capacitance"])
    slew = pglatch_sizing.load()["edge_ns"] * RAMP_SPAN
    found = {}
    for edge in ("rise", "fall"):
        driver = arc(library, "inv_1", "Y", "A")
        first = drivers.interpolate(SLEWS, loads["inv_1"]["load"], driver.table(f"cell_{edge}"), slew, d_pin)
        at_d = drivers.interpolate(SLEWS, loads["inv_1"]["load"], driver.table(f"{edge}_transition"), slew, d_pin)
        second = drivers.interpolate(SLEWS, loads["pglatch"]["load"], arc(library, "pglatch", "Q", "D").table(f"cell_{edge}"), at_d, a_pin)
        found[edge] = (first + second) * 1e3
    return found


def test_the_sizings_delay_agrees_with_the_liberty_edge_by_edge():
    committed = yaml.safe_load(sizing.SIZING.read_text())["pglatch"]
    search = pglatch_sizing.load()
    chosen = committed["devices"][search["nmos"]]["w"]
    rise, fall = committed["delay_ps"][chosen]
    composed = through_liberty(search["objective"])
    print(f"MN2 {chosen:g} um at {search['objective']}: sizing {rise} / {fall} ps, Liberty {composed['rise']:.0f} / {composed['fall']:.0f} ps")
    assert rise == pytest.approx(composed["rise"], rel=0.10)
    assert fall == pytest.approx(composed["fall"], rel=0.10)


def test_the_sizings_d_capacitance_agrees_with_the_liberty():
    from urlac.characterise.read import read
    committed = yaml.safe_load(sizing.SIZING.read_text())["pglatch"]["d_capacitance_ff"]
    for corner, figures in committed.items():
        library = read(sizing.ROOT / "lib" / f"urlac_{corner}.lib")
        for cell in ("pglatch", "wplatch"):
            stated = float(library.one("cell", cell).one("pin", "D").attributes["capacitance"]) * 1e3
            print(f"{corner} {cell}: sizing {max(figures[cell]):.2f} fF, Liberty {stated:.2f} fF")
            assert max(figures[cell]) == pytest.approx(stated, rel=0.10)
