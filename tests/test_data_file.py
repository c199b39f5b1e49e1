"""Shared reading and writing of the committed data files"""

import math

import pytest

from whitefloor import data_file
from whitefloor.agreement import offset
from whitefloor.mismatch import build, constants


def test_mismatch_and_offset_files_share_one_writer():
    for name in ("inline", "number", "numbers"):
        assert getattr(build, name) is getattr(data_file, name)
    for name in ("inline", "number", "exact", "quoted", "is_number", "is_count"):
        assert getattr(offset, name) is getattr(data_file, name)
    assert constants.data_file is offset.data_file


@pytest.mark.parametrize("value", [1.4956912345678901, 1e-3 * 1.4956912345678901, -2.5e-7, 0.1 + 0.2, 5e-324])
def test_exact_figure_reads_back_to_the_same_float(tmp_path, value):
    path = tmp_path / "figure.toml"
    path.write_text(f"value = {data_file.exact(value)}\n")
    assert data_file.read(path)["value"] == value


def test_six_digit_figure_and_inline_table():
    assert data_file.number(1.49569123) == "1.49569"
    assert data_file.numbers([4, 15.0]) == "[4, 15]"
    assert data_file.inline([("copies", 4000), ("seed_set", data_file.quoted("first"))]) == '{ copies = 4000, seed_set = "first" }'


@pytest.mark.parametrize("value, number, count", [
    (3, True, True), (0, True, False), (2.5, True, False), (True, False, False), (math.nan, False, False), ("1", False, False),
])
def test_numbers_and_counts(value, number, count):
    assert data_file.is_number(value) is number
    assert data_file.is_count(value) is count


def test_missing_file_fails_as_missing(tmp_path):
    with pytest.raises(data_file.DataFileError, match="does not exist") as caught:
        data_file.read(tmp_path / "absent.toml")
    assert caught.value.missing


def test_garbled_file_fails_as_garbled(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("copies = 4000 4000\n")
    with pytest.raises(data_file.DataFileError) as caught:
        data_file.read(path)
    assert not caught.value.missing


def test_write_replaces_the_file_whole(tmp_path, capsys):
    path = tmp_path / "data" / "figures.toml"
    data_file.write(path, "value = 1\n", "test")
    data_file.write(path, "value = 2\n", "test")
    assert data_file.read(path) == {"value": 2}
    assert not path.with_suffix(".partial").exists()
    assert "test: wrote" in capsys.readouterr().out
