import pya

from jutrack.pcells.guard import Guard
from jutrack.pcells.latch import Latch
from jutrack.pcells.network import Network
from jutrack.pcells.precharge import Precharge
from jutrack.pcells.stack import Stack
from jutrack.pcells.validation import Validation

LIBRARY = "JU_PCELLS"


class JutrackPCells(pya.Library):

    def __init__(self):
        self.description = "jutrack PCells"
        self.layout().register_pcell("guard", Guard())
        self.layout().register_pcell("stack", Stack())
        self.layout().register_pcell("precharge", Precharge())
        self.layout().register_pcell("latch", Latch())
        self.layout().register_pcell("validation", Validation())
        self.layout().register_pcell("network", Network())
        self.register(LIBRARY)


def load():
    if pya.Library.library_by_name(LIBRARY) is None:
        JutrackPCells()
    return LIBRARY
