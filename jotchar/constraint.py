import math

from .templates import SIDE_LOAD, STEP, environment, step_text

ARCS = {"setup_rising": "setup", "hold_rising": "hold", "setup_falling": "setup", "hold_falling": "hold",
        "non_seq_setup_rising": "setup", "non_seq_hold_rising": "hold"}
TABLES = {"rise_constraint": "rise", "fall_constraint": "fall"}
DEFAULT_PUSHOUT = 0.20

# STIMULUS
# Times in seconds. Reset and the pre-capture pulse set the output to the
# complement of the value to be stored; after QUIET only the searched data
# edge and the clock edge move.
RESET_RELEASE = 0.2e-9
PULSE_RISE = 0.5e-9
PULSE_FALL = 1.0e-9
OLD_VALUE = 1.1e-9  # hold of D rising: D falls to the old 0 after the pulse
# 1.5 ns left the scan flip-flop's select and dfrbp_1's master unsettled at 0.972 V after the pulse, moving a
# hold rise boundary by 4 ps; 2.5 ns and 3.5 ns agree
QUIET = 2.5e-9
RELAXED_GAP = 1e-9  # beyond a whole data ramp, on the side that does not disturb
RELAXED_WINDOW = 5e-9
LEAST_WINDOW = 1e-9
LATCH_QUIET = 0.2e-9  # an open latch has one DC state, so no reset sequence precedes the edges
WINDOW_DELAYS = 3
NEAR = 0.1  # of the swing

# SEARCH
LEAST_WIDENING = 1e-12  # a first widening is twice the table's largest prediction error, at least this
NEWTON_SHIFT = 0.125e-12  # the Newton trial's move past its estimate, towards the side not reached
TAU_GAP = 0.5e-12  # least distance from the boundary of a trial that fits tau under capture alone
NOISE = 0.02  # two measures on one side give a slope only where they differ by more than this share of either
WIDENINGS = 10
TRANSIENTS = 24
RESOLUTION = 0.25e-12
INSIDE = 0.1e-12  # least distance of a trial from a bracket end
NUDGE = 0.05e-12  # towards the end that did not move last, so that both ends close in
SCAN = (-0.5, -0.25, 0.0, 0.25, 0.5)  # relaxed delays around the kit's value
SCAN_STEP = 0.25  # relaxed delays, the first widening after a scan that does not straddle
COLD_HALF_BRACKET = 550e-12  # the benchmark's cold 1.1 ns bracket around the kit's value
# Transients a search on average, to order sessions by: D tables of dfrbp_1 and dlhq_1 at 0.972 V with this
# search (doc/constraint_search.rst, Measured)
MEASURED_PUSHOUT = 3.4
MEASURED_CAPTURE = 4.8
MEASURED_LATCH = 3.9


class CriterionError(Exception):
    pass


def parse_pushout(text):
    """The pushout fraction f of --pushout, or None for 'off' (capture alone)."""
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        value = float(text)
    elif str(text).strip().lower() == "off":
        return None
    else:
        try:
            value = float(str(text))
        except ValueError:
            raise CriterionError(f"--pushout {text!r} is neither a fraction nor 'off'") from None
    if not math.isfinite(value) or not 0 < value < 1:
        raise CriterionError(f"--pushout {text!r} must be a fraction above 0 and below 1 (0.2 allows 20% pushout), "
                             "or 'off' for capture alone")
    return value


def criterion_tag(pushout):
    return "capture" if pushout is None else f"pushout{pushout * 100:g}"


def criterion_text(pushout):
    if pushout is None:
        return "capture alone (--pushout off)"
    return f"capture with clock-to-output pushout of at most {pushout:g} of the relaxed delay (f = {pushout:g})"


def stored_one(kind, sense):
    """True when the clock edge must store a 1: the new value for setup, the old one for hold."""
    return (kind == "setup") == (sense == "rise")


def number(value):
    return f"{value:.6g}"


def table_waves(kind, sense, vdd, fast):
    """The fixed start of the clock and data waves, and the data levels around the searched edge."""
    rising = sense == "rise"
    one = stored_one(kind, sense)
    clock = [(0.0, 0.0)]
    if not one:
        clock += [(PULSE_RISE, 0.0), (PULSE_RISE + fast, vdd), (PULSE_FALL, vdd), (PULSE_FALL + fast, 0.0)]
    if kind == "setup":
        data = [(0.0, 0.0 if rising else vdd)]
    else:
        data = [(0.0, vdd)]
        if rising:
            data += [(OLD_VALUE, vdd), (OLD_VALUE + fast, 0.0)]
    return {"clock_prefix": " ".join(f"{number(t)} {number(v)}" for t, v in clock),
            "data_prefix": " ".join(f"{number(t)} {number(v)}" for t, v in data),
            "data_before": number(0.0 if rising else vdd), "data_after": number(vdd if rising else 0.0)}


def flipped(sense):
    return "fall" if sense == "rise" else "rise"


def inverted_data(block, vdd):
    """A block whose data pin moves as the inverse of the stored value's edge: every level of the data wave
    mirrored about the middle of the supply."""
    mirror = lambda text: number(vdd - float(text))  # noqa: E731
    words = block["data_prefix"].split()
    prefix = " ".join(word if place % 2 == 0 else mirror(word) for place, word in enumerate(words))
    return dict(block, data_prefix=prefix, data_before=mirror(block["data_before"]), data_after=mirror(block["data_after"]))


def trial_block(kind, sense, vdd, fast, data_ramp, clock_ramp, inverted=False):
    """One flip-flop trial's fields. Where inverted, the stored value is the inverse of the searched pin (a select
    pin in a side state that stores its complement), so the waves are those of the stored value's edge, the
    opposite of the table's, with the pin's levels mirrored."""
    if inverted:
        return inverted_data(trial_block(kind, flipped(sense), vdd, fast, data_ramp, clock_ramp), vdd)
    one = stored_one(kind, sense)
    return dict(table_waves(kind, sense, vdd, fast), kind=kind, sense=sense, stored=int(one), fits_tau=True,
                data_ramp=number(data_ramp), data_half=number(data_ramp / 2), clock_half=number(clock_ramp / 2),
                quiet=number(QUIET), step=step_text(STEP),
                near=number((1 - NEAR) * vdd if one else NEAR * vdd),
                start_bound=number(NEAR * vdd if one else (1 - NEAR) * vdd))


def prediction(i1, i2, data_slews, clock_slews):
    """The first trial of entry (i1, i2) as a deck expression, None for the table's first entry (a scan): along the
    first row and down the first column a linear extrapolation in the square root of slew from the two solved
    entries before it, or the one there is, and elsewhere the parallelogram v(i, j-1) + v(i-1, j) - v(i-1, j-1)."""
    def line(slews, here, near, far, name_near, name_far):
        t = (math.sqrt(slews[here]) - math.sqrt(slews[near])) / (math.sqrt(slews[near]) - math.sqrt(slews[far]))
        return f"m_v_{name_near} + {t:.9g} * (m_v_{name_near} - m_v_{name_far})"
    if i1 >= 1 and i2 >= 1:
        return f"m_v_{i1}_{i2 - 1} + m_v_{i1 - 1}_{i2} - m_v_{i1 - 1}_{i2 - 1}"
    if i2 >= 2:
        return line(clock_slews, i2, i2 - 1, i2 - 2, f"{i1}_{i2 - 1}", f"{i1}_{i2 - 2}")
    if i2 == 1:
        return f"m_v_{i1}_0"
    if i1 >= 2:
        return line(data_slews, i1, i1 - 1, i1 - 2, f"{i1 - 1}_0", f"{i1 - 2}_0")
    if i1 == 1:
        return "m_v_0_0"
    return None


def prediction_rule(i1, i2):
    """Which rule predicts entry (i1, i2): the scan, the one solved neighbour, a line along the first row or
    column, or the parallelogram. Each rule keeps its own largest error, which sets the first widening of the
    entries it predicts."""
    if i1 == 0 and i2 == 0:
        return "scan"
    if i1 >= 1 and i2 >= 1:
        return "parallelogram"
    return "neighbour" if i1 + i2 == 1 else "line"


def slope_column(i1, i2):
    """The column whose carried slope the Newton trial of entry (i1, i2) takes: its own, from the entry above at the
    same clock slew, or along the first row the one to its left."""
    if i1 >= 1:
        return i2
    return i2 - 1 if i2 >= 1 else None


def searches(pin, timing_type, table, data_slews, clock_slews, vdd, kit_value, pushout, fast_slew, inverted=False):
    """Relaxed trials and the searches of one table, in grid order.

    Slews are in ns, and fast_slew sets the reset, pre-capture and relaxed data edges. kit_value(data, clock) is the
    kit's value in seconds, where the coarse scan of the first entry centres (and the benchmark's cold brackets).
    inverted marks a side state in which the stored value is the pin's inverse."""
    kind, sense = ARCS[timing_type], TABLES[table]
    fast = fast_slew * 1e-9 / 0.6
    arc = f"{pin}:{timing_type}"
    relaxed = []
    for i2, clock_slew in enumerate(clock_slews):
        clock_ramp = clock_slew * 1e-9 / 0.6
        block = trial_block(kind, sense, vdd, fast, fast, clock_ramp, inverted)
        relaxed.append(dict(block, name=f"relaxed_{i2}", i2=i2, offset=number(fast + RELAXED_GAP),
                            window=number(RELAXED_WINDOW), arc=arc, table=table, i1="relaxed", purpose="delay",
                            axis="clock", key=i2, field="i2", verdict="capture", check_only=False))
    found = []
    for i1, data_slew in enumerate(data_slews):
        for i2, clock_slew in enumerate(clock_slews):
            block = trial_block(kind, sense, vdd, fast, data_slew * 1e-9 / 0.6, clock_slew * 1e-9 / 0.6, inverted)
            found.append(dict(block, name=f"{i1}_{i2}", arc=arc, table=table, i1=i1, i2=i2,
                              window=f"m_window_{i2}", limit=f"m_limit_{i2}",
                              predict=prediction(i1, i2, data_slews, clock_slews), rule=prediction_rule(i1, i2),
                              slope_column=slope_column(i1, i2), relaxed=f"m_relaxed_{i2}",
                              centre=number(kit_value(data_slew, clock_slew))))
    return relaxed, found


def gate_block(kind, sense, vdd, data_ramp, clock_ramp):
    """One clock-gate trial's fields. The gate's latch is open while CLK is low, so the enable's old value is held
    from time 0 and no sequence precedes the edges. GCLK is low before the clock edge either way: a stored 1 must
    make a full GCLK pulse, and a stored 0 must leave GCLK within a tenth of the swing of its low rail."""
    one = stored_one(kind, sense)
    rising = sense == "rise"
    return dict(kind=kind, sense=sense, stored=int(one), glitch=not one, fits_tau=one, data_ramp=number(data_ramp),
                data_half=number(data_ramp / 2), clock_half=number(clock_ramp / 2), quiet=number(LATCH_QUIET),
                step=step_text(STEP), data_before=number(0.0 if rising else vdd), data_after=number(vdd if rising else 0.0),
                near=number((1 - NEAR) * vdd), start_bound=number(NEAR * vdd), keep_bound=number(NEAR * vdd),
                flip=number((0.5 - NEAR) * vdd))


def gate_searches(pin, timing_type, table, data_slews, clock_slews, vdd, kit_value, pushout, fast_slew):
    """Relaxed trials and the searches of one clock-gate table, in grid order. The relaxed trial of each clock slew
    stores a 1 with the enable's edge a whole fast ramp plus 1 ns ahead, whatever the table stores, because only
    a GCLK pulse has a delay to take the window and the pushout limit from."""
    kind, sense = ARCS[timing_type], TABLES[table]
    fast = fast_slew * 1e-9 / 0.6
    arc = f"{pin}:{timing_type}"
    relaxed = []
    for i2, clock_slew in enumerate(clock_slews):
        block = gate_block("setup", "rise", vdd, fast, clock_slew * 1e-9 / 0.6)
        relaxed.append(dict(block, name=f"relaxed_{i2}", i2=i2, offset=number(fast + RELAXED_GAP),
                            window=number(RELAXED_WINDOW), arc=arc, table=table, i1="relaxed", purpose="delay",
                            axis="clock", key=i2, field="i2", verdict="capture", check_only=False))
    found = []
    for i1, data_slew in enumerate(data_slews):
        for i2, clock_slew in enumerate(clock_slews):
            found.append(gate_entry(kind, sense, vdd, arc, table, data_slews, clock_slews, i1, i2, kit_value,
                                    prediction(i1, i2, data_slews, clock_slews), prediction_rule(i1, i2),
                                    slope_column(i1, i2)))
    return relaxed, found


def gate_entry(kind, sense, vdd, arc, table, data_slews, clock_slews, i1, i2, kit_value, predict, rule, column):
    block = gate_block(kind, sense, vdd, data_slews[i1] * 1e-9 / 0.6, clock_slews[i2] * 1e-9 / 0.6)
    block.update(name=f"{i1}_{i2}", arc=arc, table=table, i1=i1, i2=i2, window=f"m_window_{i2}", predict=predict,
                 rule=rule, slope_column=column, relaxed=f"m_relaxed_{i2}",
                 centre=number(kit_value(data_slews[i1], clock_slews[i2])))
    if block["stored"]:
        block["limit"] = f"m_limit_{i2}"
    return block


def refined_searches(pin, timing_type, table, data_slews, clock_slews, vdd, kit_value, pushout, fast_slew, entries,
                     gate=False, inverted=False):
    """Relaxed trials and the searches of a refinement round of a flip-flop or clock-gate table: entries are dicts
    with i1, i2 (positions in the round's whole index), predict (a deck expression) and slope_column, in search
    order."""
    if gate:
        relaxed, _ = gate_searches(pin, timing_type, table, [data_slews[0]], clock_slews, vdd, kit_value, pushout,
                                   fast_slew)
    else:
        relaxed, _ = searches(pin, timing_type, table, [data_slews[0]], clock_slews, vdd, kit_value, pushout,
                              fast_slew, inverted)
    used = {entry["i2"] for entry in entries}
    relaxed = [block for block in relaxed if block["key"] in used]
    arc = f"{pin}:{timing_type}"
    kind, sense = ARCS[timing_type], TABLES[table]
    fast = fast_slew * 1e-9 / 0.6
    if gate:
        return relaxed, [gate_entry(kind, sense, vdd, arc, table, data_slews, clock_slews, entry["i1"],
                                    entry["i2"], kit_value, entry["predict"], "refine", entry["slope_column"])
                         for entry in entries]
    found = []
    for entry in entries:
        i1, i2 = entry["i1"], entry["i2"]
        block = trial_block(kind, sense, vdd, fast, data_slews[i1] * 1e-9 / 0.6, clock_slews[i2] * 1e-9 / 0.6,
                            inverted)
        found.append(dict(block, name=f"{i1}_{i2}", arc=arc, table=table, i1=i1, i2=i2,
                          window=f"m_window_{i2}", limit=f"m_limit_{i2}", predict=entry["predict"], rule="refine",
                          slope_column=entry["slope_column"], relaxed=f"m_relaxed_{i2}",
                          centre=number(kit_value(data_slews[i1], clock_slews[i2]))))
    return relaxed, found


def refined_latch_searches(pin, timing_type, table, data_slews, clock_slews, vdd, kit_value, opened, closed, entries):
    """The same for a latch table, whose relaxed trials go by data slew."""
    relaxed, _ = latch_searches(pin, timing_type, table, data_slews, [clock_slews[0]], vdd, kit_value, opened, closed)
    used = {entry["i1"] for entry in entries}
    relaxed = [block for block in relaxed if block["key"] in used]
    kind, sense = ARCS[timing_type], TABLES[table]
    found = []
    for entry in entries:
        i1, i2 = entry["i1"], entry["i2"]
        block = latch_block(kind, sense, vdd, data_slews[i1] * 1e-9 / 0.6, clock_slews[i2] * 1e-9 / 0.6, opened, closed)
        block.update(name=f"{i1}_{i2}", arc=f"{pin}:{timing_type}", table=table, i1=i1, i2=i2, window=f"m_window_{i1}",
                     predict=entry["predict"], rule="refine", slope_column=entry["slope_column"],
                     relaxed=f"m_relaxed_{i1}", centre=number(kit_value(data_slews[i1], clock_slews[i2])))
        if kind == "setup":
            block["limit"] = f"m_limit_{i1}"
        found.append(block)
    return relaxed, found


def latch_block(kind, sense, vdd, data_ramp, clock_ramp, opened, closed):
    """One latch trial's fields: setup stores the new value and hold the old one, which Q shows from the start."""
    rising = sense == "rise"
    one = stored_one(kind, sense)
    # a hold trial keeps Q where it was, so it has no delay to fit tau on
    return dict(kind=kind, sense=sense, stored=int(one), fits_tau=kind == "setup", data_ramp=number(data_ramp),
                data_half=number(data_ramp / 2), clock_half=number(clock_ramp / 2), quiet=number(LATCH_QUIET),
                step=step_text(STEP), opened=number(opened), closed=number(closed),
                data_before=number(0.0 if rising else vdd), data_after=number(vdd if rising else 0.0),
                near=number((1 - NEAR) * vdd if one else NEAR * vdd),
                start_bound=number(NEAR * vdd if one else (1 - NEAR) * vdd),
                keep_bound=number((1 - NEAR) * vdd if one else NEAR * vdd), flip=number((0.5 - NEAR) * vdd))


def nonseq_block(kind, vdd, data_ramp, clock_ramp):
    """One non-sequential trial's fields: the preset (the searched pin) and the clear (the related pin) both
    asserted from time 0, which sets the output, then both released on rising ramps. Setup stores the clear's
    0, which the output must reach within a tenth of the swing and keep; hold keeps the preset's 1, judged on the
    output's dip below its high rail."""
    return dict(kind=kind, sense="rise", stored=int(kind == "hold"), glitch=kind == "hold", fits_tau=False,
                data_ramp=number(data_ramp),
                data_half=number(data_ramp / 2), clock_half=number(clock_ramp / 2), quiet=number(LATCH_QUIET),
                step=step_text(STEP), near=number(NEAR * vdd), start_bound=number((1 - NEAR) * vdd),
                keep_bound=number((1 - NEAR) * vdd), flip=number((0.5 - NEAR) * vdd))


def nonseq_searches(pin, timing_type, table, data_slews, clock_slews, vdd, kit_value):
    """Relaxed trials and the searches of one non-sequential table, in grid order, with the searched pin's slew on
    the first axis. The relaxed run of each of its slews releases that pin alone, a whole ramp plus 1 ns ahead of
    the related pin, and its delay to the output's fall sets the window of both kinds."""
    kind = ARCS[timing_type]
    arc = f"{pin}:{timing_type}"
    fastest = clock_slews[0] * 1e-9 / 0.6
    relaxed = []
    for i1, data_slew in enumerate(data_slews):
        data_ramp = data_slew * 1e-9 / 0.6
        relaxed.append(dict(nonseq_block("setup", vdd, data_ramp, fastest), name=f"relaxed_{i1}", i2=i1,
                            offset=number(data_ramp + RELAXED_GAP), window=number(RELAXED_WINDOW), arc=arc, table=table,
                            i1="relaxed", purpose="delay", axis="data", key=i1, field="i1", verdict="clear",
                            check_only=False))
    found = []
    for i1, data_slew in enumerate(data_slews):
        for i2, clock_slew in enumerate(clock_slews):
            block = nonseq_block(kind, vdd, data_slew * 1e-9 / 0.6, clock_slew * 1e-9 / 0.6)
            # no relaxed delay of the entry's own: setup has no measure yet, and hold's is its dip
            block.update(name=f"{i1}_{i2}", arc=arc, table=table, i1=i1, i2=i2, window=f"m_window_{i1}",
                         predict=prediction(i1, i2, data_slews, clock_slews), rule=prediction_rule(i1, i2),
                         slope_column=slope_column(i1, i2), centre=number(kit_value(data_slew, clock_slew)))
            found.append(block)
    return relaxed, found


def refined_nonseq_searches(pin, timing_type, table, data_slews, clock_slews, vdd, kit_value, entries):
    """The same for a non-sequential table, whose relaxed trials go by the searched pin's slew."""
    relaxed, _ = nonseq_searches(pin, timing_type, table, data_slews, [clock_slews[0]], vdd, kit_value)
    used = {entry["i1"] for entry in entries}
    relaxed = [block for block in relaxed if block["key"] in used]
    kind = ARCS[timing_type]
    found = []
    for entry in entries:
        i1, i2 = entry["i1"], entry["i2"]
        block = nonseq_block(kind, vdd, data_slews[i1] * 1e-9 / 0.6, clock_slews[i2] * 1e-9 / 0.6)
        block.update(name=f"{i1}_{i2}", arc=f"{pin}:{timing_type}", table=table, i1=i1, i2=i2,
                     window=f"m_window_{i1}", predict=entry["predict"], rule="refine",
                     slope_column=entry["slope_column"], centre=number(kit_value(data_slews[i1], clock_slews[i2])))
        found.append(block)
    return relaxed, found


def latch_searches(pin, timing_type, table, data_slews, clock_slews, vdd, kit_value, opened, closed):
    """Relaxed trials and the searches of one latch table, in grid order.

    The relaxed D to Q delay depends on the data slew, so it is measured once for each, with the enable at its
    fastest slew and the data edge a whole ramp plus 1 ns ahead of the closing edge. Setup tables take their
    pushout limit from it and both kinds their window. Hold tables also run a relaxed hold trial, a whole ramp plus
    1 ns behind, which must keep the stored value."""
    kind, sense = ARCS[timing_type], TABLES[table]
    arc = f"{pin}:{timing_type}"
    fastest = clock_slews[0] * 1e-9 / 0.6
    relaxed = []
    for i1, data_slew in enumerate(data_slews):
        data_ramp = data_slew * 1e-9 / 0.6
        common = dict(arc=arc, table=table, i1="relaxed", i2=i1, axis="data", key=i1, field="i1",
                      offset=number(data_ramp + RELAXED_GAP), window=number(RELAXED_WINDOW))
        relaxed.append(dict(latch_block("setup", sense, vdd, data_ramp, fastest, opened, closed), **common,
                            name=f"relaxed_{i1}", purpose="delay", verdict="capture", check_only=False))
        if kind == "hold":
            relaxed.append(dict(latch_block("hold", sense, vdd, data_ramp, fastest, opened, closed), **common,
                                name=f"relaxed_hold_{i1}", purpose="hold", verdict="hold", check_only=True))
    found = []
    for i1, data_slew in enumerate(data_slews):
        for i2, clock_slew in enumerate(clock_slews):
            block = latch_block(kind, sense, vdd, data_slew * 1e-9 / 0.6, clock_slew * 1e-9 / 0.6, opened, closed)
            block.update(name=f"{i1}_{i2}", arc=arc, table=table, i1=i1, i2=i2, window=f"m_window_{i1}",
                         predict=prediction(i1, i2, data_slews, clock_slews), rule=prediction_rule(i1, i2),
                         slope_column=slope_column(i1, i2), relaxed=f"m_relaxed_{i1}",
                         centre=number(kit_value(data_slew, clock_slew)))
            if kind == "setup":
                block["limit"] = f"m_limit_{i1}"
            found.append(block)
    return relaxed, found


def render(cell, title, corner, process, temp, vdd, netlist, inputs, outputs, ports, clock, data, clear, output, relaxed, found,
           pushout, models=True, reltol="1e-4", abstol="1e-12", chgtol="1e-16", step=None, resolution=RESOLUTION,
           transients=TRANSIENTS, cold=False, latch=False, gate=False, nonseq=False, levels=None):
    """A deck of one table's searches, for a stand-in or a cell; step replaces every trial's maximum step, and
    levels holds other pins at 0 or 1 (all rest at 0 where it names none)."""
    if step is not None:
        relaxed = [dict(block, step=step) for block in relaxed]
        found = [dict(block, step=step) for block in found]
    return environment().get_template("constraint.sp").render(
        cell=cell, title=title, corner=corner, models=models, process=process, temp=f"{temp:g}", vdd=number(vdd), netlist=netlist,
        reltol=reltol, abstol=abstol, chgtol=chgtol, inputs=inputs, outputs=outputs, ports=ports,
        side_load=f"{SIDE_LOAD:g}", clock=clock.lower(), data=data.lower(), clear=(clear or "").lower(), output=output.lower(),
        mid=number(0.5 * vdd), fast=relaxed[0]["data_ramp"],
        reset_release=number(RESET_RELEASE), relaxed=relaxed, searches=found,
        pushout=None if pushout is None else number(1 + pushout), least_window=number(LEAST_WINDOW),
        window_delays=WINDOW_DELAYS, scan=[number(share) for share in SCAN], scan_step=number(SCAN_STEP),
        least_widening=number(LEAST_WIDENING), newton_shift=number(NEWTON_SHIFT), widenings=WIDENINGS,
        transients=transients, resolution=number(resolution), inside=number(INSIDE), nudge=number(NUDGE),
        tau_gap=number(TAU_GAP), noise=number(NOISE), columns=1 + max(search["i2"] for search in found),
        cold=cold, half_bracket=number(COLD_HALF_BRACKET), latch=latch, gate=gate, nonseq=nonseq,
        levels={pin.lower(): number(vdd * level) for pin, level in (levels or {}).items() if level})


MEASURED_FIRST = 13  # the scan of a table's first entry and its halvings from a quarter of a relaxed delay
COLD_TRANSIENTS = 15  # both ends of the 1.1 ns bracket and 13 halvings to 0.25 ps


def expected_transients(found, pushout, latch=False, cold=False):
    """The transients that the searches of found take, as measured, to show progress and order sessions by."""
    if cold:
        return len(found) * COLD_TRANSIENTS
    mean = MEASURED_LATCH if latch else MEASURED_CAPTURE if pushout is None else MEASURED_PUSHOUT
    first = sum(1 for search in found if search["predict"] is None)
    return first * MEASURED_FIRST + (len(found) - first) * mean


def expected(found):
    return [[search["arc"], search["table"], search["i1"], search["i2"]] for search in found]
