"""Binned model cards: the bin a finger selects, its bin terms and unreadable libraries"""

import pathlib
import shutil
import subprocess

import pytest

from whitefloor import devices, spice
from whitefloor import model_cards as cards
from whitefloor.model_cards import ModelCardError

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_ROOT = ROOT / "tests" / "cases" / "hand_kit"
LIBRARY = KIT_ROOT / spice.MODELS
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
PARAMETERS = {"k1": None, "u0": None, "toxe": None, "ute": -1.5, "tnom": 27.0}


def chosen(width_um, length_um, library=LIBRARY, section="tt", device=NFET):
    card, limits, _, _ = cards.select_bin(library, section, device, width_um, length_um)
    print(f"W {width_um} um, L {length_um} um: {card.name} {limits}")
    return card.name


def copied_kit(tmp_path, name, old, new):
    """Return the stand-in library of a copy of the kit with one text replaced in one file."""
    folder = tmp_path / "kit"
    shutil.copytree(LIBRARY.parent, folder)
    path = folder / name
    text = path.read_text()
    assert old in text, f"{old!r} is not in {name}"
    path.write_text(text.replace(old, new, 1))
    return folder / "sky130.lib.spice"


# Bin choice

@pytest.mark.parametrize("width_um, length_um, model", [
    (20.0, 4.0, "nhv_model.1"),
    (19.99, 4.0, "nhv_model.3"),
    (20.0, 3.99, "nhv_model.2"),
    (19.99, 3.99, "nhv_model.4"),
    (20.01, 4.01, "nhv_model.1"),
    (10.0, 2.0, "nhv_model.4"),
])
def test_bin_at_an_edge_and_just_inside(width_um, length_um, model):
    assert chosen(width_um, length_um) == model


def test_size_on_an_upper_edge_has_no_bin():
    with pytest.raises(ModelCardError, match=r"no bin holds W = 100 um, L = 4 um"):
        chosen(100.0, 4.0)
    with pytest.raises(ModelCardError, match=r"no bin holds W = 20 um, L = 8 um"):
        chosen(20.0, 8.0)
    assert chosen(99.99, 7.99) == "nhv_model.1"


def test_width_of_one_finger_selects_the_bin():
    card, _, _, width_m = cards.select_bin(LIBRARY, "tt", NFET, 40.0, 4.0, fingers_per_instance=2)
    print(f"W 40 um in two fingers: {card.name}, finger width {width_m} m")
    assert (card.name, width_m) == ("nhv_model.1", pytest.approx(20e-6))


def test_limits_with_unit_suffixes():
    assert chosen(1.0, 0.5, device=PFET) == "phv_model.1"
    with pytest.raises(ModelCardError, match="no bin holds W = 0.99 um"):
        chosen(0.99, 0.5, device=PFET)


def test_overlapping_bins_fail(tmp_path):
    library = copied_kit(tmp_path, "continuous/models_fet.spice", "lmin = 2E-6 lmax = 4E-6 wmin = 2E-5", "lmin = 2E-6 lmax = 5E-6 wmin = 2E-5")
    with pytest.raises(ModelCardError, match="bins nhv_model.1, nhv_model.2 all hold W = 20 um, L = 4 um"):
        chosen(20.0, 4.0, library)


# Bin terms

def test_bin_terms_in_metres_against_a_hand_calculation():
    card = cards.device_card(LIBRARY, "tt", NFET, 20.0, 4.0, PARAMETERS)

    # Leff = 4 um - 2 x 50 nm and Weff = 20 um - 2 x 20 nm at tt
    leff, weff = 3.9e-6, 19.96e-6
    k1 = 0.8 + 4e-7 / leff - 2e-6 / weff + 8e-12 / (leff * weff)
    u0 = 4e-2 + 4e-8 / leff + 1e-7 / weff - 2e-12 / (leff * weff)
    print(f"{card.model}: Leff {card.leff_m}, Weff {card.weff_m}, {card.values}, hand k1 {k1}, u0 {u0}")
    assert card.model == "nhv_model.1"
    assert card.leff_m == pytest.approx(leff, rel=1e-12)
    assert card.weff_m == pytest.approx(weff, rel=1e-12)
    assert card.values["k1"] == pytest.approx(k1, rel=1e-12)
    assert card.values["k1"] == pytest.approx(0.9051333, abs=1e-7)
    assert card.values["u0"] == pytest.approx(u0, rel=1e-12)
    assert card.values["toxe"] == 1.2e-8
    assert (card.values["ute"], card.values["tnom"]) == (-1.3, 30.0)


def test_bin_terms_follow_the_process_offsets():
    card = cards.device_card(LIBRARY, "ss", NFET, 20.0, 4.0, PARAMETERS)

    # At ss the poly grows by 5 nm and the active area shrinks by 20 nm a side.
    leff, weff = 4e-6 - 2 * 45e-9, 20e-6 - 2 * 40e-9
    k1 = 0.8 + 4e-7 / leff - 2e-6 / weff + 8e-12 / (leff * weff)
    print(f"ss: Leff {card.leff_m}, Weff {card.weff_m}, k1 {card.values['k1']}, hand {k1}")
    assert (card.leff_m, card.weff_m) == (pytest.approx(leff, rel=1e-12), pytest.approx(weff, rel=1e-12))
    assert card.values["k1"] == pytest.approx(k1, rel=1e-12)


def test_bin_terms_in_micrometres_against_a_hand_calculation():
    card = cards.device_card(LIBRARY, "tt", PFET, 5.0, 1.0, PARAMETERS)

    # binunit = 1 divides by Leff and Weff in um: 1 - 2 x 0.1 and 5 - 2 x 0.05
    k1 = 0.5 + 0.1 / 0.8 + 0.2 / 4.9 - 0.4 / (0.8 * 4.9)
    print(f"{card.model}: k1 {card.values['k1']}, hand {k1}, u0 {card.values['u0']}")
    assert card.values["k1"] == pytest.approx(k1, rel=1e-12)
    assert card.values["k1"] == pytest.approx(0.5637755, abs=1e-7)
    assert card.values["u0"] == pytest.approx(200 + 10 / 0.8, rel=1e-12)
    assert (card.values["ute"], card.values["tnom"]) == (-1.5, 27.0)


def test_bin_without_terms_keeps_its_base_value():
    card = cards.device_card(LIBRARY, "tt", NFET, 19.99, 3.99, PARAMETERS)
    assert (card.model, card.values["k1"], card.values["u0"]) == ("nhv_model.4", 0.5, 4e-2)


# Unreadable libraries and cards

def test_missing_library_fails(tmp_path):
    with pytest.raises(ModelCardError, match=f"no model library at {tmp_path / 'sky130.lib.spice'}"):
        cards.device_card(tmp_path / "sky130.lib.spice", "tt", NFET, 20.0, 4.0, PARAMETERS)


def test_missing_section_fails():
    with pytest.raises(ModelCardError, match="no section .lib ff"):
        cards.device_card(LIBRARY, "ff", NFET, 20.0, 4.0, PARAMETERS)


def test_missing_device_fails():
    with pytest.raises(ModelCardError, match="defines no subcircuit sky130_fd_pr__nfet_03v3_nvt"):
        cards.device_card(LIBRARY, "tt", "sky130_fd_pr__nfet_03v3_nvt", 5.0, 0.5, PARAMETERS)


@pytest.mark.parametrize("name, old, new, message", [
    ("sky130.lib.spice", "continuous/parameters_fet_tt.spice", "continuous/parameters_fet_xx.spice",
     "parameters_fet_xx.spice: cannot read the model file"),
    ("sky130.lib.spice", ".endl tt", "* no end", "section .lib tt has no .endl"),
    ("continuous/models_fet.spice", "k1 = 0.8 lk1", "k1 = 0.8* lk1", r"card nhv_model.1: k1: cannot read the expression '0.8\*'"),
    ("continuous/models_fet.spice", "k1 = 0.8 lk1", "k1 = {0.8+sw_k1} lk1", "parameter sw_k1 is not defined in section tt"),
    ("continuous/models_fet.spice", "k1 = 0.8 lk1", "k1 = {0.8 lk1", "unbalanced brackets"),
    ("continuous/models_fet.spice", "k1 = 0.8 lk1", "lk1", "card nhv_model.1 gives no k1"),
    ("continuous/models_fet.spice", "u0 = 4E-2 lu0", "u0 = lu0", "u0 has no value"),
    ("continuous/models_fet.spice", "lmin = 4E-6 lmax = 8E-6 wmin = 2E-5", "lmax = 8E-6 wmin = 2E-5", "card nhv_model.1 gives no lmin"),
    ("continuous/models_fet.spice", "lint = {5E-8-sw_polycd}", "lint = {5E-8-sw_polycd} xl = -3.95u", "Leff -5e-08 m and Weff 1.996e-05 m must be positive"),
    ("continuous/models_fet.spice", "lint = {5E-8-sw_polycd}", "lint = {5E-8-sw_polycd} xl = -5u", r"L \+ xl -1e-06 m and W \+ xw 2e-05 m must be positive"),
    ("continuous/models_fet.spice", "k1 = 0.8 lk1", "k1 = {(-1)**0.5} lk1", "is not a finite real number"),
    ("continuous/models_fet.spice", "Msky130_fd_pr__nfet_g5v0d10v5 d g s b nhv_model", "Msky130_fd_pr__nfet_g5v0d10v5 d g s b nhv_model\n.model other.1 nmos lmin = 1", "binned cards of 2 models"),
    ("continuous/parameters_fet_tt.spice", ".param sw_polycd = {0.0", ".param sw_polycd = {1.0/0.0", "parameter sw_polycd: cannot evaluate"),
    ("continuous/parameters_fet_tt.spice", ".param sw_polycd", ".param sw_activecd = 1e-9\n.param sw_polycd", "parameter sw_activecd is defined 2 times with different values"),
])
def test_garbled_library_fails_with_its_name(tmp_path, name, old, new, message):
    library = copied_kit(tmp_path, name, old, new)
    with pytest.raises(ModelCardError, match=message):
        cards.device_card(library, "tt", NFET, 20.0, 4.0, PARAMETERS)


def test_continuation_without_a_line_fails(tmp_path):
    library = copied_kit(tmp_path, "continuous/parameters_fet_tt.spice", "* Stand-in process parameters of the tt section", "+ k1 = 1")
    with pytest.raises(ModelCardError, match="parameters_fet_tt.spice:1: continuation line without a line before it"):
        cards.device_card(library, "tt", NFET, 20.0, 4.0, PARAMETERS)


def test_library_that_includes_itself_fails(tmp_path):
    library = copied_kit(tmp_path, "continuous/parameters_fet_tt.spice", "* Stand-in", ".include parameters_fet_tt.spice\n*")
    with pytest.raises(ModelCardError, match="includes itself"):
        cards.device_card(library, "tt", NFET, 20.0, 4.0, PARAMETERS)


@pytest.mark.parametrize("text, value", [
    ("{1.5u*2}", 3e-6),
    ("2meg", 2e6),
    ("-3.5E-2", -0.035),
    ("{2^3+max(1,4)}", 12.0),
    ("{0.1+corner_factor*0.02} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,0.007,1)", 0.12),
])
def test_expressions(text, value):
    section = cards.load_section(LIBRARY, "tt")
    assert cards.Scope(section).evaluate(text, "test") == pytest.approx(value, rel=1e-12)


# The installed kit against ngspice

GEOMETRIES = [(20.0, 4.0), (19.99, 3.99), (5.0, 1.0), (4.99, 0.99), (1.0, 0.5), (2.0, 2.0), (5.0, 4.0)]


def test_bins_of_the_installed_kit_match_ngspice(tmp_path):
    """ngspice names the card it took for each instance, which must be the bin that the reader picks."""
    models = spice.models_path()
    lines = [f"* bins\n.lib {models} tt\nVG g 0 1.5\nVD d 0 1.5"]
    names = []
    for device in ("nfet_g5v0d10v5", "pfet_g5v0d10v5"):
        for index, (width_um, length_um) in enumerate(GEOMETRIES):
            instance = f"x{device[0]}{index}"
            lines.append(f"{instance} d g 0 0 {devices.model_name(device)} w={width_um} l={length_um} nf=1")
            names.append((instance, device, width_um, length_um))
    lines.append(".control\nop")
    for instance, device, _, _ in names:
        lines.append(f"showmod m.{instance}.m{devices.model_name(device)} : lmin")
    lines.append(".endc\n.end\n")
    folder = spice.prepare_folder(tmp_path)
    (folder / "bins.spice").write_text("\n".join(lines))
    print("running ngspice on the bins deck", flush=True)
    result = subprocess.run(["ngspice", "-b", "bins.spice"], cwd=folder, capture_output=True, text=True,
                            env=spice.environment())
    taken = [line.split()[1].split(":")[1] for line in result.stdout.splitlines() if line.split()[:1] == ["model"]]
    assert len(taken) == len(names), result.stdout + result.stderr
    for (instance, device, width_um, length_um), model in zip(names, taken):
        card, _, _, _ = cards.select_bin(models, "tt", devices.model_name(device), width_um, length_um)
        print(f"{device} W {width_um} um, L {length_um} um: ngspice {model}, reader {card.name}")
        assert card.name == model
