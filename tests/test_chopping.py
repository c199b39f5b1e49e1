"""Chopping sequence rules and loop model"""

import itertools
import pathlib

import numpy as np
import pytest

from whitefloor import chopping

CASES = pathlib.Path(__file__).parent / "cases"
VIN = 0.01
GAIN = 100.0


def load(name):
    print(f"loading {name}")
    return chopping.load_sequence(CASES / name)


def failing_rules(sequence):
    return {rule for rule, states in chopping.check_rules(sequence).items() if states}


# Sequence of case S1

def test_case_s1_sequence_meets_rules_one_to_four():
    rules = chopping.check_rules(load("chopping_case_s1.yaml"))
    print(f"case S1: {rules}")
    assert all(rules[rule] == () for rule in (1, 2, 3, 4))


def test_case_s1_sequence_has_positive_feedback_in_states_two_and_four():
    sequence = load("chopping_case_s1.yaml")
    assert chopping.check_negative_feedback(sequence) == (2, 4)
    assert chopping.loop_coefficients(sequence[1]) == (1, 1)
    assert chopping.loop_coefficients(sequence[3]) == (1, 1)


@pytest.mark.parametrize("vin, rail", [(VIN, 3.3), (-VIN, -3.3)])
def test_case_s1_sequence_runs_to_a_rail(vin, rail):
    trace = chopping.simulate_loop(load("chopping_case_s1.yaml"), vin)
    outcome, value = chopping.loop_outcome(trace)
    print(f"case S1 at vin = {vin}: {outcome} {value}")
    assert outcome == "rail"
    assert value == rail


# Suggested fix

@pytest.mark.parametrize("name", ["chopping_fixed_polarity.yaml", "chopping_fixed_polarity.toml"])
def test_fixed_polarity_meets_all_rules(name):
    assert failing_rules(load(name)) == set()


@pytest.mark.parametrize("name", ["chopping_fixed_polarity.yaml", "chopping_fixed_polarity.toml"])
@pytest.mark.parametrize("vin", [VIN, -VIN])
@pytest.mark.parametrize("offsets", [(0.0, 0.0), (0.005, -0.003), (-0.003, 0.005)])
def test_fixed_polarity_settles_to_the_gain(name, vin, offsets):
    trace = chopping.simulate_loop(load(name), vin, offsets=offsets)
    outcome, value = chopping.loop_outcome(trace)
    print(f"{name} at vin = {vin}, offsets {offsets}: {outcome} {value}")
    assert outcome == "settled"
    assert value == pytest.approx(GAIN * vin, rel=1e-6)


# One rule broken at a time

@pytest.mark.parametrize(
    "name, failing",
    [
        ("chopping_input_polarity_change.yaml", {3: (1, 3)}),
        ("chopping_case_s1.yaml", {5: (2, 4)}),
        ("chopping_port_imbalance.yaml", {1: (1, 2, 3, 4), 3: (3, 4)}),
        ("chopping_offset_kept.yaml", {2: (1, 2, 3, 4), 3: (2, 3)}),
        ("chopping_demodulator_wrong.yaml", {4: (2, 3), 5: (2, 3)}),
    ],
)
def test_broken_sequence_fails_its_rule(name, failing):
    rules = chopping.check_rules(load(name))
    print(f"{name}: {rules}")
    assert {rule: states for rule, states in rules.items() if states} == failing


def every_sequence():
    for input_owner in itertools.product("ab", repeat=4):
        for polarities in itertools.product((1, -1), repeat=8):
            for demodulators in itertools.product((1, -1), repeat=4):
                states = []
                for number, owner in enumerate(input_owner):
                    ports = ("input", "feedback") if owner == "a" else ("feedback", "input")
                    states.append(
                        chopping.State(
                            a=chopping.Connection(ports[0], polarities[2 * number]),
                            b=chopping.Connection(ports[1], polarities[2 * number + 1]),
                            demodulator=demodulators[number],
                        )
                    )
                yield tuple(states)


def test_only_rules_three_and_five_can_fail_alone():
    print("enumerating all 65536 sequences")
    alone = set()
    passing = []
    for sequence in every_sequence():
        failing = failing_rules(sequence)
        if len(failing) == 1:
            alone |= failing
        if not failing:
            passing.append(sequence)
    print(f"rules that fail alone: {sorted(alone)}, sequences meeting all five: {len(passing)}")
    assert alone == {3, 5}
    assert len(passing) == 12
    for sequence in passing:
        polarities = {connection.polarity for state in sequence for connection in (state.a, state.b)}
        assert len(polarities) == 1


# Loop model limits

def test_loop_outcome_at_the_rail():
    inside = np.full(8, 3.3 - 1e-9)
    assert chopping.loop_outcome(inside)[0] == "settled"
    for position in (4, 7):
        for rail in (3.3, -3.3):
            trace = inside.copy()
            trace[position] = rail
            assert chopping.loop_outcome(trace) == ("rail", float(trace[-1]))
    early = inside.copy()
    early[3] = 3.3
    assert chopping.loop_outcome(early)[0] == "settled"


def test_loop_needs_a_cycle():
    with pytest.raises(ValueError, match="at least one cycle"):
        chopping.simulate_loop(load("chopping_fixed_polarity.yaml"), VIN, cycles=0)


# Garbled sequences

@pytest.mark.parametrize(
    "name, message",
    [
        ("chopping_garbled_three_states.yaml", "4 states, found 3"),
        ("chopping_garbled_port.yaml", "state 3 a: unknown port 'output'"),
        ("chopping_garbled_polarity.yaml", "state 2 b polarity must be"),
        ("chopping_garbled_shared_port.yaml", "state 4: both transconductors are on the feedback port"),
    ],
)
def test_garbled_file_raises(name, message):
    with pytest.raises(ValueError, match=message):
        load(name)


GOOD_STATE = {"a": ["input", 1], "b": ["feedback", 1], "demodulator": 1}


@pytest.mark.parametrize(
    "data, message",
    [
        (None, "needs a 'states' list"),
        ({"states": "four"}, "must be a list"),
        ({"states": [GOOD_STATE] * 5}, "found 5"),
        ({"states": [GOOD_STATE] * 3 + [{**GOOD_STATE, "b": ["feedback", True]}]}, "polarity must be"),
        ({"states": [GOOD_STATE] * 3 + [{**GOOD_STATE, "a": ["input", 1.0]}]}, "polarity must be"),
        ({"states": [GOOD_STATE] * 3 + [{**GOOD_STATE, "a": ["input", "+"]}]}, "polarity must be"),
        ({"states": [GOOD_STATE] * 3 + [{**GOOD_STATE, "demodulator": 2}]}, "demodulator must be"),
        ({"states": [GOOD_STATE] * 3 + [{**GOOD_STATE, "a": ["input"]}]}, r"must be \[port, polarity\]"),
        ({"states": [GOOD_STATE] * 3 + [{"a": ["input", 1], "b": ["feedback", 1]}]}, "missing keys"),
        ({"states": [GOOD_STATE] * 3 + [{**GOOD_STATE, "c": ["input", 1]}]}, "unknown keys"),
        ({"states": [GOOD_STATE] * 3 + [["input", 1]]}, "must be a mapping"),
    ],
)
def test_garbled_data_raises(data, message):
    print(f"garbled input, expecting: {message}")
    with pytest.raises(ValueError, match=message):
        chopping.parse_sequence(data)


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        chopping.load_sequence(tmp_path / "chopping_absent.yaml")


def test_unparsed_file_raises(tmp_path):
    path = tmp_path / "chopping_broken.yaml"
    path.write_text("states: [ {a: [input, +1]\n")
    with pytest.raises(ValueError, match="cannot read"):
        chopping.load_sequence(path)


# Command line

def test_rule_check_exit_codes():
    """The check exits with 1 on a sequence that breaks a rule and 0 on one that meets them all."""
    assert chopping.main([str(CASES / "chopping_case_s1.yaml")]) == 1
    assert chopping.main([str(CASES / "chopping_fixed_polarity.yaml")]) == 0
