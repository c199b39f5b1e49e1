"""Lookups in the gm/ID tables"""

import dataclasses
import pathlib
import zipfile

import numpy as np

from whitefloor import spice
from whitefloor import corners as corner_file
from whitefloor.tables import grid
from whitefloor.tables.build import DEFAULT_FOLDER, table_path
from whitefloor.tables.errors import TableError, UnphysicalPoint

# Grid tolerance
#
# A bias within a microvolt of the grid's end counts as on the grid, so that
# 3.3 V written by another program is not refused for rounding.
EDGE = 1e-6

META = ("format", "grid", "kit", "models", "fingerprint", "device", "corner", "process", "temp", "generator")
AXES = ("lengths_um", "widths_um", "vgs", "vds", "vsb", "noise_vgs", "noise_vds", "noise_vsb")
NOISE = ("gamma", "flicker_nf", "flicker_exponent")


@dataclasses.dataclass
class Point:
    """Interpolated quantities at one or more bias points, in SI units."""

    id: np.ndarray
    gm: np.ndarray
    gds: np.ndarray
    gmb: np.ndarray
    vth: np.ndarray
    vdsat: np.ndarray
    cgg: np.ndarray
    cgs: np.ndarray
    cgd: np.ndarray
    id_terminal: np.ndarray
    flagged: np.ndarray

    @property
    def gm_id(self):
        return self.gm / self.id


@dataclasses.dataclass
class Noise:
    """Thermal noise factor and flicker coefficients at one or more bias points.

    The drain current noise is 4 k T gamma gm plus nf gm^2 / (W L f) at 1 kHz,
    with W and L in metres, falling as f to the power -exponent.
    """

    gamma: np.ndarray
    nf: np.ndarray
    exponent: np.ndarray


class Table:
    """The tables of one device at one corner, as read from its file."""

    def __init__(self, path, kit, device, corner, expected):
        self.path = pathlib.Path(path)
        source = spice.relative(self.path)
        if not self.path.is_file():
            raise TableError(f"no table of {device} at corner {corner}: {source} does not exist (run make tables)")
        try:
            with np.load(self.path, allow_pickle=False) as data:
                missing = [key for key in META + AXES + grid.QUANTITIES + NOISE + ("unphysical", "noise_valid") if key not in data.files]
                if missing:
                    raise TableError(f"{source}: table file lacks {', '.join(missing)}")
                contents = {key: data[key] for key in data.files}
        except TableError:
            raise
        except (OSError, ValueError, EOFError, zipfile.BadZipFile, KeyError) as error:
            raise TableError(f"{source}: garbled or truncated table file ({error})") from error
        self.check(contents, source, kit, device, corner)
        self.check_source(contents, source, expected)
        self.data = contents
        self.lengths = contents["lengths_um"]
        self.widths = contents["widths_um"]
        self.axes = (contents["vgs"], contents["vds"], contents["vsb"])
        self.noise_axes = (contents["noise_vgs"], contents["noise_vds"], contents["noise_vsb"])
        self.device = device
        self.corner = corner
        self.source = source
        self.subgrid_gm = None

    @staticmethod
    def check(contents, source, kit, device, corner):
        if int(contents["format"]) != grid.FORMAT:
            raise TableError(f"{source}: table format {int(contents['format'])}, expected {grid.FORMAT} (run make tables)")
        for key, expected in (("kit", kit), ("device", device), ("corner", corner)):
            if str(contents[key]) != expected:
                raise TableError(f"{source}: table was built for {key} {str(contents[key])}, not {expected}")
        for key in AXES:
            axis = contents[key]
            if axis.ndim != 1 or len(axis) < 1 or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
                raise TableError(f"{source}: axis {key} is not a rising list of numbers")
        shape = tuple(len(contents[key]) for key in ("lengths_um", "widths_um", "vgs", "vds", "vsb"))
        noise_shape = tuple(len(contents[key]) for key in ("lengths_um", "widths_um", "noise_vgs", "noise_vds", "noise_vsb"))
        for key in grid.QUANTITIES + ("unphysical",):
            if contents[key].shape != shape:
                raise TableError(f"{source}: {key} has shape {contents[key].shape}, expected {shape}")
        for key in grid.QUANTITIES:
            if not np.all(np.isfinite(contents[key])):
                raise TableError(f"{source}: {key} holds values that are not finite")
        for key in NOISE + ("noise_valid",):
            if contents[key].shape != noise_shape:
                raise TableError(f"{source}: {key} has shape {contents[key].shape}, expected {noise_shape}")
        valid = contents["noise_valid"]
        for key in NOISE:
            if not np.all(np.isfinite(contents[key][valid])):
                raise TableError(f"{source}: {key} holds values that are not finite at valid noise points")

    @staticmethod
    def check_source(contents, source, expected):
        """Refuse a table built with another grid, other models or another corner definition."""
        if str(contents["grid"]) != grid.signature():
            raise TableError(f"{source}: table was built with another grid (run make tables)")
        if str(contents["fingerprint"]) != expected["fingerprint"]:
            raise TableError(f"{source}: table was built from other model files than the installed kit's (run make tables)")
        if str(contents["process"]) != expected["process"] or abs(float(contents["temp"]) - expected["temp"]) > 1e-9:
            raise TableError(
                f"{source}: table was built at process {str(contents['process'])} and {float(contents['temp']):g} C,"
                f" the limits file gives {expected['process']} and {expected['temp']:g} C (run make tables)"
            )

    def geometry(self, length_um, width_um):
        """Return the indices of a finger geometry, or fail naming what the table holds."""
        found = []
        for value, axis, label in ((length_um, self.lengths, "length"), (width_um, self.widths, "finger width")):
            match = np.flatnonzero(np.abs(axis - value) < 1e-9)
            if len(match) != 1:
                held = ", ".join(f"{item:g}" for item in axis)
                raise TableError(f"{self.device} at {self.corner}: no {label} {value:g} um in the table, it holds {held} um")
            found.append(int(match[0]))
        return tuple(found)

    def point(self, length_um, width_um, vgs, vds, vsb, allow_flagged=False, quantities=grid.QUANTITIES):
        """Interpolate the stored quantities at the given biases (magnitudes for the PMOS).

        Quantities left out of the list come back as NaN, which saves time in
        a solver that needs only the current.
        """
        place = self.geometry(length_um, width_um)
        biases = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb)))
        cells = [locate(axis, value, label, self) for axis, value, label in zip(self.axes, biases, ("VGS", "VDS", "VSB"))]
        flagged = corners_any(self.data["unphysical"][place], cells)
        if np.any(flagged) and not allow_flagged:
            where = first_point(biases, flagged)
            raise UnphysicalPoint(
                f"{self.device} l={length_um:g} w={width_um:g} at {self.corner}: the model's gm/ID exceeds 1/UT"
                f" next to VGS {where[0]:.4g} V, VDS {where[1]:.4g} V, VSB {where[2]:.4g} V"
            )
        unknown = sorted(set(quantities) - set(grid.QUANTITIES))
        if unknown:
            raise TableError(f"no stored quantity {', '.join(unknown)}, the tables hold {', '.join(grid.QUANTITIES)}")
        values = {}
        for name in grid.QUANTITIES:
            if name in quantities:
                guide = self.data["id"][place] if name == "id_terminal" else None
                values[name] = interpolate(self.data[name][place], cells, logarithmic=name in grid.LOGARITHMIC, guide=guide)
            else:
                values[name] = np.full(np.shape(flagged), np.nan)
        return Point(flagged=flagged, **values)

    def noise(self, length_um, width_um, vgs, vds, vsb):
        """Interpolate the noise factors on the subgrid, following the threshold across VDS and VSB.

        At each of the four subgrid nodes around VDS and VSB, the factors are
        read at the node's threshold plus the point's overdrive, so that a
        coarse VSB step does not blend weak inversion with strong. The white
        noise is carried as the noise conductance gamma gm, which stays smooth
        in triode where gamma alone does not.
        """
        place = self.geometry(length_um, width_um)
        biases = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb)))
        point = self.point(length_um, width_um, *biases, allow_flagged=True)
        label = f"{self.device} l={length_um:g} w={width_um:g} at {self.corner}"
        if np.any(point.flagged):
            where = first_point(biases, point.flagged)
            raise UnphysicalPoint(f"{label}: no noise factor where the model's gm/ID exceeds 1/UT, next to VGS {where[0]:.4g} V, VDS {where[1]:.4g} V, VSB {where[2]:.4g} V")
        low = point.id < grid.NOISE_CURRENT_FLOOR
        if np.any(low):
            where = first_point(biases, low)
            raise TableError(f"{label}: VGS {where[0]:.4g} V, VDS {where[1]:.4g} V, VSB {where[2]:.4g} V is below the noise current floor of {grid.NOISE_CURRENT_FLOOR:g} A")
        overdrive = biases[0] - point.vth
        gates, drains, bodies = self.noise_axes
        (j, t) = locate(drains, biases[1], "VDS of the noise subgrid", self)
        (k, u) = locate(bodies, biases[2], "VSB of the noise subgrid", self)
        valid = self.data["noise_valid"][place]
        gm = np.where(valid, self.noise_gm()[place], 1.0)
        conductance = np.log(np.where(valid, self.data["gamma"][place], 1.0) * gm)
        transconductance = np.log(gm)
        flicker = np.log(np.where(valid, self.data["flicker_nf"][place], 1.0))
        exponent = self.data["flicker_exponent"][place]
        totals = {"conductance": 0.0, "gm": 0.0, "nf": 0.0, "exponent": 0.0}
        invalid = np.zeros(np.shape(overdrive), dtype=bool)
        missing_node = np.full(np.shape(overdrive) + (3,), np.nan)

        # Blend the nodes' noise conductance and gm in value, and take gamma
        # as their ratio. The native device's channel noise at ff_cold and
        # full drive rises from nothing near 0.9 V of VDS, roughly in
        # proportion to VDS, which a blend of logarithms reads 34% low.
        for b in (0, 1):
            for c in (0, 1):
                weight = (t if b else 1 - t) * (u if c else 1 - u)
                column = np.minimum(j + b, len(drains) - 1)
                layer = np.minimum(k + c, len(bodies) - 1)
                threshold = self.point(length_um, width_um, biases[0], drains[column], bodies[layer], allow_flagged=True).vth

                # Place nodes without weight on the subgrid's first row, so
                # that a node that adds nothing cannot refuse the point. Hold
                # a node whose threshold lies above the point's at the top
                # row, because near full drive its shifted VGS would leave
                # the grid, and the factors barely move there.
                target = np.where(weight > 0, np.minimum(threshold + overdrive, gates[-1]), gates[0])
                (i, s) = locate(gates, target, "VGS of the noise subgrid at the node's threshold", self)
                node = {"conductance": 0.0, "gm": 0.0}
                for a in (0, 1):
                    share = weight * (s if a else 1 - s)
                    row = np.minimum(i + a, len(gates) - 1)
                    missing = ~valid[row, column, layer] & (share > 0) & ~invalid
                    missing_node[missing] = np.stack(np.broadcast_arrays(gates[row], drains[column], bodies[layer]), axis=-1)[missing]
                    invalid |= missing
                    node["conductance"] = node["conductance"] + (s if a else 1 - s) * conductance[row, column, layer]
                    node["gm"] = node["gm"] + (s if a else 1 - s) * transconductance[row, column, layer]
                    totals["nf"] = totals["nf"] + share * flicker[row, column, layer]
                    totals["exponent"] = totals["exponent"] + share * np.where(valid[row, column, layer], exponent[row, column, layer], 0.0)
                totals["conductance"] = totals["conductance"] + weight * np.exp(node["conductance"])
                totals["gm"] = totals["gm"] + weight * np.exp(node["gm"])
        if np.any(invalid):
            first = tuple(np.argwhere(invalid)[0]) if np.ndim(invalid) else ()
            where = [float(bias[first]) for bias in biases]
            node = [float(value) for value in missing_node[first]]
            raise TableError(f"{label}: VGS {where[0]:.4g} V, VDS {where[1]:.4g} V, VSB {where[2]:.4g} V has no noise factor, because {self.missing_cause(place, node)}")
        return Noise(gamma=totals["conductance"] / totals["gm"], nf=np.exp(totals["nf"]), exponent=totals["exponent"])

    def missing_cause(self, place, node):
        """Say why a noise subgrid node of a finger carries no factor."""
        gates, drains, bodies = self.noise_axes
        index = (grid.index_on(gates, node[0]), grid.index_on(drains, node[1]), grid.index_on(bodies, node[2]))
        position = f"VGS {node[0]:g} V, VDS {node[1]:g} V, VSB {node[2]:g} V"
        current = grid.subgrid(self.data["id"][place], self.axes, self.noise_axes)[index]
        if current < grid.NOISE_CURRENT_FLOOR:
            return f"its subgrid node at {position} carries {current:.3g} A, below the noise current floor of {grid.NOISE_CURRENT_FLOOR:g} A"
        return f"the kit's noise model gives no number at its subgrid node at {position}"

    def noise_gm(self):
        """Return gm at every noise subgrid point, read from the main grid."""
        if self.subgrid_gm is None:
            try:
                self.subgrid_gm = grid.subgrid(self.data["gm"], self.axes, self.noise_axes)
            except ValueError as error:
                raise TableError(f"{self.source}: the noise subgrid does not lie on the table grid, {error}") from error
        return self.subgrid_gm


def locate(axis, value, label, table):
    """Return the lower index and fraction of each value along an axis, or fail outside it."""
    low, high = axis[0], axis[-1]
    outside = (value < low - EDGE) | (value > high + EDGE) | ~np.isfinite(value)
    if np.any(outside):
        bad = value[outside].flat[0]
        raise TableError(f"{table.device} at {table.corner}: {label} {bad:.6g} V is outside the grid, {low:g} V to {high:g} V")
    value = np.clip(value, low, high)
    if len(axis) == 1:
        return np.zeros(value.shape, dtype=int), np.zeros(value.shape)
    index = np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2)
    fraction = (value - axis[index]) / (axis[index + 1] - axis[index])
    return index, fraction


def neighbours(cells):
    """Yield the eight grid corners around each point with their weights."""
    (i, s), (j, t), (k, u) = cells
    for a in (0, 1):
        for b in (0, 1):
            for c in (0, 1):
                weight = (s if a else 1 - s) * (t if b else 1 - t) * (u if c else 1 - u)
                yield (i + a, j + b, k + c), weight


def corners_any(mask, cells):
    """Return True for each point that touches a marked grid corner with a nonzero weight."""
    found = np.zeros(np.shape(cells[0][0]), dtype=bool)
    for corner, weight in neighbours(cells):
        found |= mask[clip(corner, mask.shape)] & (weight > 0)
    return found


def clip(corner, shape):
    return tuple(np.minimum(index, size - 1) for index, size in zip(corner, shape))


def interpolate(table, cells, logarithmic, guide=None):
    """Interpolate trilinearly, in the logarithm where every corner of a cell is positive.

    A guide table, if given, must be positive at every corner of the cell as
    well. The drain pin current takes the channel current as its guide,
    because at VDS = 0 the pin carries a few pA of junction leakage where the
    channel carries nothing, and a blend of logarithms between that leakage
    and the channel current one VDS step up reads nearly 100% low.
    """
    gathered = [(table[clip(corner, table.shape)].astype(np.float64), weight) for corner, weight in neighbours(cells)]
    linear = sum(value * weight for value, weight in gathered)
    if not logarithmic:
        return linear
    positive = np.all([value > 0 for value, _ in gathered], axis=0)
    if guide is not None:
        positive &= np.all([guide[clip(corner, guide.shape)] > 0 for corner, _ in neighbours(cells)], axis=0)
    with np.errstate(divide="ignore", invalid="ignore"):
        logs = sum(np.log(np.where(positive, value, 1.0)) * weight for value, weight in gathered)
    return np.where(positive, np.exp(logs), linear)


def first_point(biases, mask):
    index = np.argwhere(mask)[0] if np.ndim(mask) else ()
    return [float(bias[tuple(index)]) for bias in biases]


class Tables:
    """Every table of one kit in one folder, read on first use."""

    def __init__(self, folder=DEFAULT_FOLDER, kit=spice.KIT, environ=None):
        try:
            self.models = spice.models_path(environ, kit)
        except spice.SpiceError as error:
            raise TableError(str(error)) from error
        self.folder = pathlib.Path(folder)
        self.kit = kit
        self.fingerprint = None
        self.loaded = {}

    def expected(self, corner):
        """Return what a table of a corner must have been built from."""
        if self.fingerprint is None:
            self.fingerprint = spice.model_fingerprint(self.models)
        try:
            entry = corner_file.load_corners(corner_file.LIMITS, [corner])[0]
        except corner_file.CornerError as error:
            raise TableError(str(error)) from error
        return {"fingerprint": self.fingerprint, "process": entry["process"], "temp": float(entry["temp"])}

    def table(self, device, corner):
        if device not in grid.POLARITY:
            raise TableError(f"no table for device {device!r}, the tables hold {', '.join(grid.POLARITY)}")
        key = (device, corner)
        if key not in self.loaded:
            path = table_path(self.folder, device, corner)
            self.loaded[key] = Table(path, self.kit, device, corner, self.expected(corner))
        return self.loaded[key]

    def lookup(self, device, corner, length_um, width_um, vgs, vds, vsb, allow_flagged=False, quantities=grid.QUANTITIES):
        """Interpolate a device's quantities at a corner; biases are magnitudes, VSB is |VBS| for the PMOS."""
        return self.table(device, corner).point(length_um, width_um, vgs, vds, vsb, allow_flagged, quantities)

    def noise(self, device, corner, length_um, width_um, vgs, vds, vsb):
        return self.table(device, corner).noise(length_um, width_um, vgs, vds, vsb)
