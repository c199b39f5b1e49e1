"""GDS writer for laygo2 designs."""

import pathlib

import klayout.db as kdb
import numpy as np
import laygo2

from whitefloor.layout import tech

CUT_LAYERS = {("licon1", "drawing"), ("mcon", "drawing"), ("via", "drawing"), ("via2", "drawing"), ("via3", "drawing")}

# Text height of the labels, which only sets how large a viewer draws them
LABEL_SIZE_NM = 200

TRANSFORMS = {
    "R0": np.array([[1, 0], [0, 1]]),
    "MX": np.array([[1, 0], [0, -1]]),
    "MY": np.array([[-1, 0], [0, 1]]),
    "R180": np.array([[-1, 0], [0, -1]]),
}


def _matrix(transform):
    if transform not in TRANSFORMS:
        raise ValueError(f"transform {transform} is not supported by the GDS writer")
    return TRANSFORMS[transform]


def rect_box(rect, offset=(0, 0), transform="R0"):
    """Return (x0, y0, x1, y1) of a laygo2 Rect, with its extensions, after a placement."""
    xy = np.sort(np.asarray(rect.xy), axis=0)
    extension = np.array([[-rect.hextension, -rect.vextension], [rect.hextension, rect.vextension]])
    corners = np.dot(xy + extension, _matrix(transform).T) + np.asarray(offset)
    x0, x1 = sorted(int(v) for v in corners[:, 0])
    y0, y1 = sorted(int(v) for v in corners[:, 1])
    return x0, y0, x1, y1


def flatten(design):
    """Return every shape of a design as (layer key, box) and every text as (layer key, x, y, string)."""
    boxes = []
    texts = []
    for name in sorted(design.keys()):
        item = design[name]
        if isinstance(item, laygo2.object.physical.VirtualInstance):
            for element_name in sorted(item.native_elements):
                element = item.native_elements[element_name]
                if isinstance(element, laygo2.object.physical.Rect):
                    boxes.append((tuple(element.layer), rect_box(element, item.xy, item.transform)))
                elif isinstance(element, laygo2.object.physical.Text):
                    point = np.dot(np.asarray(element.xy), _matrix(item.transform).T) + np.asarray(item.xy)
                    texts.append((tuple(element.layer), int(point[0]), int(point[1]), element.text))
        elif isinstance(item, laygo2.object.physical.Pin):
            xy = np.sort(np.asarray(item.xy), axis=0)
            x0, y0, x1, y1 = (int(v) for v in (xy[0, 0], xy[0, 1], xy[1, 0], xy[1, 1]))
            metal = item.layer[0]
            boxes.append(((metal, "pin"), (x0, y0, x1, y1)))
            texts.append(((metal, "pin"), (x0 + x1) // 2, (y0 + y1) // 2, item.netname))
        elif isinstance(item, laygo2.object.physical.Rect):
            boxes.append((tuple(item.layer), rect_box(item)))
        elif isinstance(item, laygo2.object.physical.Text):
            texts.append((tuple(item.layer), int(item.xy[0]), int(item.xy[1]), item.text))
    return boxes, texts


def to_layout(design, cellname=None):
    """Build a klayout layout of one cell from a laygo2 design."""
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    cell = layout.create_cell(cellname or design.cellname)
    boxes, texts = flatten(design)
    regions = {}
    for key, (x0, y0, x1, y1) in boxes:
        if key not in tech.LAYERS:
            raise KeyError(f"shape on layer {key} that the technology table does not have")
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty shape on layer {key}: {(x0, y0, x1, y1)}")
        regions.setdefault(key, kdb.Region()).insert(kdb.Box(x0, y0, x1, y1))
    for key in sorted(regions):
        index = layout.layer(*tech.LAYERS[key])
        region = regions[key]
        if key not in CUT_LAYERS:
            region = region.merged()
        cell.shapes(index).insert(region)
    for key, x, y, string in sorted(texts):
        index = layout.layer(*tech.LAYERS[key])
        text = kdb.Text(string, kdb.Trans(x, y))
        text.size = LABEL_SIZE_NM
        cell.shapes(index).insert(text)
    return layout, cell


def write(design, path, cellname=None):
    """Write a laygo2 design as one flat GDS cell, with fixed timestamps."""
    layout, cell = to_layout(design, cellname)
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.gds2_libname = "whitefloor"
    layout.write(str(path), options)
    return layout, cell
