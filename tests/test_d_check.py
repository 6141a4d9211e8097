# wplatch D-pin check tests

import re
from pathlib import Path

import pytest

from block import d_check

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
LIBERTY = d_check.committed_liberty(d_check.RULES)


def check(capsys, *arguments):
    """(exit status, printed lines) of one run of the check."""
    status = d_check.main([str(argument) for argument in arguments])
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    return status, lines


def inv_1_bound():
    """inv_1 Y's max_fanout in lib/, which must be the same at every corner."""
    bounds = {path.name: d_check.max_fanout(path, "inv_1", "Y") for path in LIBERTY}
    print(f"inv_1 Y max_fanout: {bounds}")
    assert len(set(bounds.values())) == 1, f"inv_1 Y has different max_fanout at different corners: {bounds}"
    return int(next(iter(bounds.values())))


def d_pins_by_driver(path):
    """{inv_1 instance: wplatch D pins on the net that its Y drives} of a planted netlist."""
    instances = []
    for cell, name, connections in re.findall(r"^\s*(\w+)\s+(\w+)\s*\(([^;]*)\);", path.read_text(), re.MULTILINE):
        instances.append((cell, name, dict(re.findall(r"\.(\w+)\(([^)]*)\)", connections))))
    drivers = {ports["Y"]: name for cell, name, ports in instances if cell == "inv_1"}
    pins = dict.fromkeys(drivers.values(), 0)
    for cell, _, ports in instances:
        if cell == "wplatch" and ports["D"] in drivers:
            pins[drivers[ports["D"]]] += 1
    return pins


def refused(message, function, *arguments):
    """Call a function of the check, which must raise a CheckError that matches message."""
    with pytest.raises(d_check.CheckError, match=message) as caught:
        function(*arguments)
    print(f"refused: {caught.value}")


# Planted netlists

@pytest.mark.parametrize("case, past", [("d_past_bound.v", 1), ("d_at_bound.v", 0)])
def test_case_holds_its_pins_on_one_driver(case, past):
    bound = inv_1_bound()
    pins = d_pins_by_driver(CASES / case)
    print(f"{case}: {pins}")
    assert max(pins.values()) == bound + past, f"{case} must put {bound + past} D pins on one inv_1; write it again"


PLANTED = [
    ("d_past_bound.v", "pin drive_0/Y has fanout {past}, past its limit {bound}"),
    ("d_from_port.v", "port d[1] has fanout 1, past its limit 0"),
    ("d_from_q.v", "pin latch_0/Q has fanout 1, past its limit 0"),
]


@pytest.mark.parametrize("case, message", PLANTED)
def test_planted_netlist_fails(tmp_path, capsys, case, message):
    bound = inv_1_bound()
    expected = message.format(past=bound + 1, bound=bound)
    status, lines = check(capsys, "--netlist", CASES / case, "--out", tmp_path)
    assert status == 1
    assert lines[-1].startswith(f"d_check: FAIL {d_check.corner(LIBERTY[0])}: {expected}")
    for path in LIBERTY:
        assert f"d_check: {d_check.corner(path)}: {expected}" in lines

    # Nothing but the planted driver may fail
    assert len([line for line in lines if "past its limit" in line]) == len(LIBERTY) + 1


def test_driver_at_its_bound_passes(tmp_path, capsys):
    status, lines = check(capsys, "--netlist", CASES / "d_at_bound.v", "--out", tmp_path)
    assert status == 0
    assert lines[-1] == f"d_check: PASS no max_fanout violator at {len(LIBERTY)} corners"


def test_missing_netlist_fails(tmp_path, capsys):
    status, lines = check(capsys, "--netlist", tmp_path / "none.v", "--out", tmp_path)
    assert status == 1
    assert lines[-1] == f"d_check: FAIL there is no netlist {tmp_path / 'none.v'}"


def test_missing_liberty_fails(tmp_path, capsys):
    status, lines = check(capsys, "--netlist", CASES / "d_at_bound.v", "--liberty", tmp_path / "none.lib", "--out", tmp_path)
    assert status == 1
    assert lines[-1] == f"d_check: FAIL there is no Liberty {tmp_path / 'none.lib'}"


@pytest.mark.parametrize("old, new, message", [
    ("fanout_load : 0;", "", "gives inv_1 A no fanout_load and has no default_fanout_load"),
    ("fanout_load : 0;", "fanout_load : 1;", "inv_1 A has a fanout_load of 1, but must have 0"),
    ("fanout_load : 1;", "fanout_load : 2;", "wplatch D has a fanout_load of 2"),
    ("max_fanout : 0;", "", "gives tiehl HI no max_fanout"),
])
def test_liberty_without_the_fanout_attributes_fails(tmp_path, old, new, message):
    text = LIBERTY[0].read_text()
    assert old in text
    path = tmp_path / LIBERTY[0].name
    path.write_text(text.replace(old, new, 1))
    refused(re.escape(message), d_check.check_liberty, path)


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / LIBERTY[0].name
    path.write_text(LIBERTY[0].read_text()[:5000])
    refused("can't be read as Liberty", d_check.check_liberty, path)


# Violator report

@pytest.fixture(scope="module")
def report(tmp_path_factory):
    """sta's output on the past-bound case, which holds at least one violator with any Liberty."""
    log = tmp_path_factory.mktemp("fanout") / "fanout.log"
    text = d_check.fanout_report(LIBERTY[0], CASES / "d_past_bound.v", log)
    print(text)
    assert d_check.violators(text)
    return text


GARBLED = [
    ("(VIOLATED)", "(VIOLATD)", "a line that the check does not understand"),
    ("Limit Fanout", "Limit Fan-out", "where ^Pin"),
    ("max fanout", "max fan out", "where ^max fanout$"),
    ("fanout: end", "fanout: stop", "has no section of max_fanout violators"),
]


@pytest.mark.parametrize("old, new, message", GARBLED)
def test_garbled_report_fails(report, old, new, message):
    assert old in report
    refused(re.escape(message), d_check.violators, report.replace(old, new, 1))


@pytest.mark.parametrize("before", [d_check.BEGIN, d_check.END, None])
def test_unknown_line_fails(report, before):
    # Plant the warning that a cell missing from the Liberty gives, before a mark or at the end
    planted = "Warning 199: bank.v line 9, module tap not found for instance tap_0.\n"
    index = report.index(before) if before else len(report)
    refused("does not understand", d_check.violators, report[:index] + planted + report[index:])


def damaged_netlist(tmp_path, old, new):
    text = (CASES / "d_at_bound.v").read_text()
    assert old in text
    path = tmp_path / "bank.v"
    path.write_text(text.replace(old, new))
    return path


def test_sta_error_fails(tmp_path):
    netlist = damaged_netlist(tmp_path, "(.A(d[0]), .Y(written[0]));", "(.A(d[0]), .Y(written[0]))")
    refused(r"sta failed with exit status 1: Error: .*syntax error", d_check.fanout_report, LIBERTY[0], netlist, tmp_path / "fanout.log")


@pytest.mark.parametrize("old, new, message", [
    ("endmodule", "  tap tap_0 ();\nendmodule", "does not link against"),
    (".Y(written[0])", ".Z(written[0])", "instance drive_0 port Z not found"),
])
def test_netlist_unlike_the_liberty_fails(tmp_path, old, new, message):
    netlist = damaged_netlist(tmp_path, old, new)
    refused(message, lambda: d_check.violators(d_check.fanout_report(LIBERTY[0], netlist, tmp_path / "fanout.log")))


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    refused("sta is not on the PATH", d_check.fanout_report, LIBERTY[0], CASES / "d_at_bound.v", tmp_path / "fanout.log")


def test_report_without_violators_is_empty():
    assert d_check.violators(f"{d_check.BEGIN}lib/x.lib\n{d_check.END}\n") == []


# D-net wire

def rules(tmp_path, old, new):
    path = tmp_path / "characterise.yaml"
    text = d_check.RULES.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def spef_nets(path):
    per_pin = {net: total / pins for net, (total, pins) in d_check.read_spef(path).items()}
    print(f"{path.name}: {per_pin}")
    return per_pin


def test_wire_cases_sit_at_and_just_past_the_bound():
    bound = d_check.wire_bound(d_check.RULES)
    assert spef_nets(CASES / "wire_at_limit.spef")["written[0]"] == bound
    assert bound < spef_nets(CASES / "wire_past_limit.spef")["written[0]"] <= bound * 101 / 100


def test_wire_at_the_bound_passes(capsys):
    status, lines = check(capsys, "--spef", CASES / "wire_at_limit.spef")
    assert status == 0
    assert lines[-1] == "d_check: PASS largest wire 5.000 fF per D pin on written[0]"


def test_wire_past_the_bound_fails(capsys):
    status, lines = check(capsys, "--spef", CASES / "wire_past_limit.spef")
    assert status == 1
    assert lines[-1] == "d_check: FAIL written[0] has 5.005 fF of wire per D pin (2 D pins), past d_bound.wire of 5.000 fF"


def test_garbled_spef_fails(capsys):
    status, lines = check(capsys, "--spef", CASES / "wire_garbled.spef")
    assert status == 1
    assert lines[-1] == f"d_check: FAIL {CASES / 'wire_garbled.spef'} line 42: '0.01O0' is not a number"


@pytest.mark.parametrize("old, new, message", [
    ("*I *8:D I", "*I *18:D I", "*18 is not in the name map"),
    ("*C_UNIT 1 PF\n", "", "has no *C_UNIT"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 KF", "the capacitance unit '1 KF' is not understood"),
    ("*I *8:D I *D wplatch", "*I *8:D I", "*8:D names no cell (*D)"),
])
def test_damaged_spef_fails(tmp_path, capsys, old, new, message):
    text = (CASES / "wire_at_limit.spef").read_text()
    assert old in text
    damaged = tmp_path / "damaged.spef"
    damaged.write_text(text.replace(old, new))
    status, lines = check(capsys, "--spef", damaged)
    assert status == 1
    assert lines[-1].startswith("d_check: FAIL ") and message in lines[-1]


def test_cut_spef_fails(tmp_path, capsys):
    text = (CASES / "wire_at_limit.spef").read_text()
    cut = tmp_path / "cut.spef"
    cut.write_text(text[:text.index("*RES", text.index("*D_NET *3"))])
    status, lines = check(capsys, "--spef", cut)
    assert status == 1
    assert lines[-1] == f"d_check: FAIL {cut} ends inside its *CAP section"


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_wire_per_pin_is_found_in_either_order(tmp_path, capsys, reverse):
    # written[0] has the larger total, written[1] the larger wire per D pin
    head, *nets = re.split(r"(?m)^(?=\*D_NET )", (CASES / "two_d_nets.spef").read_text())
    nets = [net.rstrip() + "\n\n" for net in nets]
    spef = tmp_path / "two_d_nets.spef"
    spef.write_text(head + "".join(reversed(nets) if reverse else nets))
    status, lines = check(capsys, "--spef", spef)
    assert status == 0
    assert lines[-1] == "d_check: PASS largest wire 4.800 fF per D pin on written[1]"

    # Lower the bound between the two nets, so that only written[1] fails
    status, lines = check(capsys, "--spef", spef, "--rules", rules(tmp_path, "wire: 0.005", "wire: 0.0046"))
    assert status == 1
    assert lines[-1] == "d_check: FAIL written[1] has 4.800 fF of wire per D pin (1 D pin), past d_bound.wire of 4.600 fF"


@pytest.mark.parametrize("old, new, message", [
    ("  wire: 0.005\n", "", "has no d_bound.wire"),
    ("wire: 0.005", "wire: five", "d_bound.wire in {rules} is 'five', not a capacitance in pF"),
    ("wire: 0.005", "wire: -0.005", "is -0.005, not a capacitance in pF"),
])
def test_bad_wire_bound_fails(tmp_path, capsys, old, new, message):
    path = rules(tmp_path, old, new)
    status, lines = check(capsys, "--spef", CASES / "wire_at_limit.spef", "--rules", path)
    assert status == 1
    assert lines[-1].startswith("d_check: FAIL ") and message.format(rules=path) in lines[-1]


# Routed bank

def test_unknown_kit_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    status, lines = check(capsys, "--out", tmp_path)
    assert status == 1
    assert lines[-1].startswith("d_check: FAIL there is no OpenRCX rules file ") and "/nokit/" in lines[-1]


def test_missing_odb_fails(tmp_path, capsys):
    status, lines = check(capsys, "--odb", tmp_path / "none.odb", "--out", tmp_path)
    assert status == 1
    assert lines[-1] == f"d_check: FAIL there is no routed bank {tmp_path / 'none.odb'}; run make block"


def test_routed_bank_passes(tmp_path, capsys):
    status, lines = check(capsys, "--out", tmp_path)
    assert status == 0, lines[-1]
    assert lines[-1].startswith(f"d_check: PASS no max_fanout violator at {len(LIBERTY)} corners, largest wire ")
    assert (tmp_path / "bank.v").is_file() and (tmp_path / "bank.spef").is_file()
