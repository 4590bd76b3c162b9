import math
from pathlib import Path

import jinja2

DECKS = Path(__file__).resolve().parent / "decks"
SIDE_LOAD = 1e-15  # the kit's min_capacitance, on every output not measured
STEP = 5e-12  # maximum time step of every transient
# Every transient stops on a whole 10 ps. ngspice can fail the last step of a
# transient with "Timestep too small" at an odd stop time: dllrq_1's latch trial
# at 6.7705 ns, and dfrbp_1's CLK to Q at fast_1p65V_m40C, 2.5074 ns and 39 fF,
# at 18.3621 ns, which both pass when they stop on a whole 10 ps.
STOP_GRID = 10e-12


def environment():
    made = jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)
    made.globals["stop_grid"] = f"{STOP_GRID:g}"
    return made


def step_text(step):
    return f"{step * 1e12:.3g}p"


def whole_stop(seconds):
    """The stop time of a transient, rounded up to a whole STOP_GRID."""
    return math.ceil(seconds / STOP_GRID - 1e-6) * STOP_GRID
