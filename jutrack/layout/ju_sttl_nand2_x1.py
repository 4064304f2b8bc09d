from jutrack.layout import tripletrack

NAME = "JU_STTL_NAND2_X1"

# STACK: the series pair (B_T, A_T) on n1, the footer, then A_F and B_F in parallel from n2,
# which shares their middle column
STACK_GATES = ["B_T", "A_T"] + ["V"] * 6 + ["A_F", "B_F"]
STACK_NODES = ["n1", "n3", "n0", "VSS", "n0", "VSS", "n0", "VSS", "n0", "n2", "n0"]


def build(layout):
    return tripletrack.build(layout, NAME, STACK_GATES, STACK_NODES)
