"""Matched pairs of make agreement"""

import pathlib

import pytest

from whitefloor.agreement import check, offset, operating

DEVICE = "nfet_g5v0d10v5"
ROOT = pathlib.Path(__file__).resolve().parent.parent


def point(name, drain, gate, source, body=None, device=DEVICE, length_um=1.0, corner="tt", common_mode=3.3):
    instance = operating.Instance(0, name, device, 5.0, length_um, "d", "g", "s", "b", 1)
    return operating.OperatingPoint(instance, corner, common_mode, drain, gate, source, source if body is None else body, 1e-6, -1e-6, 1e-5, 1e-7)


class Run:
    """Operating points of one corner and common mode, as a result gives them."""

    corners = ["tt"]

    def __init__(self, points):
        self.points = {item.instance.name: item for item in points}

    def operating_points(self, corner, common_mode):
        return self.points


DESIGN = {"matched_pairs": {"nmos_pair": {"a": "XMNA", "b": "XMNB", "common_mode_v": 3.3}}}


def test_pair_entry_takes_fingers_and_nodes_from_the_operating_point(tmp_path):
    points = [point(f"XMNA{i}", 2.9, 3.3, 2.55) for i in range(3)] + [point(f"XMNB{i}", 2.8, 3.3, 2.55) for i in range(2)]
    points.append(point("XMNAX", 0.0, 0.0, 0.0))
    entries = check.pair_entries(Run(points), DESIGN)
    print(entries)
    assert len(entries) == 1
    entry = entries[0]
    assert (entry["fingers_a"], entry["fingers_b"]) == (3, 2)
    assert (entry["gate_a_v"], entry["drain_a_v"], entry["drain_b_v"], entry["source_v"], entry["body_v"]) == (3.3, 2.9, 2.8, 2.55, 2.55)
    pairs = offset.read_pairs(check.write_pairs(tmp_path / "pairs.toml", entries, "icfia_gm"))
    assert (pairs[0].name, pairs[0].corner, pairs[0].fingers_a) == ("nmos_pair", "tt", 3)


@pytest.mark.parametrize("points, message", [
    ([point("XMNA0", 2.9, 3.3, 2.55)], "no instance XMNBN"),
    ([point("XMNA0", 2.9, 3.3, 2.55), point("XMNA1", 2.8, 3.3, 2.55), point("XMNB0", 2.9, 3.3, 2.55)], "XMNA1 sits on other nodes"),
    ([point("XMNA0", 2.9, 3.3, 2.55), point("XMNB0", 2.9, 3.3, 2.55, length_um=4.0)], "differ in device or geometry"),
    ([point("XMNA0", 2.9, 3.3, 2.55), point("XMNA1", 2.9, 3.3, 2.55, length_um=4.0), point("XMNB0", 2.9, 3.3, 2.55)], "XMNA1 has another device"),
    ([point("XMNA0", 2.9, 3.3, 2.55), point("XMNB0", 2.9, 3.3, 2.50)], "do not share their source"),
])
def test_pair_that_the_netlist_does_not_give_fails(points, message):
    with pytest.raises(check.PairError, match=message):
        check.pair_entries(Run(points), DESIGN)


def test_design_without_matched_pairs_fails(tmp_path, capsys):
    design = tmp_path / "cell.yaml"
    design.write_text("cell: icfia_gm\nports: [VDD]\ngroups: {}\nbias_current_ua: 1.0\nswitch_reference_v: 1.65\nbench: {folding_n_v: 2.9, folding_p_v: 0.4}\n")
    assert check.main(["--design", str(design), "--netlist", str(tmp_path / "missing.spice"), "--out", str(tmp_path / "out")]) == 2
    message = capsys.readouterr().err
    print(message)
    assert "agreement: error" in message


@pytest.fixture(scope="module")
def sized_operating_points(tmp_path_factory):
    """Run the operating points of the sized cell once for the whole-check tests."""
    return operating.run(
        ROOT / "build" / "icfia" / "design.json", ROOT / "build" / "netlist" / "icfia_gm.spice",
        run_dir=tmp_path_factory.mktemp("operating"), workers=2, cell="icfia_gm",
    )


def test_missing_offset_file_fails_the_whole_check(tmp_path, capsys, monkeypatch, sized_operating_points):
    monkeypatch.setattr(operating, "run", lambda *args, **kwargs: sized_operating_points)
    arguments = [
        "--design", str(ROOT / "build" / "icfia" / "design.json"),
        "--netlist", str(ROOT / "build" / "netlist" / "icfia_gm.spice"),
        "--out", str(tmp_path / "out"),
        "--offset-file", str(tmp_path / "missing.toml"),
        "--workers", "2",
    ]
    assert check.main(arguments) == 1
    output = capsys.readouterr().out
    print(output[-600:])
    assert "agreement operating points: PASS" in output
    assert "agreement offset sigma: cannot run" in output
    assert output.rstrip().endswith("agreement: FAIL on icfia_gm")


def test_netlist_that_is_not_the_sized_design_fails(tmp_path, capsys):
    text = (ROOT / "build" / "netlist" / "icfia_gm.spice").read_text()
    switch = next(line for line in text.splitlines() if line.startswith("XMS0 "))
    edited = tmp_path / "icfia_gm.spice"
    edited.write_text(text.replace(switch, switch + "\n" + switch.replace("XMS0 ", "XMS9 ", 1), 1))
    arguments = ["--design", str(ROOT / "build" / "icfia" / "design.json"), "--netlist", str(edited), "--out", str(tmp_path / "out")]
    assert check.main(arguments) == 2
    message = capsys.readouterr().err
    print(message)
    assert "is not the netlist that" in message


# Offset file in make agreement

class Loaded:
    """A loaded offset file of one block."""

    def __init__(self, sigma_v):
        pair = offset.Pair("pair", DEVICE, 5.0, 1.0, 2, 2, "tt", 1.0, 1.65, 1.65, 0.0, 0.0)
        self.runs = [offset.Record(offset.Run("second", 72001, pair, 1, 100), offset.Figure(100, sigma_v, 0.0, 1e-7), "0" * 64)]


@pytest.mark.parametrize("ratio, passes", [(1 + 0.99 * offset.ROUNDING, True), (1 + 1.01 * offset.ROUNDING, False), (1 - 1.01 * offset.ROUNDING, False)])
def test_spot_check_of_the_last_block_at_its_rounding(monkeypatch, ratio, passes):
    monkeypatch.setattr(offset, "load", lambda path: Loaded(1e-3))
    monkeypatch.setattr(offset, "rerun", lambda data, index, folder, tables: offset.Figure(100, ratio * 1e-3, 0.0, 1e-7))
    message = check.spot_check(pathlib.Path("offset.toml"), pathlib.Path("rerun"), None)
    print(message)
    assert (message is None) is passes


def test_stale_offset_file_fails_the_whole_check_naming_its_block(tmp_path, capsys, monkeypatch, sized_operating_points):
    monkeypatch.setattr(operating, "run", lambda *args, **kwargs: sized_operating_points)
    text = offset.DEFAULT_FILE.read_text()
    start = text.index('deck_sha256 = "') + len('deck_sha256 = "')
    stale = tmp_path / "offset.toml"
    stale.write_text(text[:start] + "0" * 64 + text[start + 64:])
    arguments = [
        "--design", str(ROOT / "build" / "icfia" / "design.json"),
        "--netlist", str(ROOT / "build" / "netlist" / "icfia_gm.spice"),
        "--out", str(tmp_path / "out"),
        "--offset-file", str(stale),
        "--workers", "2",
    ]
    assert check.main(arguments) == 1
    output = capsys.readouterr().out
    print(output[-1500:])
    assert "blocks are stale, run make offset-monte-carlo" in output
    assert "  nmos_pair at tt, first set, block 1: its deck renders to another digest now" in output
    assert output.rstrip().endswith("agreement: FAIL on icfia_gm")

