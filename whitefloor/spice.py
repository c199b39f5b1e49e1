"""ngspice run folders."""

import os
import pathlib

# Load the kit the way its own ngspice init file does, and keep one thread.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def prepare_folder(folder):
    """Make a run folder with the project's ngspice init file and return it."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def environment(environ=None):
    """Return the environment of one ngspice run, limited to one thread."""
    return dict(os.environ if environ is None else environ, OMP_NUM_THREADS="1")
