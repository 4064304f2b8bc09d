from dataclasses import dataclass, field

SLEWS = [0.01, 0.03, 0.08, 0.2, 0.5]                       # ns, 20 % to 80 %
STATIC_LOADS = [0.0005, 0.002, 0.006, 0.015, 0.04]         # pF
# S_T and S_F: the largest is their max_capacitance, held by the vmargin bench
TRIPLE_LOADS = [0.001, 0.004, 0.01, 0.02, 0.052]           # pF


@dataclass
class Event:
    """Input steps from all-zero inputs; the steps marked in measured are timed."""
    name: str
    steps: list                  # (pin, level)
    measured: list               # indices into steps
    side: str = ""               # when condition that names the side state


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: dict                # pin: (Liberty function, python function of the levels)
    loads: dict                  # pin: index_2 values, pF
    events: list = field(default_factory=list)
    data_pins: tuple = ()        # pins that only rise in evaluation: rise arcs only
    leakage: list = field(default_factory=list)    # (when, levels) static states
    precharge: str = ""
    settle: float = 3e-9         # s after a measured ramp
    setup: float = 0.6e-9        # s after an unmeasured step
    evaluates: tuple = ()        # (Liberty text, python function): data states in which V switches a data output
    internal: dict = field(default_factory=dict)   # inner node: its level as a python function of the pins

    def levels(self, steps):
        state = {pin: 0 for pin in self.inputs}
        for pin, level in steps:
            state[pin] = level
        return state

    def settled(self, state):
        """Levels of the inner nodes in a static state, for the operating point's nodesets."""
        return {node: int(bool(fn(state))) for node, fn in self.internal.items()}

    def evaluate(self, state):
        return {pin: int(bool(fn(state))) for pin, (_, fn) in self.outputs.items()}

    def power_when(self, related, evaluating):
        """Condition of a validity pin's power group, by whether a data output switches with S_V."""
        other = {"A_V": "B_V", "B_V": "A_V"}[related]
        return f"{other} & ({self.evaluates[0]})" if evaluating else f"{other} & !({self.evaluates[0]})"


def inverter(name):
    return Cell(name, ["A"], {"Y": ("!A", lambda s: not s["A"])}, {"Y": STATIC_LOADS},
                events=[Event("A", [("A", 1), ("A", 0)], [0, 1])],
                leakage=[("!A", {"A": 0}), ("A", {"A": 1})])


def valid(s):
    return s["A_V"] and s["B_V"]


def bsttl_nand2():
    true = ("A_V & B_V & (A_T & B_F | A_F & B_T | A_F & B_F)",
            lambda s: valid(s) and (s["A_T"] and s["B_F"] or s["A_F"] and s["B_T"] or s["A_F"] and s["B_F"]))
    evaluates = ("(A_T | A_F) & (B_T | B_F)",
                 lambda s: (s["A_T"] or s["A_F"]) and (s["B_T"] or s["B_F"]))
    return triple_nand2("JU_BSTTL_NAND2_X1", true, evaluates)


def sttl_nand2():
    true = ("A_V & B_V & (A_F | B_F)", lambda s: valid(s) and (s["A_F"] or s["B_F"]))
    evaluates = ("A_F | B_F | A_T & B_T", lambda s: s["A_F"] or s["B_F"] or s["A_T"] and s["B_T"])
    return triple_nand2("JU_STTL_NAND2_X1", true, evaluates)


def triple_nand2(name, true, evaluates):
    """Triple-track NAND2 whose S_T is the function true, as (Liberty text, python)."""
    outputs = {
        "S_T": true,
        "S_F": ("A_V & B_V & A_T & B_T", lambda s: valid(s) and s["A_T"] and s["B_T"]),
        "S_V": ("A_V & B_V", valid),
    }
    events = []
    rails = {(a, b): [("A_T" if a else "A_F", 1), ("B_T" if b else "B_F", 1)]
             for a in (0, 1) for b in (0, 1)}
    # validity arcs: data set, the other validity input high, then this one rises and falls
    for pin, other in (("A_V", "B_V"), ("B_V", "A_V")):
        for (a, b), data in rails.items():
            steps = data + [(other, 1), (pin, 1), (pin, 0)]
            side = f"{'A_T' if a else 'A_F'} & {'B_T' if b else 'B_F'} & {other}"
            events.append(Event(f"{pin}_{a}{b}", steps, [3, 4], side))
        # no data rail set: S_V switches alone, which its power groups book apart
        events.append(Event(f"{pin}_none", [(other, 1), (pin, 1), (pin, 0)], [1, 2],
                            f"!A_T & !A_F & !B_T & !B_F & {other}"))
    # data arcs: both validity inputs high and the other input's rail set, then this rail rises
    for pin in ("A_T", "A_F", "B_T", "B_F"):
        for other in (("B_T", "B_F") if pin[0] == "A" else ("A_T", "A_F")):
            steps = [("A_V", 1), ("B_V", 1), (other, 1), (pin, 1)]
            events.append(Event(f"{pin}_{other}", steps, [3], f"A_V & B_V & {other}"))
    leakage = [("!A_V & !B_V & !A_T & !A_F & !B_T & !B_F", {}),
               ("A_V & B_V & A_F & B_F", {"A_V": 1, "B_V": 1, "A_F": 1, "B_F": 1}),
               ("A_V & B_V & A_T & B_T", {"A_V": 1, "B_V": 1, "A_T": 1, "B_T": 1})]
    return Cell(name, ["A_T", "A_F", "A_V", "B_T", "B_F", "B_V"], outputs,
                {pin: TRIPLE_LOADS for pin in outputs}, events,
                data_pins=("A_T", "A_F", "B_T", "B_F"), leakage=leakage,
                precharge="!(A_V & B_V)", settle=1.5e-9, setup=0.7e-9, evaluates=evaluates)


def sabl_and2():
    """SABL AND2 on the rails, evaluated while CLK is 1.

    S_F is the network's own function, so a half-set input (the later input not yet
    arrived) leaves it at 0 as the cell does.
    """
    outputs = {
        "S_T": ("CLK & A_T & B_T", lambda s: s["CLK"] and s["A_T"] and s["B_T"]),
        "S_F": ("CLK & (B_F | A_F & B_T)", lambda s: s["CLK"] and (s["B_F"] or s["A_F"] and s["B_T"])),
    }
    cell = Cell("JU_SABL_AND2_X1", ["A_T", "A_F", "B_T", "B_F", "CLK"], outputs,
                {pin: STATIC_LOADS for pin in outputs}, data_pins=("A_T", "A_F", "B_T", "B_F"),
                precharge="!CLK", settle=1.2e-9, setup=0.5e-9,
                internal={"n1": lambda s: not outputs["S_F"][1](s), "n2": lambda s: not outputs["S_T"][1](s)})
    rails = {"A": ("A_T", "A_F", None), "B": ("B_T", "B_F", None)}

    # CLK arcs: data set, then CLK rises and falls; only side states that switch an output
    for a in rails["A"]:
        for b in rails["B"]:
            data = [(pin, 1) for pin in (a, b) if pin]
            if not any(cell.evaluate(cell.levels(data + [("CLK", 1)])).values()):
                continue
            side = " & ".join(pin for pin in (a, b) if pin) or "none"
            cell.events.append(Event(f"CLK_{a or 'A0'}_{b or 'B0'}", data + [("CLK", 1), ("CLK", 0)],
                                     [len(data), len(data) + 1], side))

    # data arcs: CLK high, the other input's rail or none, then this rail rises
    for pin in cell.data_pins:
        for other in rails["B" if pin[0] == "A" else "A"]:
            before = [("CLK", 1)] + ([(other, 1)] if other else [])
            steps = before + [(pin, 1)]
            if cell.evaluate(cell.levels(steps)) == cell.evaluate(cell.levels(before)):
                continue
            cell.events.append(Event(f"{pin}_{other or 'none'}", steps, [len(before)],
                                     f"CLK & {other}" if other else "CLK"))
    cell.leakage = [("!CLK & !A_T & !A_F & !B_T & !B_F", {}),
                    ("CLK & A_F & B_F", {"CLK": 1, "A_F": 1, "B_F": 1}),
                    ("CLK & A_T & B_T", {"CLK": 1, "A_T": 1, "B_T": 1})]
    return cell


def tap():
    return Cell("JU_TAP", [], {}, {}, leakage=[("", {})])


CELLS = {cell.name: cell for cell in (inverter("JU_INV_X1"), bsttl_nand2(), sttl_nand2(), sabl_and2(), tap())}
