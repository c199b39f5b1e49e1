"""Hand calculation of the mismatch constants from the kit's model files"""

import dataclasses
import math
import pathlib
import re

from whitefloor.mismatch.errors import MismatchError

# Matching constants of the kit, one sigma per device for width and length in um
THRESHOLD_PARAMETERS = {
    "nfet_g5v0d10v5": "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5",
    "pfet_g5v0d10v5": "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5",
    "nfet_03v3_nvt": "sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat",
}
BODY_PARAMETER = "sw_mm_sky130_fd_pr__res_high_po"
HEAD_PARAMETER = "sw_mm_sky130_fd_pr__res_generic_po_head"
SHEET_PARAMETER = "sw_sky130_fd_pr__res_high_po_rs"
HEAD_FACTOR_PARAMETER = "sw_poly_head_res"
HEAD_SHEET_PARAMETER = "rhead_ps"

# Geometry offsets of the res_high_po subcircuit at a nominal poly width, in um
BODY_WIDTH_OFFSET_UM = -0.001
HEAD_WIDTH_OFFSET_UM = 0.1558
BODY_LENGTH_OFFSET_UM = 0.247

GLOBAL_FILE = pathlib.Path("continuous") / "models_global.spice"
TRANSISTOR_FILE = pathlib.Path("continuous") / "models_fet.spice"
RESISTOR_FILE = pathlib.Path("continuous") / "models_resistors.spice"
NOMINAL_RESISTOR_FILE = pathlib.Path("continuous") / "parameters_res_nom.spice"

# Kit expressions that the hand calculation follows, by file and subcircuit
# A kit whose subcircuits no longer hold these lines fails the hand
# calculation, which then needs a new reading of the models.
DRAW = "*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)"
FORMULAS = (
    (TRANSISTOR_FILE, "sky130_fd_pr__nfet_g5v0d10v5", "+sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5" + DRAW + "/sqrt(l*w*mult)}"),
    (TRANSISTOR_FILE, "sky130_fd_pr__pfet_g5v0d10v5", "+sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5" + DRAW + "/sqrt(l*w*mult)}"),
    (TRANSISTOR_FILE, "sky130_fd_pr__nfet_03v3_nvt", "swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8_nat+sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat" + DRAW + "/sqrt(l*w*mult)+"),
    (TRANSISTOR_FILE, "sky130_fd_pr__nfet_03v3_nvt", "delvto = {-0.0387+1.37*swx_vth*(0.026*10/w+0.974)+0.0058/w}"),
    (RESISTOR_FILE, "sky130_fd_pr__res_high_po", "rbody_dw = {-0.001+sw_polycd*2e6}"),
    (RESISTOR_FILE, "sky130_fd_pr__res_high_po", "weff = {w+rbody_dw-0.0672*max(0.69-w,0)+2*sw_polycd}"),
    (RESISTOR_FILE, "sky130_fd_pr__res_high_po", "leff = {l+0.247}"),
    (RESISTOR_FILE, "sky130_fd_pr__res_high_po", "rhead r0 rb rhead_model w = {weff+0.1558} l = 1"),
    (RESISTOR_FILE, "sky130_fd_pr__res_high_po", "rbody rb r1 rbody_model w = {weff} l = {leff}"),
    (RESISTOR_FILE, "sky130_fd_pr__res_high_po", "rsh = {rhead_ps*sw_poly_head_res*(1+sw_mm_sky130_fd_pr__res_generic_po_head" + DRAW + "/sqrt(w*mult))}"),
    (RESISTOR_FILE, "sky130_fd_pr__res_high_po", "rsh = {sw_sky130_fd_pr__res_high_po_rs*(1+sw_mm_sky130_fd_pr__res_high_po" + DRAW + "/sqrt(w*l*mult))}"),
)

ASSIGNMENT = re.compile(r"^[.+]\s*(?:param\s+)?(\w+)\s*=\s*\{?\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)")


@dataclasses.dataclass(frozen=True)
class ResistorUnit:
    """The hand figures of one res_high_po unit."""

    head_ohm: float
    body_ohm: float
    head_sigma: float
    body_sigma: float

    @property
    def ohm(self):
        return self.head_ohm + self.body_ohm

    @property
    def sigma(self):
        """Relative sigma of the unit's resistance."""
        return math.hypot(self.head_ohm * self.head_sigma, self.body_ohm * self.body_sigma) / self.ohm


def read_text(path):
    path = pathlib.Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise MismatchError(f"{path}: cannot read the kit file: {error}") from error


def subcircuit(text, name):
    """Return the lines of a subcircuit, from its .subckt line to its .ends line."""
    lines = text.splitlines()
    for start, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
            for end in range(start + 1, len(lines)):
                if lines[end].split()[:1] == [".ends"]:
                    return lines[start:end]
            return lines[start:]
    return None


def squeezed(text):
    return "".join(text.split())


def check_formulas(folder):
    """Fail unless every kit expression that the hand calculation follows is in its subcircuit."""
    texts = {}
    for name, cell, formula in FORMULAS:
        if name not in texts:
            texts[name] = read_text(folder / name)
        lines = subcircuit(texts[name], cell)
        if lines is None:
            raise MismatchError(f"{folder / name} has no subcircuit {cell}")
        if not any(squeezed(formula) in squeezed(line) for line in lines):
            raise MismatchError(f"subcircuit {cell} of {folder / name} no longer holds '{formula}', so the hand calculation does not follow it")


def read_numbers(path):
    """Return every parameter of a model file that is set to a plain number."""
    text = read_text(path)
    numbers = {}
    for line in text.splitlines():
        match = ASSIGNMENT.match(line.strip())
        if match:
            numbers.setdefault(match.group(1), float(match.group(2)))
    return numbers


class Kit:
    """The kit's mismatch law, read from the folder of its combined model library."""

    def __init__(self, models):
        folder = pathlib.Path(models).parent
        check_formulas(folder)
        self.numbers = {}
        for name in (GLOBAL_FILE, RESISTOR_FILE, NOMINAL_RESISTOR_FILE):
            self.numbers.update(read_numbers(folder / name))
        self.folder = folder

    def number(self, name):
        if name not in self.numbers:
            raise MismatchError(f"the kit under {self.folder} sets no number for {name}")
        return self.numbers[name]

    def device_sigma_vt(self, device, width_um):
        """Return the threshold sigma of one finger times the root of its area, in V um."""
        if device not in THRESHOLD_PARAMETERS:
            raise MismatchError(f"no matching constant for device {device!r}")
        constant = self.number(THRESHOLD_PARAMETERS[device])

        # The native device scales its threshold shift, draw included, by a width factor.
        if device == "nfet_03v3_nvt":
            constant *= 1.37 * (0.026 * 10 / width_um + 0.974)
        return constant

    def c_vt(self, device, width_um):
        """Return the pair constant C_Vt in mV um: the threshold difference of two fingers."""
        return 1e3 * math.sqrt(2) * self.device_sigma_vt(device, width_um)

    def c_beta(self, device):
        """Return the pair constant C_beta in % um.

        The kit draws only a threshold shift for these devices, so it is zero.
        """
        if device not in THRESHOLD_PARAMETERS:
            raise MismatchError(f"no matching constant for device {device!r}")
        return 0.0

    def resistor_unit(self, width_um, length_um):
        """Return the head and body of one res_high_po unit with their relative sigmas."""
        body_width = width_um + BODY_WIDTH_OFFSET_UM
        head_ohm = self.number(HEAD_SHEET_PARAMETER) * self.number(HEAD_FACTOR_PARAMETER) / (body_width + HEAD_WIDTH_OFFSET_UM)
        body_ohm = self.number(SHEET_PARAMETER) * (length_um + BODY_LENGTH_OFFSET_UM) / body_width
        return ResistorUnit(
            head_ohm=head_ohm,
            body_ohm=body_ohm,
            head_sigma=self.number(HEAD_PARAMETER) / math.sqrt(width_um),
            body_sigma=self.number(BODY_PARAMETER) / math.sqrt(width_um * length_um),
        )
