"""Drawing helpers over klayout.db, in um."""

import math

import klayout.db as db


class LayoutError(ValueError):
    pass


def accepted_draws(count, draw, check):
    """count sizes from draw() that check(size) accepts, and the number of draws it refused."""
    sizes, refused = [], 0
    while len(sizes) < count:
        size = draw()
        try:
            check(size)
        except LayoutError:
            refused += 1
            continue
        sizes.append(size)
    return sizes, refused


class Canvas:
    def __init__(self, kit, layout, cell):
        self.kit = kit
        self.layout = layout
        self.cell = cell

    def index(self, name):
        layer, datatype = self.kit.layer(name)
        return self.layout.layer(layer, datatype)

    def box(self, x0, y0, x1, y1):
        snap = self.kit.snap
        return db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))

    def rect(self, name, x0, y0, x1, y1):
        box = self.box(x0, y0, x1, y1)
        if box.width() <= 0 or box.height() <= 0:
            raise LayoutError(f"empty {name} rectangle at ({x0}, {y0}) to ({x1}, {y1})")
        self.cell.shapes(self.index(name)).insert(box)
        return box

    def place(self, child, x=0.0, y=0.0, mirror=False):
        trans = db.DCplxTrans(1.0, 0.0, mirror, x, y)
        return self.cell.insert(db.DCellInstArray(child.cell_index(), trans))

    def cuts(self, cut, x0, y0, x1, y1, enclosure=None):
        """Fills a box with a centred array of cuts, keeping the enclosure on every side."""
        rule = self.kit.cuts[cut]
        size, space = rule["size"], rule["space"]
        if enclosure is None:
            enclosure = max(rule.get("below", 0.0), rule.get("above", 0.0))
        x0, x1 = min(x0, x1) + enclosure, max(x0, x1) - enclosure
        y0, y1 = min(y0, y1) + enclosure, max(y0, y1) - enclosure
        columns = int(math.floor((x1 - x0 + space) / (size + space) + 1e-9))
        rows = int(math.floor((y1 - y0 + space) / (size + space) + 1e-9))
        if columns < 1 or rows < 1:
            raise LayoutError(f"no room for a {cut} cut in ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})")
        pitch = size + space
        left = self.kit.snap((x0 + x1) / 2 - (columns * pitch - space) / 2)
        bottom = self.kit.snap((y0 + y1) / 2 - (rows * pitch - space) / 2)
        for column in range(columns):
            for row in range(rows):
                cx = left + column * pitch
                cy = bottom + row * pitch
                self.rect(cut, cx, cy, cx + size, cy + size)
        return columns * rows

    def via(self, lower, upper, x0, y0, x1, y1):
        """Cuts between two adjacent wiring layers, over a box that both already cover."""
        metals = self.kit.metals
        if metals.index(upper) != metals.index(lower) + 1:
            raise LayoutError(f"{lower} and {upper} are not adjacent wiring layers")
        return self.cuts(self.kit.cut_below[upper], x0, y0, x1, y1)

    def pin(self, metal, text, x0, y0, x1, y1):
        """A port: pin shape and label on the metal's own layers, in this cell."""
        self.rect(f"{metal}_pin", x0, y0, x1, y1)
        label = self.index(f"{metal}_label")
        centre = self.box(x0, y0, x1, y1).center()
        self.cell.shapes(label).insert(db.DText(text, db.DTrans(centre.x, centre.y)))


def read_cell(layout, path, name, new_name, centre_on=None):
    """Copies cell NAME of a GDS file, flattened, into LAYOUT as NEW_NAME.

    With centre_on (a layer index of LAYOUT) the copy is moved so that the bounding box of
    that layer is centred on the origin.
    """
    source = db.Layout()
    try:
        source.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} can't be read: {error}") from None
    if not source.has_cell(name):
        raise LayoutError(f"{path} has no cell {name}")
    target = layout.create_cell(new_name)
    target.copy_tree(source.cell(name))
    target.flatten(True)
    if centre_on is not None:
        box = target.bbox_per_layer(centre_on)
        if box.empty():
            raise LayoutError(f"cell {name} of {path} has nothing on the layer to centre on")
        target.transform(db.Trans(-box.center().x, -box.center().y))
    return target


def take_pins(kit, cell):
    """Removes the labels and pin shapes of CELL and returns {label: box} of its pins, in um.

    A cell that is placed inside another keeps no labels of its own, because signoff reads the
    flattened layout and would take them for ports of the cell above.
    """
    layout = cell.layout()
    found = {}
    for metal in kit.metals:
        label_layer = layout.find_layer(*kit.layer(f"{metal}_label"))
        pin_layer = layout.find_layer(*kit.layer(f"{metal}_pin"))
        if label_layer is None:
            continue
        pins = [] if pin_layer is None else [shape.dbbox() for shape in cell.shapes(pin_layer).each()]
        for shape in cell.shapes(label_layer).each():
            if not shape.is_text():
                continue
            point = shape.dtext.trans.disp
            box = next((pin for pin in pins if pin.contains(db.DPoint(point.x, point.y))), None)
            if box is None:
                raise LayoutError(f"label {shape.text_string} of {cell.name} is on no {metal} pin shape")
            found[shape.text_string] = (metal, box)
        cell.shapes(label_layer).clear()
        if pin_layer is not None:
            cell.shapes(pin_layer).clear()
    return found
