from jutrack.layout import tripletrack

NAME = "JU_BSTTL_NAND2_X1"

# STACK, gates and contact columns left to right: (A_T, B_T) and the dummies (A_T, A_F),
# (B_F, B_T) on n1, then the footer, then (B_F, A_T), (B_T, A_F), (B_F, A_F) on n2. The
# order within each pair was chosen in the leakage bench, see the datasheet's Balance section.
STACK_GATES = ["A_T", "B_T", "A_T", "A_F", "B_F", "B_T"] + ["V"] * 6 + \
              ["B_F", "A_T", "B_T", "A_F", "B_F", "A_F"]
STACK_NODES = ["n1", "x1", "n0", "x2", "n1", "x3", "n0", "VSS", "n0", "VSS", "n0", "VSS", "n0",
               "x4", "n2", "x5", "n0", "x6", "n2"]


def build(layout):
    return tripletrack.build(layout, NAME, STACK_GATES, STACK_NODES)
