import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"


def ports(schematic, cell):
    text = Path(schematic).read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise SystemExit(f"majolica_bias_lef: no .subckt {cell} in {schematic}")
    return [word for word in match.group(1).split() if "=" not in word]


def labels(gds, cell, names):
    """Every label of the given ports in the top cell, in um, in port order."""
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    found = []
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text.string in names:
                found.append((names.index(shape.text.string), shape.text.x * layout.dbu, shape.text.y * layout.dbu))
    missing = set(range(len(names))) - {k for k, _, _ in found}
    if missing:
        raise SystemExit(f"majolica_bias_lef: no label for {', '.join(names[k] for k in sorted(missing))}")
    return sorted(found), top.dbbox()


def main(gds, schematic, lef):
    cell = Path(gds).stem
    names = ports(schematic, cell)
    found, outline = labels(gds, cell, names)

    # each label made a port by hand, since port makeall would also take the probe labels of the top nets
    script = [f"gds read {Path(gds).resolve()}", f"load {cell}", "select top cell"]
    for k, x, y in found:
        script += [f"box values {x:.3f}um {y:.3f}um {x:.3f}um {y:.3f}um", f"port make {k + 1}"]
    with tempfile.TemporaryDirectory() as work:
        script += [f"lef write {work}/{cell}.lef -hide", "quit -noprompt"]
        Path(work, "lef.tcl").write_text("\n".join(script) + "\n")
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "lef.tcl"],
                             cwd=work, capture_output=True, text=True)
        written = Path(work, f"{cell}.lef")
        if run.returncode != 0 or not written.exists():
            sys.stderr.write(run.stdout + run.stderr)
            raise SystemExit(f"majolica_bias_lef: magic wrote no LEF for {cell}")
        text = written.read_text()

    # Magic's obstructions stop at met4, so met5 is blocked over the whole macro to keep chip straps off Cf
    met5 = f"      LAYER met5 ;\n        RECT 0.000 0.000 {outline.width():.3f} {outline.height():.3f} ;\n"
    if "  OBS\n" in text:
        text = re.sub(r"(  OBS\n(?:.*\n)*?)(  END\n)", lambda m: m.group(1) + met5 + m.group(2), text, count=1)
    else:
        text = text.replace(f"END {cell}\n", f"  OBS\n{met5}  END\nEND {cell}\n", 1)
    Path(lef).parent.mkdir(parents=True, exist_ok=True)
    Path(lef).write_text(text)


if __name__ == "__main__":
    main(*sys.argv[1:4])
