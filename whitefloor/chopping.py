"""Chopping and port-swapping sequence"""

import argparse
import dataclasses
import pathlib
import sys

import numpy as np
import yaml

STATES_PER_CYCLE = 4
PORTS = ("input", "feedback")
TRANSCONDUCTORS = ("a", "b")

# GmA and GmB are summed as +A - B ahead of the one demodulator.
SUM_SIGN = {"a": 1, "b": -1}

RULES = {
    1: "each transconductor half the cycle on each port",
    2: "each transconductor's offset demodulated to zero average",
    3: "polarity changes only on the feedback port, input handed over at the same polarity",
    4: "demodulator follows the net sign of the input-port current",
    5: "demodulated loop signal is Vin - Vfb in every state",
}


@dataclasses.dataclass(frozen=True)
class Connection:
    port: str
    polarity: int


@dataclasses.dataclass(frozen=True)
class State:
    a: Connection
    b: Connection
    demodulator: int

    def connection(self, name):
        return getattr(self, name)

    def on_port(self, port):
        """Return the name of the transconductor on a port."""
        return next(name for name in TRANSCONDUCTORS if self.connection(name).port == port)


def _sign(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value not in (1, -1):
        raise ValueError(f"{what} must be +1 or -1, not {value!r}")
    return value


def _connection(value, what):
    if not isinstance(value, (list, tuple)) or len(value) != 2:
        raise ValueError(f"{what} must be [port, polarity], not {value!r}")
    port, polarity = value
    if port not in PORTS:
        raise ValueError(f"{what}: unknown port {port!r}, expected one of {PORTS}")
    return Connection(port, _sign(polarity, f"{what} polarity"))


def parse_sequence(data, source="sequence"):
    """Build a four-state sequence from parsed YAML or TOML data."""
    if not isinstance(data, dict) or "states" not in data:
        raise ValueError(f"{source}: a sequence needs a 'states' list")
    states = data["states"]
    if not isinstance(states, list):
        raise ValueError(f"{source}: 'states' must be a list, not {states!r}")
    if len(states) != STATES_PER_CYCLE:
        raise ValueError(f"{source}: a cycle has {STATES_PER_CYCLE} states, found {len(states)}")
    sequence = []
    for number, entry in enumerate(states, start=1):
        what = f"{source}: state {number}"
        if not isinstance(entry, dict):
            raise ValueError(f"{what} must be a mapping with a, b and demodulator")
        unknown = set(entry) - {"a", "b", "demodulator"}
        missing = {"a", "b", "demodulator"} - set(entry)
        if unknown or missing:
            raise ValueError(f"{what}: missing keys {sorted(missing)}, unknown keys {sorted(unknown)}")
        state = State(
            a=_connection(entry["a"], f"{what} a"),
            b=_connection(entry["b"], f"{what} b"),
            demodulator=_sign(entry["demodulator"], f"{what} demodulator"),
        )
        if state.a.port == state.b.port:
            raise ValueError(f"{what}: both transconductors are on the {state.a.port} port")
        sequence.append(state)
    return tuple(sequence)


def load_sequence(path):
    """Read a sequence from a YAML or TOML file."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
        if path.suffix == ".toml":
            import tomllib

            data = tomllib.loads(text)
        else:
            data = yaml.safe_load(text)
    except (OSError, ValueError, yaml.YAMLError) as error:
        raise ValueError(f"{path}: cannot read the sequence: {error}") from error
    return parse_sequence(data, source=str(path))


def loop_coefficients(state):
    """Return the demodulated weights of Vin and Vfb in one state."""
    weights = {}
    for name in TRANSCONDUCTORS:
        connection = state.connection(name)
        weights[connection.port] = state.demodulator * SUM_SIGN[name] * connection.polarity
    return weights["input"], weights["feedback"]


# Rule checks
#
# Each check returns the numbers (1 to 4) of the states that fail. A rule about
# the whole cycle names every state when it fails.

def check_port_balance(sequence):
    for name in TRANSCONDUCTORS:
        on_input = sum(state.connection(name).port == "input" for state in sequence)
        if 2 * on_input != len(sequence):
            return tuple(range(1, len(sequence) + 1))
    return ()


def check_offset_demodulation(sequence):
    for name in TRANSCONDUCTORS:
        if sum(state.demodulator * SUM_SIGN[name] for state in sequence) != 0:
            return tuple(range(1, len(sequence) + 1))
    return ()


def check_polarity_changes(sequence):
    """Fail a state in which a transconductor on the input port has a new polarity.

    A transconductor that leaves the input port may take its new polarity in the
    same edge, because only the feedback port recharges it. A transconductor
    that takes over the input must keep the polarity at which the feedback port
    charged it.
    """
    failing = []
    for number, state in enumerate(sequence, start=1):
        previous = sequence[number - 2]
        handed_to = state.on_port("input")
        changed = state.connection(handed_to).polarity != previous.connection(handed_to).polarity
        if changed:
            failing.append(number)
    return tuple(failing)


def check_demodulator(sequence):
    failing = []
    for number, state in enumerate(sequence, start=1):
        name = state.on_port("input")
        if state.demodulator != SUM_SIGN[name] * state.connection(name).polarity:
            failing.append(number)
    return tuple(failing)


def check_negative_feedback(sequence):
    return tuple(
        number
        for number, state in enumerate(sequence, start=1)
        if loop_coefficients(state) != (1, -1)
    )


CHECKS = {
    1: check_port_balance,
    2: check_offset_demodulation,
    3: check_polarity_changes,
    4: check_demodulator,
    5: check_negative_feedback,
}


def check_rules(sequence):
    """Return the failing states of every rule."""
    return {rule: check(sequence) for rule, check in CHECKS.items()}


# Loop simulation

def simulate_loop(
    sequence,
    vin,
    cycles=200,
    integrator_gain=2.0,
    divider_gain=100.0,
    rail=3.3,
    offsets=(0.0, 0.0),
    transconductances=(1.0, 1.0),
):
    """Return the differential output at the end of every state.

    The integrator adds integrator_gain times the demodulated summed current
    (in units of one transconductance times one volt) in each state, and the
    output clips at plus or minus rail.
    """
    if cycles < 1:
        raise ValueError(f"the simulation needs at least one cycle, not {cycles}")
    offset = dict(zip(TRANSCONDUCTORS, offsets))
    transconductance = dict(zip(TRANSCONDUCTORS, transconductances))
    output = 0.0
    trace = np.empty(cycles * len(sequence))
    for step in range(trace.size):
        state = sequence[step % len(sequence)]
        port_voltage = {"input": vin, "feedback": output / divider_gain}
        current = 0.0
        for name in TRANSCONDUCTORS:
            connection = state.connection(name)
            gate = connection.polarity * port_voltage[connection.port] + offset[name]
            current += SUM_SIGN[name] * transconductance[name] * gate
        output = float(np.clip(output + integrator_gain * state.demodulator * current, -rail, rail))
        trace[step] = output
    return trace


def loop_outcome(trace, rail=3.3, states_per_cycle=STATES_PER_CYCLE):
    """Return ('rail', value) if the last cycle touches a rail, else ('settled', cycle mean)."""
    last = trace[-states_per_cycle:]
    if np.any(np.abs(last) >= rail):
        return "rail", float(last[-1])
    return "settled", float(np.mean(last))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check chopping sequences and run the loop model.")
    parser.add_argument("sequences", nargs="+", help="YAML or TOML sequence files")
    parser.add_argument("--vin", type=float, default=0.01, help="differential input in volts")
    args = parser.parse_args(argv)
    status = 0
    for path in args.sequences:
        print(f"sequence {path}")
        try:
            sequence = load_sequence(path)
        except ValueError as error:
            print(f"  error: {error}")
            status = 2
            continue
        for rule, failing in check_rules(sequence).items():
            verdict = "pass" if not failing else f"fail in states {', '.join(map(str, failing))}"
            print(f"  rule {rule} ({RULES[rule]}): {verdict}")
            if failing:
                status = max(status, 1)
        outcome, value = loop_outcome(simulate_loop(sequence, args.vin))
        print(f"  loop at vin = {args.vin} V: {outcome}, output {value:.6f} V")
    return status


if __name__ == "__main__":
    sys.exit(main())
