import pya

from jutrack import template as tp
from jutrack.pcells.shapes import box, square


class Guard(pya.PCellDeclarationHelper):
    """Rails, ptap1 and ntap1 strips, wells and implant bands of one cell."""

    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "Width in sites", default=1)

    def display_text_impl(self):
        return f"guard(sites={self.sites})"

    def coerce_parameters_impl(self):
        self.sites = max(1, self.sites)

    def produce_impl(self):
        width = tp.cell_width(self.sites)
        cell = self.cell
        box(cell, "prBoundary", 0, 0, width, tp.SITE_HEIGHT)

        # RAILS AND STRIPS
        for y in (tp.VSS_Y, tp.VDD_Y):
            box(cell, "Metal1", 0, y - tp.RAIL_WIDTH / 2, width, y + tp.RAIL_WIDTH / 2)
            box(cell, "Activ", 0, y - tp.TAP_WIDTH / 2, width, y + tp.TAP_WIDTH / 2)
            for site in range(self.sites):
                x = tp.TAP_CONT_OFFSET + site * tp.TAP_CONT_PITCH
                square(cell, "Cont", x, y, tp.RULES["Cnt.a"])

        # IMPLANT AND WELL
        left, right = -tp.PSD_OVERHANG, width + tp.PSD_OVERHANG
        box(cell, "pSD", left, tp.VSS_Y - tp.PSD_TAP_HALF, right, tp.VSS_Y + tp.PSD_TAP_HALF)
        box(cell, "pSD", left, tp.PSD_PMOS_BOTTOM, right, tp.PSD_PMOS_TOP)
        box(cell, "NWell", -tp.NWELL_OVERHANG, tp.NWELL_BOTTOM,
            width + tp.NWELL_OVERHANG, tp.NWELL_TOP)
