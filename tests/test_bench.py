"""Sign-off testbench rendering"""

import json
import pathlib

import pytest

from whitefloor import bench, templating

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "build" / "icfia" / "design.json"


def test_ports_follow_the_parameter_file(tmp_path):
    output = tmp_path / "bench.sp"
    assert bench.main([str(CASES / "bench_ports.sp.j2"), str(DESIGN), str(output), "--cell", "icfia_gm"]) == 0
    text = output.read_text()
    print(text)
    assert "XDUT vdd vss inp inn onp onn opp opn ibp vref icfia_gm" in text
    folding = json.loads(DESIGN.read_text())["cells"]["icfia_gm"]["bench"]["folding_n_v"]
    assert f"VONP onp vss {folding}" in text


def test_missing_value_fails(tmp_path, capsys):
    assert bench.main([str(CASES / "bench_missing_value.sp.j2"), str(DESIGN), str(tmp_path / "bench.sp"), "--cell", "icfia_gm"]) == 2
    message = capsys.readouterr().err
    print(message)
    assert "no_such_value" in message
    assert not (tmp_path / "bench.sp").exists()


def test_missing_template_fails():
    with pytest.raises(templating.TemplateError, match="template not found"):
        templating.render(CASES / "bench_absent.sp.j2")


def test_parameter_file_without_ports_fails(tmp_path, capsys):
    design = tmp_path / "icfia_gm.yaml"
    cell = json.loads(DESIGN.read_text())["cells"]["icfia_gm"]
    del cell["ports"]
    design.write_text(json.dumps(cell))
    assert bench.main([str(CASES / "bench_ports.sp.j2"), str(design), str(tmp_path / "bench.sp")]) == 2
    assert "list of port names" in capsys.readouterr().err
