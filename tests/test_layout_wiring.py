"""Wiring capacitance of matched nets"""

import math
import pathlib

import pytest

from whitefloor import spice
from whitefloor.layout import wiring

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases"
EXTRACTED = ROOT / "build" / "extracted" / "icfia_gm.spice"
RUNS = ROOT / "build" / "wiring" / "test"
CELL = "icfia_gm"
PAIRS = {"input": ("INP", "INN"), "nmos_drains": ("ONP", "ONN"), "pmos_drains": ("OPP", "OPN")}
ROW_MAX_PCT = 2.0


def figures(case):
    print(f"reading {case}")
    return wiring.balance(CASES / case, CELL, PAIRS)


# Hand-written netlists

def test_capacitors_sum_over_the_pieces_of_each_net():
    result = figures("wiring_inn_larger.spice")
    print(result)
    expected = {"inp_ff": 10.0, "inn_ff": 10.201, "onp_ff": 5.0, "onn_ff": 5.5, "opp_ff": 5.1, "opn_ff": 5.0}
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, rel=1e-12), name


def test_mismatch_just_past_the_row_reads_past_it_in_percent_of_the_smaller_net():
    result = figures("wiring_inn_larger.spice")
    print(f"input {result['input_pct']:.4f}%")
    assert result["input_pct"] == pytest.approx(2.01, rel=1e-9)
    assert result["input_pct"] > ROW_MAX_PCT
    assert result["nmos_drains_pct"] == pytest.approx(10.0, rel=1e-9)
    assert result["pmos_drains_pct"] == pytest.approx(2.0, rel=1e-9)


def test_mismatch_just_inside_the_row_reads_inside_it():
    result = figures("wiring_just_inside.spice")
    print(result)
    assert result["input_pct"] == pytest.approx(1.99, rel=1e-9)
    assert result["input_pct"] <= ROW_MAX_PCT
    assert result["nmos_drains_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["pmos_drains_pct"] == pytest.approx(0.0, abs=1e-9)


def test_either_net_of_a_pair_may_be_the_larger():
    first = figures("wiring_inn_larger.spice")
    second = figures("wiring_inp_larger.spice")
    for name in ("input_pct", "nmos_drains_pct", "pmos_drains_pct"):
        print(f"{name}: {first[name]:.4f} and {second[name]:.4f}")
        assert first[name] == pytest.approx(second[name], rel=1e-9)
    assert (second["inp_ff"], second["inn_ff"]) == pytest.approx((first["inn_ff"], first["inp_ff"]), rel=1e-12)


def test_capacitor_inside_one_net_loads_it_with_nothing():
    capacitors = wiring.read_capacitors(CASES / "wiring_inn_larger.spice", CELL)
    totals, inside = wiring.net_totals(capacitors)
    print(f"{inside} capacitor inside one net, totals {totals}")
    assert inside == 1
    assert totals["INP"] == pytest.approx(10e-15, rel=1e-12)


@pytest.mark.parametrize("text,value", [
    ("2.5e-15", 2.5e-15), ("2.5f", 2.5e-15), ("2.5fF", 2.5e-15), ("0.0025p", 2.5e-15), ("2.5F", 2.5e-15),
    ("1meg", 1e6), ("3m", 3e-3), ("7", 7.0), (".5n", 0.5e-9),
    ("2.5x", None), ("f", None), ("", None), ("1e", None), ("c=1f", None),
])
def test_spice_numbers(text, value):
    result = wiring.spice_number(text)
    if value is None:
        assert result is None
    else:
        assert result == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("case,message", [
    ("wiring_missing_net.spice", "no capacitor of icfia_gm touches net ONN"),
    ("wiring_garbled_value.spice", r"wiring_garbled_value.spice:17: unparsed capacitor value"),
    ("wiring_short_line.spice", r"wiring_short_line.spice:17: a capacitor needs two nodes and one value"),
    ("wiring_negative.spice", r"wiring_negative.spice:18: negative capacitor"),
    ("wiring_no_ends.spice", r"has no \.ends"),
    ("wiring_other_cell.spice", r"no \.subckt icfia_gm"),
    ("wiring_no_capacitors.spice", "holds no capacitor"),
])
def test_missing_or_garbled_netlist_fails(case, message):
    with pytest.raises(wiring.WiringError, match=message):
        figures(case)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="cannot read the netlist"):
        wiring.balance(tmp_path / "icfia_gm.spice", CELL, PAIRS)


# Command line

def command(case):
    return [str(CASES / case), "--cell", CELL] + [arg for name, (a, b) in PAIRS.items() for arg in ("--pair", f"{name}={a},{b}")]


def test_command_prints_one_figure_a_line(capsys):
    assert wiring.main(command("wiring_inn_larger.spice")) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    printed = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    print(printed)
    assert sorted(printed) == sorted(figures("wiring_inn_larger.spice"))
    assert printed["input_pct"] == pytest.approx(2.01, abs=1e-4)


@pytest.mark.parametrize("case", ["wiring_missing_net.spice", "wiring_garbled_value.spice", "wiring_other_cell.spice"])
def test_command_on_a_netlist_it_cannot_read_exits_non_zero_and_prints_no_figure(case, capsys):
    assert wiring.main(command(case)) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "wiring: FAIL" in captured.err


@pytest.mark.parametrize("pair", ["input=INP", "input=INP,INP", "Input=INP,INN", "input=INP,INN,ONP", "=INP,INN"])
def test_garbled_pair_is_refused(pair):
    with pytest.raises(SystemExit):
        wiring.main([str(CASES / "wiring_inn_larger.spice"), "--cell", CELL, "--pair", pair])


# Second simulation on the extracted cell

def ngspice_deck(text, net):
    """Return a deck that drives one net of the extracted cell at AC with every other net grounded.

    Devices are left out, so the deck sees only the extracted wiring.
    """
    lines = [f"* wiring capacitance of {net}"]
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and fields[1] == CELL:
            inside = True
            continue
        if fields[0].lower() == ".ends":
            inside = False
        if not inside or fields[0][0] not in "CcRr":
            continue
        nodes = [node if node.split("__")[0] == net else "0" for node in fields[1:3]]
        if nodes == ["0", "0"]:
            continue
        lines.append(f"{fields[0]} {nodes[0]} {nodes[1]} {fields[3]}")
    lines += [
        f"Vdrive {net} 0 dc 0 ac 1",
        ".control",
        "ac lin 1 1k 1k",
        "let cap = -imag(i(Vdrive)) / (2 * pi * 1k)",
        "echo wiring begin",
        "echo cap $&cap",
        "echo wiring end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def test_totals_agree_with_ngspice_on_the_extracted_cell():
    if not EXTRACTED.is_file():
        pytest.fail(f"{spice.relative(EXTRACTED)} is missing, write it with make extract")
    text = EXTRACTED.read_text()
    result = wiring.balance(EXTRACTED, CELL, PAIRS)
    for net in [net for pair in PAIRS.values() for net in pair]:
        job = spice.Job(name=f"wiring {net}", bench="wiring", deck=ngspice_deck(text, net), folder=RUNS / net, kinds=("cap",), points=1)
        simulated = spice.run(job).records["cap"][0][0] * 1e15
        summed = result[f"{net.lower()}_ff"]
        print(f"{net}: {summed:.4f} fF summed, {simulated:.4f} fF from ngspice")
        assert math.isfinite(simulated) and simulated > 0
        assert simulated == pytest.approx(summed, rel=1e-3)
