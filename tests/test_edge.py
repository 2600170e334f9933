import pytest

from measure.edge import parse_steps, sweep_figures

HIGH, LOW = "1.2", "0.0"
FINE = {7: "0,0,0,0,1,1,1,1", 0: "1,0,0,0,0,1,1,1", 1: "1,1,0,0,0,0,1,1"}


def line(offset, fine, count_bits, hold="2.5", valid=HIGH):
    q = ",".join(HIGH if bit == "1" else LOW for bit in FINE[fine].split(","))
    count = ",".join(count_bits)
    return f"edge step offset_ps={offset} q={q} count={count} ovf={LOW} valid={valid} hold_ns={hold}"


ZERO = [LOW] * 8
ONE = [HIGH] + [LOW] * 7


def test_clean_edge_known_answer():
    text = "\n".join([line(-2, 7, ZERO, "2.6"), line(0, 0, ONE, "2.4"), line(2, 0, ONE, "2.5")])
    result = sweep_figures(parse_steps(text, 1.2), 3)
    assert result["codes"] == [7, 8, 8]
    assert result["code_step_max"] == 1
    assert result["monotonic"] == 1
    assert result["strobe_hold_ns"] == pytest.approx(2.4)


def test_count_ahead_of_fine_code_shows_as_a_jump():
    text = "\n".join([line(-2, 7, ZERO), line(0, 7, ONE), line(2, 0, ONE)])
    result = sweep_figures(parse_steps(text, 1.2), 3)
    assert result["codes"] == [7, 15, 8]
    assert result["code_step_max"] == 8
    assert result["monotonic"] == 0


def test_order_of_lines_does_not_matter():
    lines = [line(2, 1, ONE), line(-2, 7, ZERO), line(0, 0, ONE)]
    result = sweep_figures(parse_steps("\n".join(lines), 1.2), 3)
    assert result["codes"] == [7, 8, 9]


def test_mid_rail_output_is_undecided_and_not_monotonic():
    text = "\n".join([line(-2, 7, ZERO), line(0, 0, ["0.6"] + [LOW] * 7), line(2, 0, ONE)])
    result = sweep_figures(parse_steps(text, 1.2), 3)
    assert result["undecided"] == 1
    assert result["monotonic"] == 0


def test_missing_steps_or_garbled_lines_fail():
    with pytest.raises(ValueError):
        sweep_figures(parse_steps(line(0, 0, ONE), 1.2), 3)
    with pytest.raises(ValueError):
        parse_steps("edge step offset_ps=0 q=1,1 count=0", 1.2)
