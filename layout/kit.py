import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import pya                      # noqa: E402
import sg13g2_pycell_lib        # noqa: E402,F401  registers the SG13_dev PCells

# GDS LAYERS (drawing, pin)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
PIN, TEXT = 2, 25


class Sheet:
    """One top cell in um, with the kit's PCells, rectangles and port labels."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def place(self, device, x, y, rotation=0, mirror=False, **params):
        """A kit PCell of SG13_dev with its parameters given as strings or numbers, e.g. w="2u"."""
        cell = self.layout.create_cell(device, "SG13_dev", params)
        if cell is None:
            raise ValueError(f"no PCell {device}")
        self.top.insert(pya.DCellInstArray(cell.cell_index(),
                                           pya.DCplxTrans(1, rotation, mirror, x, y)))
        return cell

    def rect(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def port(self, layer, name, x1, y1, x2, y2):
        """A port: its metal, the pin shape and the label at the centre."""
        number = LAYERS[layer][0]
        self.rect(layer, x1, y1, x2, y2)
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layout.layer(number, PIN)).insert(box)
        self.top.shapes(self.layout.layer(number, TEXT)).insert(pya.DText(name, box.center().x, box.center().y))

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)
