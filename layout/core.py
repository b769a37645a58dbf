# Draws the core cells from the kit's PCells: klayout -zz -r layout/core.py [-rd cells="chopper cmfb"]
import importlib
import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from common import check_ties  # noqa: E402

names = globals().get("cells", "charge_amp cmfb chopper").split()
out = os.path.join(HERE, "..", "build", "gds")
os.makedirs(out, exist_ok=True)

for name in names:
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = importlib.import_module(name).draw(layout)
    check_ties(top)
    layout.write(os.path.join(out, f"{name}.gds"))
    print(f"{name}: {top.dbbox()}")
