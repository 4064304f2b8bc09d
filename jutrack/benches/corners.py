import argparse
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from jutrack import spice
from jutrack.benches import keeper, vmargin

BENCHES = {"vmargin": vmargin.measure, "keeper": keeper.measure}
CELL = "JU_BSTTL_NAND2_X1"
PREFIX = "own:corners:"


def limits(path):
    data = tomllib.loads(Path(path).read_text())
    corners = {c["name"]: c for c in data.get("corner", [])}
    rows = [row for row in data.get("spec", []) if row["figure"].split(".")[0] in BENCHES]
    if not corners or not rows:
        raise spice.SpiceError(f"{path}: no corners or no rows of {', '.join(BENCHES)}")
    return corners, rows


def pending(path):
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.startswith(PREFIX):
            keys.add(line.split()[0][len(PREFIX):])
    return keys


def judge(row, values):
    """Worst value of a row and whether every value meets its bound; no value is a failure."""
    if not values:
        return None, False
    if "min" in row:
        worst = min(values, key=lambda item: item[0])
        return worst, all(value >= row["min"] for value, _ in values)
    worst = max(values, key=lambda item: item[0])
    return worst, all(value <= row["max"] for value, _ in values)


def job(corner, seed, netlist, root):
    head = spice.header(corner["process"], corner["vdd"], corner["temp"], seed, mismatch=True)
    head += f".include {netlist}\n"
    found = {}
    for bench, measure in BENCHES.items():
        folder = Path(root, f"{corner['name']}_{seed}", bench)
        for name, values in measure(head, corner["vdd"], folder).items():
            found[f"{bench}.{name}"] = values
    return corner["name"], seed, found


def reconcile(rows, results, listed):
    """Table lines and the list of errors: unlisted failures and listed rows that pass."""
    lines, errors = [], []
    for row in rows:
        corners = row.get("corners")
        values = [(value, f"{corner} sample {seed}") for corner, seed, found in results
                  if corners is None or corner in corners
                  for value in found.get(row["figure"], [])]
        worst, held = judge(row, values)
        bound = f">= {row['min']}" if "min" in row else f"<= {row['max']}"
        shown = f"{worst[0]:.2f} at {worst[1]}" if worst else "no value"
        state = "pass" if held else ("open" if row["name"] in listed else "FAIL")
        lines.append(f"{row['name']:<22} {shown:<34} {bound:<8} {state}")
        if not held and row["name"] not in listed:
            errors.append(f"{row['name']}: {shown}, bound {bound}")
        if held and row["name"] in listed:
            errors.append(f"{row['name']}: passes, remove {PREFIX}{row['name']} from the pending list")
    return lines, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="Own benches at every corner but the typical one.")
    parser.add_argument("--limits", default="signoff/jutrack.limits.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--netlist", default=f"build/extracted/{CELL}.spice")
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--skip", default="tt", help="corner that signoff samples itself")
    parser.add_argument("--out", default="build/benches/corners")
    args = parser.parse_args(argv)
    try:
        netlist = Path(args.netlist).resolve()
        if not netlist.is_file():
            raise spice.SpiceError(f"no netlist {netlist}")
        corners, rows = limits(args.limits)
        listed = pending(args.pending)
        jobs = [(c, seed) for name, c in corners.items() if name != args.skip
                for seed in range(1, args.samples + 1)]
        with ThreadPoolExecutor() as executor:
            results = list(executor.map(lambda j: job(j[0], j[1], netlist, args.out), jobs))
    except (spice.SpiceError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"corners: {error}", file=sys.stderr)
        return 1
    lines, errors = reconcile(rows, results, listed)
    print(f"own benches at {', '.join(n for n in corners if n != args.skip)}, "
          f"{args.samples} mismatch samples each")
    print("\n".join(lines))
    for error in errors:
        print(f"corners: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
