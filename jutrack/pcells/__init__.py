import pya

from jutrack.pcells.guard import Guard

LIBRARY = "JU_PCELLS"


class JutrackPCells(pya.Library):

    def __init__(self):
        self.description = "jutrack PCells"
        self.layout().register_pcell("guard", Guard())
        self.register(LIBRARY)


def load():
    if pya.Library.library_by_name(LIBRARY) is None:
        JutrackPCells()
    return LIBRARY
