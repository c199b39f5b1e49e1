"""Binary raw files written by the tests"""

import numpy as np


def raw_file(path, values, flags="real", names=("v(a)", "v(b)")):
    """Write a raw file as ngspice's write command does, one row of values per point."""
    header = (
        f"Title: test\nPlotname: DC\nFlags: {flags}\nNo. Variables: {len(names)}\nNo. Points: {len(values)}\nVariables:\n"
        + "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names))
        + "Binary:\n"
    )
    path.write_bytes(header.encode() + np.asarray(values, dtype="<f8").tobytes())
    return path
