"""Kit standard cells for the benches"""

import os
import pathlib
import re


def standard_cells(names):
    """The named subcircuits cut out of the kit's standard-cell netlist, so that no copy of the kit enters the project."""
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("PDK_ROOT is not set")
    path = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    text = path.read_text()
    parts = []
    for name in names:
        match = re.search(rf"(?ims)^\.subckt {name} .*?^\.ends", text)
        if not match:
            raise SystemExit(f"the kit has no {name}")
        parts.append(match[0])
    return "\n".join(parts) + "\n"
