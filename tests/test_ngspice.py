import pytest

from jotchar.ngspice import SessionError, parse_result, read_output

GOOD = "RESULT arc=CLK:Q table=cell_rise i1=2 i2=5 criterion=delay value=3.84044E-10 transients=1"


def test_good_line():
    result = parse_result(GOOD)
    assert result.key == ("CLK:Q", "cell_rise", 2, 5)
    assert result.value == pytest.approx(3.84044e-10)
    assert (result.criterion, result.transients) == ("delay", 1)


@pytest.mark.parametrize("line", [
    GOOD.replace(" i2=5", ""),
    GOOD.replace("value=3.84044E-10", "value="),
    GOOD.replace("value=3.84044E-10", "3.84044E-10"),
    GOOD + " extra=1",
    GOOD.replace("i1=2", "i1=2 i1=3"),
])
def test_missing_or_garbled_field_fails(line):
    with pytest.raises(SessionError):
        parse_result(line)


@pytest.mark.parametrize("value", ["nan", "NaN", "inf", "-inf", "1.2.3"])
def test_value_that_is_not_a_finite_number_fails(value):
    with pytest.raises(SessionError):
        parse_result(GOOD.replace("3.84044E-10", value))


def session(*lines, done=True):
    return [*lines, "SESSION DONE"] if done else list(lines)


def test_clean_session():
    output = read_output(session("TRANSIENT CLK:Q 2 5", GOOD), expected=[["CLK:Q", "cell_rise", 2, 5]])
    assert output.transients == 1
    assert [result.key for result in output.results] == [("CLK:Q", "cell_rise", 2, 5)]


@pytest.mark.parametrize("line", [
    "Error: jotchar no rise crossing of v(q) at 0.486 for CLK:Q",
    "Error on line 12 : unknown parameter",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
    "Warning: upper limit -2147483648 should be 0",
    "foo: no such command available in ngspice",
    "Warning from checkvalid: vector nosuchvec is not available or has zero length.",
    " meas tran t1 when v(zz)=0.5 failed!",
    # ngspice keeps the first of two definitions, so a netlist that defines the cell twice runs the wrong one
    "Warning: redefinition of .subckt sg13g2_dfrbp_1, ignored",
])
def test_session_with_an_error_line_fails(line):
    with pytest.raises(SessionError, match="ngspice reported"):
        read_output(session(GOOD, line))


def test_session_without_its_last_line_fails():
    with pytest.raises(SessionError, match="before its last line"):
        read_output(session(GOOD, done=False))


def test_session_missing_a_planned_result_fails():
    expected = [["CLK:Q", "cell_rise", 2, 5], ["CLK:Q", "cell_rise", 2, 6]]
    with pytest.raises(SessionError, match="missing"):
        read_output(session(GOOD), expected=expected)


def test_session_with_an_unplanned_or_repeated_result_fails():
    with pytest.raises(SessionError, match="unplanned"):
        read_output(session(GOOD), expected=[])
    with pytest.raises(SessionError, match="twice"):
        read_output(session(GOOD, GOOD))


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 3.62e-09, timestep = 1.25e-20: trouble with node",
                                  "tran simulation(s) aborted"])
def test_aborted_transient_fails_the_session(line):
    # ngspice goes on to the next command after an aborted tran, so these lines must fail the session themselves
    with pytest.raises(SessionError, match="ngspice reported"):
        read_output([line, "RESULT arc=A table=t i1=0 i2=0 criterion=capture value=0 transients=1", "SESSION DONE"])


SLIVER = ["doAnalyses: TRAN:  Timestep too small; time = 1.891e-08, timestep = 6.25e-24: trouble with node \"vss#branch\"",
          "vss#branch                         2.07908e-09", "tran simulation(s) aborted", "No. of Data Rows : 3978",
          "TRANSIENT CLK:Q 7 5"]


def test_an_abort_at_the_stop_that_the_deck_finds_reached_stands():
    output = read_output([*SLIVER, "REACHED CLK:Q 7 5", GOOD, "SESSION DONE"], expected=[["CLK:Q", "cell_rise", 2, 5]])
    assert output.transients == 1


@pytest.mark.parametrize("after", [[GOOD, "SESSION DONE"], [GOOD],
                                   ["Error: jotchar transient of CLK:Q 7 5 ended at 1.2e-08 s, short of 1.891e-08 s",
                                    "SESSION DONE"]])
def test_an_abort_that_no_reached_follows_fails(after):
    with pytest.raises(SessionError, match="Timestep too small; time = 1.891e-08"):
        read_output([*SLIVER, *after])


def test_a_note_inside_a_result_line_fails_to_parse():
    with pytest.raises(SessionError, match="garbled field"):
        parse_result("RESULT arc=CLK table=settle_fall i1=0 i2=Note: Starting dynamic gmin stepping")


def test_session_stdout_is_line_buffered(tmp_path):
    # 20 kB of echo lines and then a note on stderr, as a stepped charge session prints between transients
    from jotchar.ngspice import session_command
    import subprocess
    lines = "\n".join(f"echo RESULT line {number} of a long block of results, padded to a realistic length"
                      for number in range(300))
    (tmp_path / "deck.sp").write_text(f"* buffering\nv1 a 0 1\nr1 a 0 1k\n.control\n{lines}\nshell echo NOTE 1>&2\n"
                                      "echo DONE\n.endc\n.end\n")
    done = subprocess.run(session_command("deck.sp"), cwd=tmp_path, capture_output=False, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    echoed = [line for line in done.stdout.splitlines() if line.startswith("RESULT")]
    assert len(echoed) == 300 and all(line.endswith("realistic length") for line in echoed)
    assert done.stdout.index("NOTE") > done.stdout.index("RESULT line 299 ")
