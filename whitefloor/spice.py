"""ngspice runs"""

import concurrent.futures
import dataclasses
import hashlib
import math
import os
import pathlib
import re
import shutil
import subprocess
import time

import numpy as np

# Load the kit the way its own ngspice init file does, and keep one thread.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT = "sky130A"
LIBRARY = pathlib.Path("libs.tech") / "combined" / "sky130.lib.spice"
MODELS = pathlib.Path(KIT) / LIBRARY

# ngspice carries on after most errors and often exits with code 0, so every
# line that is not a record, on either stream, is searched for these words.
FAULTS = re.compile(
    r"error|fatal|abort|no such|not found|can't|cannot|singular|too small|iteration limit|checkvalid"
    r"|not available|zero length",
    re.IGNORECASE,
)


class SpiceError(Exception):
    """An ngspice run that cannot start, fails, or prints what cannot be read."""


@dataclasses.dataclass(frozen=True)
class Job:
    """One deck to run: its name in the logs, the bench name it echoes, record kinds and exact point count.

    A progress function, if given, is called with the kind and values of each record as it arrives.
    """

    name: str
    bench: str
    deck: str
    folder: pathlib.Path
    kinds: tuple
    points: int
    progress: object = None


@dataclasses.dataclass
class Output:
    """What one run printed between its begin and end lines."""

    name: str
    header: list
    records: dict
    log: pathlib.Path = None
    seconds: float = None


# Kit and run folders

def models_path(environ=None, kit=KIT):
    """Return the kit's combined model library under PDK_ROOT."""
    environ = os.environ if environ is None else environ
    root = environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    if not (pathlib.Path(root) / kit).is_dir():
        raise SpiceError(f"kit {kit} is not installed under PDK_ROOT {root}")
    path = pathlib.Path(root) / kit / LIBRARY
    if not path.is_file():
        raise SpiceError(f"no {kit} model library at {path}")
    return path


def model_fingerprint(models):
    """Return a digest of the model library and every file beside it, which it includes."""
    folder = pathlib.Path(models).parent
    digest = hashlib.sha256()
    for path in sorted(item for item in folder.rglob("*") if item.is_file()):
        digest.update(path.relative_to(folder).as_posix().encode() + b"\0")
        digest.update(path.read_bytes())
    return digest.hexdigest()


def prepare_folder(folder):
    """Make a run folder with the project's ngspice init file and return it."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def environment(environ=None):
    """Return the environment of one ngspice run, limited to one thread."""
    return dict(os.environ if environ is None else environ, OMP_NUM_THREADS="1")


# Output reader

class Reader:
    """Reads a run's output line by line, so that a run can be stopped at its point count."""

    def __init__(self, name, kinds, points, source, progress=None):
        self.name = name
        self.progress = progress
        self.kinds = set(kinds)
        self.points = points
        self.source = source
        self.header = None
        self.ended = False
        self.count = 0
        self.records = {kind: [] for kind in kinds}
        self.number = 0

    def fail(self, message):
        raise SpiceError(f"{self.source}:{self.number}: {message}")

    def feed(self, line):
        self.number += 1
        fields = line.split()
        if not fields:
            return
        if fields[0] == self.name and fields[1:2] in (["begin"], ["end"]):
            self.marker(fields, line)
            return
        if fields[0] not in self.kinds:
            if FAULTS.search(line):
                self.fail(f"ngspice reported: {line.strip()}")
            return
        if self.header is None or self.ended:
            self.fail(f"record outside the bench's output: {line.strip()}")
        try:
            values = tuple(float(field) for field in fields[1:])
        except ValueError:
            self.fail(f"unparsed line: {line.strip()}")
        if not values:
            self.fail(f"unparsed line: {line.strip()}")
        if not all(math.isfinite(value) for value in values):
            self.fail(f"not a finite number: {line.strip()}")
        self.count += 1
        if self.count > self.points:
            self.fail(f"the run exceeds its point count of {self.points}")
        self.records[fields[0]].append(values)
        if self.progress is not None:
            self.progress(fields[0], values)

    def marker(self, fields, line):
        if fields[1] == "begin":
            if self.header is not None:
                self.fail(f"second begin line: {line.strip()}")
            self.header = fields[2:]
        else:
            if self.header is None or self.ended:
                self.fail(f"end line out of place: {line.strip()}")
            self.ended = True

    def finish(self):
        if self.header is None:
            raise SpiceError(f"{self.source}: no output of {self.name} (begin line missing)")
        if not self.ended:
            raise SpiceError(f"{self.source}: output of {self.name} is truncated (end line missing)")
        if self.count != self.points:
            raise SpiceError(f"{self.source}: {self.name} printed {self.count} points, expected {self.points}")
        return Output(self.name, self.header, self.records)


def read_output(text, name, kinds, points, source="ngspice output"):
    """Read a whole output text, as a run does while it streams."""
    reader = Reader(name, kinds, points, source)
    for line in text.splitlines():
        reader.feed(line)
    return reader.finish()


def check_errors(text, source):
    """Fail on any line of ngspice's error stream that reports a fault."""
    for number, line in enumerate(text.splitlines(), 1):
        if FAULTS.search(line):
            raise SpiceError(f"{source}:{number}: ngspice reported: {line.strip()}")


# Binary raw files

def read_raw_table(path, finite=True):
    """Return the vector names and the values, one row per point, of a real binary raw file.

    Values that are not finite fail the read unless finite is False.
    """
    path = pathlib.Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise SpiceError(f"{relative(path)}: cannot read the raw file: {error}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{relative(path)}: not a binary raw file (no Binary: line)")
    try:
        lines = data[:marker].decode("ascii").splitlines()
    except UnicodeDecodeError as error:
        raise SpiceError(f"{relative(path)}: garbled raw file header") from error
    fields = {}
    for number, line in enumerate(lines):
        if line == "Variables:":
            variables = lines[number + 1:]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    else:
        raise SpiceError(f"{relative(path)}: raw file header has no variable list")
    if fields.get("Flags") != "real":
        raise SpiceError(f"{relative(path)}: only real raw files are read, this one is {fields.get('Flags')!r}")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        names = [variables[index].split("\t")[2] for index in range(count)]
    except (KeyError, ValueError, IndexError) as error:
        raise SpiceError(f"{relative(path)}: garbled raw file header") from error
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise SpiceError(
            f"{relative(path)}: raw file holds {len(body)} bytes of data, expected {8 * count * points}"
            f" for {points} points of {count} vectors"
        )
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if finite and not np.all(np.isfinite(values)):
        raise SpiceError(f"{relative(path)}: raw file holds values that are not finite")
    if len(set(names)) != len(names):
        raise SpiceError(f"{relative(path)}: raw file names a vector twice")
    return names, values


def read_raw(path, finite=True):
    """Return the vectors of a real binary raw file that ngspice's write command made, by name."""
    names, values = read_raw_table(path, finite)
    return {name: values[:, index].copy() for index, name in enumerate(names)}


# Runs

def relative(path):
    """Return a path relative to the project's root where it lies inside it."""
    path = pathlib.Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def run(job, environ=None):
    """Run one deck in batch mode and return its records.

    The deck must echo 'BENCH begin', then one line 'KIND value ...' per point,
    then 'BENCH end'. The run is stopped as soon as it prints more points than
    the job allows.
    """
    ngspice = shutil.which("ngspice", path=(environ or os.environ).get("PATH"))
    if ngspice is None:
        raise SpiceError("ngspice is not on the PATH")
    folder = prepare_folder(job.folder)
    deck = folder / f"{job.bench}.spice"
    deck.write_text(job.deck)
    log = deck.with_suffix(".log")
    errors = deck.with_suffix(".err")
    reader = Reader(job.bench, job.kinds, job.points, relative(log), job.progress)
    start = time.monotonic()
    print(f"{job.name}: ngspice started in {relative(folder)}", flush=True)

    # Keep stderr apart, because its unbuffered progress lines would land inside records.
    with open(log, "w") as stream, open(errors, "w") as error_stream:
        process = subprocess.Popen(
            [ngspice, "-b", deck.name],
            cwd=folder,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=error_stream,
            env=environment(environ),
            text=True,
        )
        try:
            for line in process.stdout:
                stream.write(line)
                reader.feed(line)
            code = process.wait()
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()
            process.stdout.close()
    seconds = time.monotonic() - start
    print(f"{job.name}: ngspice finished with exit code {code} after {seconds:.1f} s, {reader.count} points", flush=True)
    if code != 0:
        raise SpiceError(f"{job.name}: ngspice exited with code {code}, see {relative(log)}")
    check_errors(errors.read_text(), relative(errors))
    output = reader.finish()
    output.log = log
    output.seconds = seconds
    return output


def cores():
    """Return the cores this process may run on, which taskset can limit below the machine's count."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def run_all(jobs, workers=None, environ=None):
    """Run several decks side by side, one ngspice process each, and return their outputs by name.

    Every run goes to its end, and then the first failure is raised.
    """
    jobs = list(jobs)
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise SpiceError(f"two runs share a name: {names}")
    workers = workers or min(len(jobs), cores())
    outputs = {}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(workers, 1)) as pool:
        futures = {pool.submit(run, job, environ): job.name for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            try:
                outputs[futures[future]] = future.result()
            except SpiceError as error:
                failures.append(str(error))
    if failures:
        raise SpiceError("; ".join(sorted(failures)))
    return {name: outputs[name] for name in names}
