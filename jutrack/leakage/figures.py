"""Event schedule of the leakage bench and the figures computed from the event energies."""
import statistics

CLASSES = ("00", "01", "10", "11")          # input values a b


class FigureError(Exception):
    pass


def de_bruijn():
    """Class indices whose consecutive pairs cover each (previous, class) pair once: 17 cycles."""
    k, out, a = len(CLASSES), [], [0] * 3

    def step(t, p):
        if t > 2:
            if 2 % p == 0:
                out.extend(a[1:p + 1])
        else:
            a[t] = a[t - p]
            step(t + 1, p)
            for j in range(a[t - p] + 1, k):
                a[t] = j
                step(t + 1, t)

    step(1, 1)
    return out + out[:1]


def schedule():
    """Cycles as (class, input that arrives first), and the events that they make.

    The first 17 cycles have A first and walk a de Bruijn sequence, so cycles 1 to 16 are the
    16 history events (previous class, class). Four more cycles have B first, each after the
    class before it; with the A-first event of the same previous class and class, they make
    the STTL paper's eight events. Returns (cycles, history {(prev, cls): cycle},
    paper {(cls, first): cycle}).
    """
    walk = de_bruijn()
    cycles = [(CLASSES[c], "A") for c in walk]
    history = {(CLASSES[walk[k - 1]], CLASSES[walk[k]]): k for k in range(1, len(walk))}
    paper = {}
    for cls in CLASSES:
        previous = cycles[-1][0]
        cycles.append((cls, "B"))
        paper[(cls, "A")] = history[(previous, cls)]
        paper[(cls, "B")] = len(cycles) - 1
    return cycles, history, paper


def nsd(energies):
    """sigma(E) / mean(E) over the events, sigma of the whole set (every event is listed)."""
    values = list(energies)
    if len(values) < 2:
        raise FigureError("NSD needs two events or more")
    mean = statistics.fmean(values)
    if mean <= 0:
        raise FigureError(f"mean energy {mean:g} is not positive")
    return statistics.pstdev(values) / mean


def ned(energies):
    """(max(E) - min(E)) / max(E)."""
    values = list(energies)
    if len(values) < 2:
        raise FigureError("NED needs two events or more")
    top = max(values)
    if top <= 0:
        raise FigureError(f"largest energy {top:g} is not positive")
    return (top - min(values)) / top


def ratio(numerator, denominator, what):
    """numerator / denominator, for a figure against a reference that must be above zero."""
    if denominator <= 0:
        raise FigureError(f"{what}: the reference is {denominator:g}")
    return numerator / denominator


def matrix(history_energies):
    """{(prev, cls): E} as rows by previous class, columns by class; every pair must be there."""
    missing = [(p, c) for p in CLASSES for c in CLASSES if (p, c) not in history_energies]
    if missing:
        raise FigureError(f"no event for {', '.join(f'{p} then {c}' for p, c in missing)}")
    return [[history_energies[(p, c)] for c in CLASSES] for p in CLASSES]


def summary(energies, history, paper):
    """Figures of one cell from its energy per cycle (fJ)."""
    if len(energies) != max(list(history.values()) + list(paper.values())) + 1:
        raise FigureError(f"{len(energies)} cycle energies for {max(paper.values()) + 1} cycles")
    hist = {pair: energies[k] for pair, k in history.items()}
    eight = [energies[k] for k in paper.values()]
    out = {"mean_fj": statistics.fmean(hist.values()),
           "nsd_pct": 100 * nsd(hist.values()), "ned_pct": 100 * ned(hist.values()),
           "nsd8_pct": 100 * nsd(eight), "ned8_pct": 100 * ned(eight)}
    for p, row in zip(CLASSES, matrix(hist)):
        for c, energy in zip(CLASSES, row):
            out[f"e{p}_{c}_fj"] = energy
    for (cls, first), k in paper.items():
        if first == "B":
            out[f"b_first_{cls}_fj"] = energies[k]
    return out
