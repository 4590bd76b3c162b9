import functools
from pathlib import Path

import jinja2

DECKS = Path(__file__).resolve().parent / "decks"
SIDE_LOAD = 1e-15  # the kit's min_capacitance, on every output not measured
STEP = 5e-12  # maximum time step of every transient


@functools.lru_cache(maxsize=1)
def environment():
    """One environment for every deck, so that each template is compiled once."""
    return jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def step_text(step):
    return f"{step * 1e12:.3g}p"
