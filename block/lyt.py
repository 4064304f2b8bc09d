import sys
from pathlib import Path


def main(template, out, lefs):
    text = Path(template).read_text()
    files = "".join(f"<lef-files>{Path(lef).resolve()}</lef-files>" for lef in lefs)
    if "<lef-files></lef-files>" not in text or "<map-file>sg13g2.map</map-file>" not in text:
        print(f"lyt: {template} has no empty lef-files or no sg13g2.map entry", file=sys.stderr)
        return 1
    text = text.replace("<lef-files></lef-files>", files)
    text = text.replace("<map-file>sg13g2.map</map-file>",
                        f"<map-file>{Path(template).parent / 'sg13g2.map'}</map-file>")
    Path(out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2], sys.argv[3:]))
