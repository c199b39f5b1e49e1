"""gm/ID tables from one ngspice run per corner"""

import argparse
import json
import math
import os
import pathlib
import sys
import time

import numpy as np

from whitefloor import devices, spice, templating
from whitefloor import corners as corner_file
from whitefloor.tables import grid
from whitefloor.tables.errors import TableError

DECK = spice.ROOT / "benches" / "gmid_tables.spice.j2"
DEFAULT_FOLDER = spice.ROOT / "build" / "tables"
DEVICES = tuple(grid.POLARITY)
CORNERS = ("tt", "ss_hot", "ff_cold", "sf", "fs")
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Drain pin current
#
# ngspice counts a source's current from its positive node through it, so an
# NMOS drain draws a negative current from VK and a PMOS drain a positive one.
TERMINAL_SIGN = {"n": -1.0, "p": 1.0}
TERMINAL_CHECK_CURRENT = 1e-6
TERMINAL_CHECK_VDS = 1.0
TERMINAL_CHECK_TOLERANCE = 0.01


def table_path(folder, device, corner):
    return pathlib.Path(folder) / f"{device}_{corner}.npz"


def fingers(device_names):
    """Return one swept finger per device and geometry, numbered in deck order."""
    found = []
    for device in device_names:
        for geometry in grid.geometries(device):
            found.append({
                "index": len(found),
                "geometry": geometry,
                "polarity": grid.POLARITY[device],
                "model": devices.model_name(device),
                "instance": "m" + devices.model_name(device),
                "width_um": geometry.width_um,
                "length_um": geometry.length_um,
            })
    return found


def vector_name(index, instance, quantity):
    """Return the name under which ngspice writes one quantity of the instance X<index>."""
    if quantity == "id_terminal":
        return f"i(vk{index})"
    vector = f"@m.x{index}.{instance}[{grid.SPICE_NAMES.get(quantity, quantity)}]"

    # ngspice wraps the quantities that it files as currents or voltages.
    if quantity == "id":
        return f"i({vector})"
    if quantity in ("vth", "vdsat"):
        return f"v({vector})"
    return vector


def render(corner, models, finger_list):
    """Render the table deck of one corner."""
    return templating.render(
        DECK,
        corner=corner["name"],
        process=corner["process"],
        temp=corner["temp"],
        models=pathlib.Path(models).as_posix(),
        fingers=finger_list,
        spice_names=[grid.SPICE_NAMES[name] for name in grid.INSTANCE_QUANTITIES] + list(grid.OVERLAPS),
        vgs=grid.VGS,
        vds_segments=grid.VDS_SEGMENTS,
        vsb_axis=list(grid.vsb_axis()),
        noise_points=grid.noise_points(),
        noise_band=(grid.NOISE_FREQUENCIES[0], grid.NOISE_FREQUENCIES[-1]),
    )


def point_count():
    return len(grid.vsb_axis()) * len(grid.VDS_SEGMENTS) + len(grid.noise_points())


class Collector:
    """Gathers one corner's raw files as the run writes them."""

    def __init__(self, corner, folder, finger_list, label=None):
        self.corner = corner
        self.label = label or f"tables {corner['name']}"
        self.folder = pathlib.Path(folder)
        self.fingers = finger_list
        self.vgs = grid.vgs_axis()
        self.vds = grid.vds_axis()
        self.vsb = grid.vsb_axis()
        self.segments = [grid.axis(*segment) for segment in grid.VDS_SEGMENTS]
        shape = (len(self.vgs), len(self.vds), len(self.vsb))
        self.values = {
            finger["index"]: {name: np.full(shape, np.nan, dtype=np.float32) for name in grid.QUANTITIES}
            for finger in finger_list
        }
        noise_shape = (len(grid.NOISE_VGS), len(grid.NOISE_VDS), len(grid.NOISE_VSB))
        self.noise = {
            finger["index"]: {name: np.full(noise_shape, np.nan) for name in ("white", "flicker_low", "flicker_reference", "flicker_high")}
            for finger in finger_list
        }
        self.sweeps = set()
        self.noise_done = set()
        self.noise_points = grid.noise_points()
        self.noise_layout = None
        self.invalid = {}
        self.started = time.monotonic()

    def name(self):
        return self.label

    def fail(self, message):
        raise spice.SpiceError(f"{self.name()}: {message}")

    # Records

    def feed(self, kind, values):
        if kind == "sweep":
            self.sweep(values)
        else:
            self.noise_point(values)

    def sweep(self, values):
        if len(values) != 3:
            self.fail(f"sweep record {values} does not have three fields")
        outer, segment, vsb = int(values[0]), int(values[1]), values[2]
        if (outer, segment) in self.sweeps:
            self.fail(f"sweep {outer} {segment} is printed twice")
        if not 0 <= outer < len(self.vsb) or not 0 <= segment < len(self.segments):
            self.fail(f"sweep {outer} {segment} is not on the grid")
        if abs(vsb - self.vsb[outer]) > 1e-6:
            self.fail(f"sweep {outer} is at VSB {vsb} V, expected {self.vsb[outer]} V")
        path = self.folder / f"sweep_{outer}_{segment}.raw"
        vectors = spice.read_raw(path)
        drains = self.segments[segment]
        rows = (len(drains), len(self.vgs))
        self.check_axis(vectors, "v(gn)", np.tile(self.vgs, len(drains)), path)
        self.check_axis(vectors, "v(dn)", np.repeat(drains, len(self.vgs)), path)
        start = sum(len(previous) for previous in self.segments[:segment])
        for finger in self.fingers:
            stored = self.values[finger["index"]]
            read = {}
            for name in grid.INSTANCE_QUANTITIES + grid.OVERLAPS + ("id_terminal",):
                key = vector_name(finger["index"], finger["instance"], name)
                if key not in vectors:
                    self.fail(f"{spice.relative(path)} has no vector {key}")
                read[name] = vectors[key].reshape(rows).T

            # Turn the drain source's current into the current into the drain
            # pin. Above a microampere and below 1 V of VDS the channel carries
            # nearly all of it, so a median ratio off 1 means a wrong sign or a
            # wrong vector. Impact ionisation adds several percent at high VDS.
            read["id_terminal"] = TERMINAL_SIGN[finger["polarity"]] * read["id_terminal"]
            strong = (np.abs(read["id"]) > TERMINAL_CHECK_CURRENT) & (drains[None, :] <= TERMINAL_CHECK_VDS)
            if np.any(strong):
                ratio = float(np.median(read["id_terminal"][strong] / read["id"][strong]))
                if abs(ratio - 1) > TERMINAL_CHECK_TOLERANCE:
                    self.fail(f"{finger['geometry'].key}: drain pin current is {ratio:.4g} times the channel current above {TERMINAL_CHECK_CURRENT:g} A and below {TERMINAL_CHECK_VDS:g} V")

            # Add the overlaps, and turn ngspice's dQg/dVs and dQg/dVd into
            # positive capacitances of a normal device.
            read["cgg"] = read["cgg"] + read["cgso"] + read["cgdo"] + read["cgbo"]
            read["cgs"] = read["cgso"] - read["cgs"]
            read["cgd"] = read["cgdo"] - read["cgd"]
            for name in grid.QUANTITIES:
                stored[name][:, start:start + len(drains), outer] = read[name]
        path.unlink()
        self.sweeps.add((outer, segment))
        if segment == len(self.segments) - 1:
            done = sum(1 for _, part in self.sweeps if part == segment)
            print(f"{self.name()}: VSB {vsb:.2f} V swept ({done}/{len(self.vsb)}) after {time.monotonic() - self.started:.0f} s", flush=True)

    def check_axis(self, vectors, key, expected, path):
        if key not in vectors:
            self.fail(f"{spice.relative(path)} has no vector {key}")
        if vectors[key].shape != expected.shape or np.max(np.abs(vectors[key] - expected)) > 1e-6:
            self.fail(f"{spice.relative(path)}: {key} does not step through the grid")

    def noise_point(self, values):
        if len(values) != 4:
            self.fail(f"noise record {values} does not have four fields")
        index = int(values[0])
        points = self.noise_points
        if index in self.noise_done or not 0 <= index < len(points):
            self.fail(f"noise point {index} is out of place")
        if max(abs(a - b) for a, b in zip(values[1:], points[index])) > 1e-6:
            self.fail(f"noise point {index} is at {values[1:]}, expected {points[index]}")
        path = self.folder / f"noise_{index}.raw"
        names, table = spice.read_raw_table(path, finite=False)
        columns = self.noise_columns(names, path)
        frequency = table[:, columns["frequency"]]
        if len(frequency) != len(grid.NOISE_FREQUENCIES) or np.max(np.abs(frequency / np.array(grid.NOISE_FREQUENCIES) - 1)) > 1e-6:
            self.fail(f"{spice.relative(path)}: frequencies {list(frequency)} differ from {grid.NOISE_FREQUENCIES}")
        reference = grid.NOISE_FREQUENCIES.index(grid.FLICKER_REFERENCE_HZ)
        position = self.noise_position(points[index])

        # Sum the white parts alone, because subtracting 1/f from the total
        # loses them where flicker noise dominates.
        squares = np.where(np.isfinite(table), table, 0.0) ** 2
        broken = ~np.isfinite(table).all(axis=0)
        white = squares[-1] @ columns["white"].T
        flicker = squares[:, columns["flicker"]]
        unusable = (columns["parts"] @ broken) > 0
        for number, finger in enumerate(self.fingers):
            if unusable[number]:
                self.invalid.setdefault(finger["index"], []).append(points[index])
                continue
            stored = self.noise[finger["index"]]
            stored["white"][position] = white[number]
            stored["flicker_low"][position] = flicker[0, number]
            stored["flicker_reference"][position] = flicker[reference, number]
            stored["flicker_high"][position] = flicker[-1, number]
        path.unlink()
        self.noise_done.add(index)
        if len(self.noise_done) % (len(grid.NOISE_VGS) * len(grid.NOISE_VDS)) == 0:
            print(f"{self.name()}: noise points {len(self.noise_done)}/{len(points)} after {time.monotonic() - self.started:.0f} s", flush=True)

    def noise_columns(self, names, path):
        """Return which raw file columns hold each finger's noise parts, worked out once per run."""
        if self.noise_layout is not None and self.noise_layout[0] == names:
            return self.noise_layout[1]
        if "frequency" not in names:
            self.fail(f"{spice.relative(path)} has no frequency vector")
        parts = np.zeros((len(self.fingers), len(names)))
        white = np.zeros((len(self.fingers), len(names)))
        flicker = []
        for number, finger in enumerate(self.fingers):
            prefix = f"onoise.m.x{finger['index']}.{finger['instance']}"
            if prefix not in names or prefix + ".1overf" not in names:
                self.fail(f"{spice.relative(path)} has no noise of {prefix}")
            for column, name in enumerate(names):
                if name == prefix or name.startswith(prefix + "."):
                    parts[number, column] = 1
                    if name not in (prefix, prefix + ".1overf"):
                        white[number, column] = 1
            flicker.append(names.index(prefix + ".1overf"))
        columns = {"frequency": names.index("frequency"), "parts": parts, "white": white, "flicker": flicker}
        self.noise_layout = (list(names), columns)
        return columns

    @staticmethod
    def noise_position(point):
        vgs, vds, vsb = point
        return (grid.NOISE_VGS.index(vgs), grid.NOISE_VDS.index(vds), grid.NOISE_VSB.index(vsb))

    # Tables

    def finish(self, out_folder, kit, models):
        """Check that every point arrived, derive the noise factors and flags, and write one file per device."""
        self.fingerprint = spice.model_fingerprint(models)
        expected = len(self.vsb) * len(self.segments)
        if len(self.sweeps) != expected or len(self.noise_done) != len(self.noise_points):
            self.fail(f"{len(self.sweeps)} of {expected} sweeps and {len(self.noise_done)} noise points arrived")
        temperature = self.corner["temp"] + 273.15
        thermal_voltage = BOLTZMANN * temperature / CHARGE
        written = []
        for device in sorted({finger["geometry"].device for finger in self.fingers}):
            members = [finger for finger in self.fingers if finger["geometry"].device == device]
            lengths = sorted({finger["length_um"] for finger in members})
            widths = sorted({finger["width_um"] for finger in members})
            shape = (len(lengths), len(widths))
            arrays = {name: np.full(shape + self.values[members[0]["index"]][name].shape, np.nan, np.float32) for name in grid.QUANTITIES}
            noise_shape = shape + self.noise[members[0]["index"]]["white"].shape
            gamma = np.full(noise_shape, np.nan)
            flicker = np.full(noise_shape, np.nan)
            exponent = np.full(noise_shape, np.nan)
            model_gap = np.zeros(noise_shape, dtype=bool)
            off = np.zeros(noise_shape, dtype=bool)
            for finger in members:
                place = (lengths.index(finger["length_um"]), widths.index(finger["width_um"]))
                values = self.values[finger["index"]]
                for name in grid.QUANTITIES:
                    if not np.all(np.isfinite(values[name])):
                        self.fail(f"{finger['geometry'].key}: {name} has points that no sweep filled")
                    arrays[name][place] = values[name]
                gm = self.noise_grid(values["gm"])
                noise = self.noise[finger["index"]]
                area = finger["width_um"] * finger["length_um"] * 1e-12
                ratio = grid.NOISE_FREQUENCIES[-1] / grid.NOISE_FREQUENCIES[0]
                for point in self.invalid.get(finger["index"], []):
                    model_gap[place + self.noise_position(point)] = True
                off[place] = (gm <= 0) | (self.noise_grid(values["id"]) < grid.NOISE_CURRENT_FLOOR)
                with np.errstate(divide="ignore", invalid="ignore"):
                    conducting = gm > 0
                    gamma[place] = np.where(conducting, noise["white"] / (4 * BOLTZMANN * temperature * gm), np.nan)
                    flicker[place] = np.where(conducting, noise["flicker_reference"] * grid.FLICKER_REFERENCE_HZ * area / gm ** 2, np.nan)
                    exponent[place] = np.log(noise["flicker_low"] / noise["flicker_high"]) / math.log(ratio)
            # Keep out of every lookup the points where the model's noise is
            # not a number and those where the finger carries less than the
            # current floor. Any other gap is a fault of the run.
            noise_valid = np.isfinite(gamma) & np.isfinite(flicker) & np.isfinite(exponent)
            unexplained = np.count_nonzero(~noise_valid & ~model_gap & ~off)
            if unexplained:
                self.fail(f"{device}: {unexplained} noise factors are not finite where the model gave noise and gm")
            noise_valid &= ~model_gap & ~off
            print(
                f"{self.name()}: {device} has {np.count_nonzero(model_gap)} noise points without model noise"
                f" and {np.count_nonzero(off & ~model_gap)} below {grid.NOISE_CURRENT_FLOOR:g} A, both kept out of lookups",
                flush=True,
            )
            current = arrays["id"].astype(np.float64)
            with np.errstate(divide="ignore", invalid="ignore"):
                efficiency = np.where(current > 0, arrays["gm"] / current, 0.0)
            unphysical = efficiency > 1 / thermal_voltage
            path = table_path(out_folder, device, self.corner["name"])
            save_table(
                path,
                format=np.int64(grid.FORMAT),
                grid=np.str_(grid.signature()),
                kit=np.str_(kit),
                models=np.str_(pathlib.Path(models).as_posix()),
                fingerprint=np.str_(self.fingerprint),
                device=np.str_(device),
                corner=np.str_(self.corner["name"]),
                process=np.str_(self.corner["process"]),
                temp=np.float64(self.corner["temp"]),
                generator=np.str_("whitefloor.tables.build"),
                lengths_um=np.array(lengths),
                widths_um=np.array(widths),
                vgs=self.vgs,
                vds=self.vds,
                vsb=self.vsb,
                unphysical=unphysical,
                noise_vgs=np.array(grid.NOISE_VGS),
                noise_vds=np.array(grid.NOISE_VDS),
                noise_vsb=np.array(grid.NOISE_VSB),
                noise_valid=noise_valid,
                gamma=gamma,
                flicker_nf=flicker,
                flicker_exponent=exponent,
                **arrays,
            )
            flagged = int(np.count_nonzero(unphysical))
            print(f"{self.name()}: wrote {spice.relative(path)}, {flagged} points flagged with gm/ID above 1/UT", flush=True)
            written.append(path)
        return written

    def noise_grid(self, table):
        """Return a stored quantity at every noise point, read from the main grid."""
        try:
            return grid.subgrid(table, (self.vgs, self.vds, self.vsb), (grid.NOISE_VGS, grid.NOISE_VDS, grid.NOISE_VSB))
        except ValueError as error:
            self.fail(f"noise subgrid: {error}")


def save_table(path, **arrays):
    """Write a table file whole, so that a stopped build leaves no half-written table."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial.npz")
    np.savez(partial, **arrays)
    os.replace(partial, path)


# Build

def corner_job(corner, models, finger_list, folder, name=None):
    """Return the run of one corner's deck and the collector that its records feed."""
    folder = spice.prepare_folder(folder)
    for stale in folder.glob("*.raw"):
        stale.unlink()
    collector = Collector(corner, folder, finger_list, name)
    job = spice.Job(
        name=collector.name(),
        bench="tables",
        deck=render(corner, models, finger_list),
        folder=folder,
        kinds=("sweep", "noise"),
        points=point_count(),
        progress=collector.feed,
    )
    return job, collector


def build(corner_names, out_folder=DEFAULT_FOLDER, kit=spice.KIT, device_names=DEVICES, workers=None, environ=None):
    """Build the tables of the named corners side by side, one ngspice run each, and return the files written."""
    try:
        corner_list = corner_file.load_corners(corner_file.LIMITS, list(corner_names))
    except corner_file.CornerError as error:
        raise TableError(str(error)) from error
    try:
        models = spice.models_path(environ, kit)
    except spice.SpiceError as error:
        raise TableError(str(error)) from error
    out_folder = pathlib.Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    finger_list = fingers(device_names)
    jobs = []
    collectors = []
    for corner in corner_list:
        job, collector = corner_job(corner, models, finger_list, out_folder / "runs" / corner["name"])
        jobs.append(job)
        collectors.append(collector)
    print(f"tables: {len(jobs)} corners, {len(finger_list)} fingers, {point_count()} sweeps and noise points each", flush=True)

    # Run one corner more than there are cores. On two cores, three at a
    # time leave no core idle in the last round and thrash the caches less
    # than all five at once.
    try:
        outputs = spice.run_all(jobs, workers=workers or spice.cores() + 1, environ=environ)
    except spice.SpiceError as error:
        raise TableError(str(error)) from error
    written = []
    for collector in collectors:
        try:
            written.extend(collector.finish(out_folder, kit, models))
        except spice.SpiceError as error:
            raise TableError(str(error)) from error
    seconds = {job.name.split()[-1]: round(outputs[job.name].seconds, 1) for job in jobs}
    return written, seconds


def write_index(out_folder, written, seconds, kit):
    """Write the list of table files, which make uses as the target of the tables step."""
    index = {
        "generator": "whitefloor.tables.build",
        "kit": kit,
        "files": sorted(pathlib.Path(path).name for path in written),
        "seconds": seconds,
    }
    path = pathlib.Path(out_folder) / "index.json"
    path.write_text(json.dumps(index, indent=2) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the gm/ID tables.")
    parser.add_argument("--corner", action="append", help="corner of the limits file, repeatable (default: all five)")
    parser.add_argument("--out", default=str(DEFAULT_FOLDER), help="folder of the table files")
    parser.add_argument("--kit", default=spice.KIT, help="kit under PDK_ROOT")
    parser.add_argument("--workers", type=int, default=None, help="ngspice runs side by side (default: one more than the cores)")
    arguments = parser.parse_args(argv)
    try:
        written, seconds = build(arguments.corner or CORNERS, arguments.out, arguments.kit, workers=arguments.workers)
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    index = write_index(arguments.out, written, seconds, arguments.kit)
    print(f"tables: {len(written)} files listed in {spice.relative(index)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
