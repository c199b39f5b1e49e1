"""Template rendering and its compiled-template cache"""

import os

import pytest

from whitefloor import templating


def test_second_render_reuses_the_compiled_template(tmp_path):
    deck = tmp_path / "deck.spice.j2"
    deck.write_text("R1 a b {{ value }}\n")
    assert templating.render(deck, value="1k") == "R1 a b 1k\n"
    environment = templating.environment(str(tmp_path.resolve()))
    first = environment.get_template("deck.spice.j2")
    assert templating.render(deck, value="2k") == "R1 a b 2k\n"
    assert environment.get_template("deck.spice.j2") is first


def test_template_rewritten_in_place_renders_its_new_text(tmp_path):
    deck = tmp_path / "deck.spice.j2"
    deck.write_text("R1 a b {{ value }}\n")
    assert templating.render(deck, value="1k") == "R1 a b 1k\n"
    deck.write_text("C1 a b {{ value }}\n")
    stamp = deck.stat().st_mtime_ns + 1_000_000_000
    os.utime(deck, ns=(stamp, stamp))
    assert templating.render(deck, value="1p") == "C1 a b 1p\n"


def test_included_file_rewritten_in_place_is_read_again(tmp_path):
    (tmp_path / "deck.spice.j2").write_text("{% include part %}")
    part = tmp_path / "part.spice"
    part.write_text("V1 a 0 1\n")
    assert templating.render(tmp_path / "deck.spice.j2", part="part.spice") == "V1 a 0 1\n"
    part.write_text("V1 a 0 2\n")
    stamp = part.stat().st_mtime_ns + 1_000_000_000
    os.utime(part, ns=(stamp, stamp))
    assert templating.render(tmp_path / "deck.spice.j2", part="part.spice") == "V1 a 0 2\n"


def test_same_name_in_two_folders_stays_apart(tmp_path):
    for folder, value in (("first", "1k"), ("second", "2k")):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "deck.spice.j2").write_text(f"R1 a b {value}\n")
    assert templating.render(tmp_path / "first" / "deck.spice.j2") == "R1 a b 1k\n"
    assert templating.render(tmp_path / "second" / "deck.spice.j2") == "R1 a b 2k\n"


def test_missing_template_fails(tmp_path):
    with pytest.raises(templating.TemplateError, match="template not found"):
        templating.render(tmp_path / "absent.spice.j2")


def test_missing_name_fails(tmp_path):
    deck = tmp_path / "deck.spice.j2"
    deck.write_text("R1 a b {{ value }}\n")
    with pytest.raises(templating.TemplateError, match="'value' is undefined"):
        templating.render(deck)
