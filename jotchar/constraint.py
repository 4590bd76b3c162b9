HALF_BRACKET = 16e-12
DOUBLINGS = 8
HALVINGS = 14
RESOLUTION = 0.25e-12
RELAXED_WINDOW = 5e-9  # long enough for any relaxed output edge of the grid
NEAR = 0.1  # of the swing: within this of the new rail captures, beyond it from the old rail disturbs
ARCS = {"setup_rising": "setup", "hold_rising": "hold"}
TABLES = {"rise_constraint": "rise", "fall_constraint": "fall"}


def precapture(vdd, fast):
    """A clock pulse that stores a 1 before the searched edge."""
    return f"0 0 5e-10 0 {5e-10 + fast:.6g} {vdd:g} 1e-9 {vdd:g} {1e-9 + fast:.6g} 0"


def stimulus(kind, sense, data_ramp, clock_ramp, vdd, fast):
    rising = sense == "rise"
    return {
        "kind": kind, "sense": sense, "data_ramp": data_ramp, "clock_ramp": clock_ramp,
        "base": 1.3e-9 + max(data_ramp, clock_ramp) / 2,
        "clock_prefix": "0 0" if rising else precapture(vdd, fast),
        "data_from": f"{0 if rising else vdd:g}", "data_to": f"{vdd if rising else 0:g}",
        "near_new": f"{(1 - NEAR if rising else NEAR) * vdd:.6g}",
        "near_old": f"{(NEAR if rising else 1 - NEAR) * vdd:.6g}"}


def searches(data_pin, data_slews, clock_slews, arcs, vdd, predict):
    """Relaxed trials and searches in grid order, each predicted from its solved neighbour where there is one.

    arcs lists (timing_type, table) pairs; predict(timing_type, table, data_slew, clock_slew) gives a cold start in seconds."""
    fast = data_slews[0] * 1e-9 / 0.6
    largest_data_ramp = max(data_slews) * 1e-9 / 0.6
    relaxed, found = {}, []
    for timing_type, table in arcs:
        kind, sense = ARCS[timing_type], TABLES[table]
        for i2, clock_slew in enumerate(clock_slews):
            clock_ramp = clock_slew * 1e-9 / 0.6
            name = f"relaxed_{sense}_{i2}"
            if name not in relaxed:
                block = stimulus("setup", sense, largest_data_ramp, clock_ramp, vdd, fast)
                relaxed[name] = dict(block, name=name, relaxed=True, window=RELAXED_WINDOW, lead=largest_data_ramp + 1e-9,
                                     arc="relaxed", i1=0, i2=i2)
            for i1, data_slew in enumerate(data_slews):
                data_ramp = data_slew * 1e-9 / 0.6
                name = f"{kind}_{sense}_{i1}_{i2}"
                if i2 > 0:
                    start = f"m_{kind}_{sense}_{i1}_{i2 - 1}"
                elif i1 > 0:
                    start = f"m_{kind}_{sense}_{i1 - 1}_{i2}"
                else:
                    start = f"{predict(timing_type, table, data_slew, clock_slew):.6g}"
                found.append(dict(stimulus(kind, sense, data_ramp, clock_ramp, vdd, fast), name=name, relaxed=False,
                                  window=f"m_window_relaxed_{sense}_{i2}", arc=f"{data_pin}:{timing_type}", table=table,
                                  i1=i1, i2=i2, predict=start))
    return list(relaxed.values()), found


def render(cell, corner_name, process, temp, vdd, netlist, inputs, outputs, ports, clock, data, clear, output,
           relaxed, found, models=True, reltol="1e-4", step=None, resolution=RESOLUTION, halvings=HALVINGS,
           abstol="1e-12", chgtol="1e-16"):
    """A deck of searches alone, for a stand-in or a cell."""
    from .plan import SIDE_LOAD, STEP, environment
    step = step or STEP
    return environment().get_template("constraint.sp").render(
        cell=cell, corner=corner_name, models=models, process=process, temp=f"{temp:g}", vdd=f"{vdd:g}", netlist=netlist,
        reltol=reltol, abstol=abstol, chgtol=chgtol, inputs=inputs, outputs=outputs, ports=ports, side_load=f"{SIDE_LOAD:g}", clock=clock, data=data,
        clear=clear, output=output.lower(), mid=f"{0.5 * vdd:.6g}", fast=min(search["data_ramp"] for search in found),
        step=step, relaxed=relaxed, searches=found, half_bracket=f"{HALF_BRACKET:g}", doublings=DOUBLINGS,
        halvings=halvings, resolution=f"{resolution:g}")


def expected(found):
    return [[search["arc"], search["table"], search["i1"], search["i2"]] for search in found]
