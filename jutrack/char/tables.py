import re
from bisect import bisect_right
from pathlib import Path


class LibertyError(Exception):
    pass


def group(text, pattern, start=0):
    """Body of the first group whose head matches pattern, from start; None if there is none."""
    match = re.compile(pattern + r"\s*\{").search(text, start)
    if not match:
        return None
    depth, k = 1, match.end()
    while depth:
        if k >= len(text):
            raise LibertyError(f"unbalanced braces after {match.group(0)!r}")
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        k += 1
    return text[match.end():k - 1]


def groups(text, pattern):
    out, start = [], 0
    head = re.compile(pattern + r"\s*\{")
    while (match := head.search(text, start)):
        body = group(text, pattern, match.start())
        out.append(body)
        start = match.start() + len(match.group(0)) + len(body)
    return out


def name(value):
    return rf'\(\s*"?{re.escape(value)}"?\s*\)'


def pin_body(path, cell, pin):
    text = Path(path).read_text()
    cell_text = group(text, r"\bcell\s*" + name(cell))
    if cell_text is None:
        raise LibertyError(f"{path}: no cell {cell}")
    body = group(cell_text, r"\bpin\s*" + name(pin))
    if body is None:
        raise LibertyError(f"{path}: {cell} has no pin {pin}")
    return body


def attribute(body, key):
    match = re.search(rf"^\s*{key}\s*:\s*\"?([^;\"]+)\"?\s*;", body, re.M)
    return match.group(1).strip() if match else None


def numbers(text):
    return [float(value) for value in re.split(r"[,\s\\]+", text.strip()) if value]


def capacitance(path, cell, pin):
    """Input capacitance of a pin, in the library's unit."""
    value = attribute(pin_body(path, cell, pin), "capacitance")
    if value is None:
        raise LibertyError(f"{path}: {cell}/{pin} has no capacitance")
    return float(value)


def table(path, cell, pin, related, kind):
    """(index_1, index_2, rows) of one table of the arc from related to pin."""
    for timing in groups(pin_body(path, cell, pin), r"\btiming\s*\(\s*\)"):
        if attribute(timing, "related_pin") != related:
            continue
        body = group(timing, rf"\b{kind}\s*\(\s*[\w.]*\s*\)")
        if body is None:
            break
        return rows_of(body, path, f"{cell}/{pin} {kind} from {related}")
    raise LibertyError(f"{path}: no {kind} of {cell}/{pin} from {related}")


def interpolate(index_1, index_2, rows, x, y):
    """Bilinear in the cell of the grid around (x, y), extended linearly past the edges."""
    def bracket(index, value):
        k = min(max(bisect_right(index, value) - 1, 0), len(index) - 2)
        return k, (value - index[k]) / (index[k + 1] - index[k])

    i, u = bracket(index_1, x)
    j, w = bracket(index_2, y)
    low = rows[i][j] + w * (rows[i][j + 1] - rows[i][j])
    high = rows[i + 1][j] + w * (rows[i + 1][j + 1] - rows[i + 1][j])
    return low + u * (high - low)


def rows_of(body, path, what):
    index_1 = re.search(r'index_1\s*\(\s*"([^"]*)"', body)
    index_2 = re.search(r'index_2\s*\(\s*"([^"]*)"', body)
    values = re.search(r"values\s*\((.*?)\)\s*;", body, re.S)
    if not (index_1 and index_2 and values):
        raise LibertyError(f"{path}: {what} is incomplete")
    rows = [numbers(row) for row in re.findall(r'"([^"]*)"', values.group(1))]
    first, second = numbers(index_1.group(1)), numbers(index_2.group(1))
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise LibertyError(f"{path}: {what} does not fit its indices")
    return first, second, rows


def power_groups(path, cell, pin, related):
    """Every internal_power group of pin from related, as [(when, {"rise": table, "fall": table})]."""
    found = []
    for body in groups(pin_body(path, cell, pin), r"\binternal_power\s*\(\s*\)"):
        if attribute(body, "related_pin") != related:
            continue
        energy = {}
        for direction in ("rise", "fall"):
            table_body = group(body, rf"\b{direction}_power\s*\(\s*[\w.]*\s*\)")
            if table_body is not None:
                energy[direction] = rows_of(table_body, path, f"{cell}/{pin} {direction}_power from {related}")
        if not energy:
            raise LibertyError(f"{path}: a power group of {cell}/{pin} from {related} has no table")
        found.append((attribute(body, "when") or "", energy))
    if not found:
        raise LibertyError(f"{path}: no internal_power of {cell}/{pin} from {related}")
    return found


WHEN_TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([!&|()]))")


def holds(when, state):
    """Value of a Liberty when condition (pins, !, &, | and parentheses) in a state of the pins."""
    tokens, k = [], 0
    while k < len(when.rstrip()):
        match = WHEN_TOKEN.match(when, k)
        if not match:
            raise LibertyError(f"cannot read when {when!r} at {when[k:]!r}")
        tokens.append(match.group(1) or match.group(2))
        k = match.end()
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take(expected=None):
        nonlocal position
        token = peek()
        if token is None or (expected and token != expected):
            raise LibertyError(f"cannot read when {when!r}: expected {expected or 'more'}")
        position += 1
        return token

    def operand():
        token = take()
        if token == "!":
            return not operand()
        if token == "(":
            value = either()
            take(")")
            return value
        if token in "&|)":
            raise LibertyError(f"cannot read when {when!r}: {token} out of place")
        if token not in state:
            raise LibertyError(f"when {when!r} names {token}, which is not a pin")
        return bool(state[token])

    def both():
        value = operand()
        while peek() == "&":
            take()
            value = operand() and value
        return value

    def either():
        value = both()
        while peek() == "|":
            take()
            value = both() or value
        return value

    if not tokens:
        raise LibertyError("empty when")
    value = either()
    if peek() is not None:
        raise LibertyError(f"cannot read when {when!r}: {peek()} out of place")
    return value
