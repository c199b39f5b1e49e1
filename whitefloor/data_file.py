"""Reading and writing of the committed data files in data/"""

import hashlib
import math
import os
import pathlib
import subprocess
import tomllib

from whitefloor import spice


class DataFileError(Exception):
    """A data file that is missing or cannot be read as TOML."""

    def __init__(self, message, missing=False):
        super().__init__(message)
        self.missing = missing


# Values

def is_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def is_count(value):
    return not isinstance(value, bool) and isinstance(value, int) and value >= 1


def number(value):
    """Return a figure to six significant digits."""
    return f"{value:.6g}"


def exact(value):
    """Return a float in the digits that read back to the same float."""
    return repr(float(value))


def numbers(values):
    return "[" + ", ".join(number(value) for value in values) + "]"


def quoted(text):
    return f'"{text}"'


def inline(fields):
    return "{ " + ", ".join(f"{key} = {value}" for key, value in fields) + " }"


def sha256(text):
    return hashlib.sha256(text.encode()).hexdigest()


# Files

def read(path):
    """Return the tables of a TOML file, or fail saying whether it is missing or garbled."""
    path = pathlib.Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DataFileError(f"{spice.relative(path)} does not exist", missing=True) from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DataFileError(str(error)) from error


def write(path, text, label):
    """Write a file through a partial copy, so that a stopped run leaves the old file whole."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial")
    partial.write_text(text)
    os.replace(partial, path)
    print(f"{label}: wrote {spice.relative(path)}", flush=True)


# Commit of the generator

def git(root, *arguments):
    return subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True, check=True).stdout


def commit(inputs, root=spice.ROOT):
    """Return the short commit of HEAD and the inputs among those given that differ from it.

    An input counts as changed when it is modified, staged or not yet tracked.
    """
    try:
        relative = [pathlib.Path(path).resolve().relative_to(pathlib.Path(root).resolve()).as_posix() for path in inputs]
        head = git(root, "rev-parse", "--short", "HEAD").strip()
        status = git(root, "status", "--porcelain", "--untracked-files=all", "--", *relative)
    except (OSError, ValueError, subprocess.CalledProcessError) as error:
        raise DataFileError(f"cannot read the commit of the generator from git: {error}") from error
    changed = sorted({line[3:].strip() for line in status.splitlines() if line.strip()})
    return head, changed
