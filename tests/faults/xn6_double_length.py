"""Deliberate test bug: XN6 of sg13g2_dfrbp_1 (master-latch feedback, gated by net4) at twice its length.

Signoff's fault step runs this in a copy of the project after `make check`. It edits build/check/, the copy
of the kit's subcircuit on which make check has run `make netlist-check` clean, and that command then runs
verify's direct checks on the edited copy with `jotchar verify --netlist`, against the tables that make check
wrote for the kit's cell. No plan rewrites build/check/, and the decks under build/runs/ never include it."""
import re
import sys
from pathlib import Path

copy = Path("build/check/sg13g2_dfrbp_1.sp")
text = copy.read_text()
changed, count = re.subn(r"^(XN6 net9 net4 net8 VSS sg13_lv_nmos .*?\bl=)130\.00n", r"\g<1>260.00n", text, flags=re.M)
if count != 1:
    sys.exit(f"{copy}: XN6 with l=130.00n not found once, so the fault is not planted")
copy.write_text(changed)
print(f"{copy}: XN6 now l=260.00n")
