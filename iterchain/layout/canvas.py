# =============================================================================
# canvas.py          net-tagged rectangles in nanometres
# =============================================================================

from dataclasses import dataclass

import gdstk
import klayout.db as db


@dataclass(frozen=True)
class Box:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str = ""
    purpose: str = "drawing"

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


class Canvas:
    def __init__(self, kit):
        self.kit = kit
        self.boxes = []
        self.labels = []

    def add(self, layer, x0, y0, x1, y1, net="", purpose="drawing"):
        grid = self.kit.grid
        for value in (x0, y0, x1, y1):
            if value % grid:
                raise ValueError(f"{layer} corner {value} nm is off the {grid} nm grid")
        box = Box(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), net, purpose)
        self.boxes.append(box)
        return box

    def label(self, layer, x, y, text):
        self.labels.append((layer, x, y, text))

    def on(self, layer, purpose="drawing"):
        return [box for box in self.boxes if box.layer == layer and box.purpose == purpose]

    def region(self, layer, purpose="drawing", net=None):
        region = db.Region()
        for box in self.on(layer, purpose):
            if net is None or box.net == net:
                region.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
        return region.merged()

    def nets(self, layer):
        return sorted({box.net for box in self.on(layer)})

    def to_gdstk(self, name):
        cell = gdstk.Cell(name)
        for box in self.boxes:
            layer, datatype = self.kit.layer(box.layer, box.purpose)
            cell.add(gdstk.rectangle((box.x0 / 1000, box.y0 / 1000), (box.x1 / 1000, box.y1 / 1000),
                                     layer=layer, datatype=datatype))
        for layer, x, y, text in self.labels:
            number, texttype = self.kit.layer(layer, "text")
            cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=texttype))
        return cell
