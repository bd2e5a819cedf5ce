# Ring layout picture

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from picture import draw  # noqa: E402

source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ring.gds"
output = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/ring_layout.png"

# layers drawn, bottom first: name, GDS layer, colour
SHOWN = [
    ("Activ", "1/0", 0x00cc66), ("GatPoly", "5/0", 0xbf4026), ("NWell", "31/0", 0x268c6b), ("Metal1", "8/0", 0x39bfff),
    ("Metal2", "10/0", 0xccccd9), ("Metal3", "30/0", 0xd80000), ("Metal4", "50/0", 0x93e837), ("Metal5", "67/0", 0xdcd146),
    ("MIM", "36/0", 0x268c6b), ("TopMetal1", "126/0", 0xffe6bf),
]

draw(source, output, SHOWN, 1200, 830, texts=True)
print(f"ring plot: {output}")
