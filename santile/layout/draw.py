try:
    import pya
except ImportError:  # outside the KLayout application
    import klayout.db as pya

from santile import geometry
from santile.errors import KitError
from santile.geometry import Box, to_dbu


class Drawer:
    def __init__(self, kit, layout=None):
        self.kit = kit
        self.layout = layout or pya.Layout()
        self.layout.dbu = geometry.DBU_UM
        self.layout.technology_name = kit.technology_name
        self.grid = to_dbu(kit.rule("grid"))
        self._layers = {}

    def rule(self, name):
        return to_dbu(self.kit.rule(name))

    def layer(self, name):
        if name not in self._layers:
            number, datatype = self.kit.layer(name)
            self._layers[name] = self.layout.layer(number, datatype)
        return self._layers[name]

    # PCELLS
    def pcell(self, name, **params):
        if pya.Library.library_by_name(self.kit.pcell_library) is None:
            raise KitError(f"the PCell library {self.kit.pcell_library} is not loaded; run "
                           f"under 'klayout -zz -r' with KLAYOUT_PATH at the kit's klayout folder")
        cell = self.layout.create_cell(name, self.kit.pcell_library,
                                       {key: str(value) for key, value in params.items()})
        if cell is None:
            raise KitError(f"{self.kit.pcell_library} has no PCell '{name}'")
        return cell

    def shapes(self, cell, layer, trans=None):
        """Boxes of a cell's shapes on a layer, through a transformation."""
        region = pya.Region(cell.begin_shapes_rec(self.layer(layer)))
        region.merge()
        if trans is not None:
            region.transform(trans)
        boxes = [Box(b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in region.each())]
        return sorted(boxes, key=lambda b: (b.bottom, b.left))

    def extent(self, cell, layer, trans=None):
        boxes = self.shapes(cell, layer, trans)
        if not boxes:
            raise KitError(f"cell {cell.name} has nothing on {layer}")
        result = boxes[0]
        for box in boxes[1:]:
            result = result.union(box)
        return result

    @staticmethod
    def insert(parent, child, trans):
        return parent.insert(pya.CellInstArray(child.cell_index(), trans))

    # SHAPES
    def rect(self, cell, layer, box):
        if box.width <= 0 or box.height <= 0:
            raise ValueError(f"empty rectangle {box} on {layer} in {cell.name}")
        cell.shapes(self.layer(layer)).insert(pya.Box(box.left, box.bottom, box.right, box.top))

    def pin(self, cell, net, box, metal="Metal1"):
        """A port: the metal, its pin shape and a text label, in the top cell."""
        self.rect(cell, metal, box)
        self.rect(cell, f"{metal}.pin", box)
        x, y = box.center
        cell.shapes(self.layer(f"{metal}.text")).insert(pya.Text(net, pya.Trans(x, y)))

    def poly_contact(self, cell, x, y):
        """A gate contact centred at (x, y): Cont, its GatPoly pad and Metal1 over it."""
        size = self.rule("Cnt_a")
        half = size // 2
        cont = Box(x - half, y - half, x - half + size, y - half + size)
        self.rect(cell, "Cont", cont)
        self.rect(cell, "GatPoly", cont.enlarged(self.rule("Cnt_d")))
        self.rect(cell, "Metal1", cont.enlarged(self.rule("M1_c1")))
        return cont

    def write(self, cell, path):
        """Write one cell and what it holds; a failed write leaves no file behind."""
        import os
        path = str(path)
        tmp = path + ".part"
        options = pya.SaveLayoutOptions()
        options.format = "GDS2"
        options.select_cell(cell.cell_index())
        try:
            self.layout.write(tmp, options)
            os.replace(tmp, path)
        finally:
            if os.path.exists(tmp):
                os.remove(tmp)
