from jutrack.layout.draw import new_cell

SITES = 2      # one site leaves the ptap1 pSD below pSD.k


def build(layout):
    return new_cell(layout, "JU_TAP", SITES)
