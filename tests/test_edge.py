import pytest

from measure.edge import parse_steps, sweep_figures

HIGH, LOW = "1.2", "0.0"
FINE = {7: "0,0,0,0,1,1,1,1", 0: "1,0,0,0,0,1,1,1", 1: "1,1,0,0,0,0,1,1"}


def line(offset, fine, count_bits, hold="2.5", valid=HIGH, resolve="0.5", settle="2.0"):
    q = ",".join(HIGH if bit == "1" else LOW for bit in FINE[fine].split(","))
    count = ",".join(count_bits)
    return (f"edge step offset_ps={offset} q={q} count={count} ovf={LOW} valid={valid} hold_ns={hold}"
            f" resolve_ns={resolve} settle_ns={settle}")


ZERO = [LOW] * 8
ONE = [HIGH] + [LOW] * 7


def figures(lines):
    return sweep_figures(parse_steps("\n".join(lines), 1.2), len(lines))


def test_clean_edge_known_answer():
    result = figures([line(-16, 7, ZERO), line(-2, 7, ZERO, "2.6"), line(0, 0, ONE, "2.4"),
                      line(2, 0, ONE, "2.5"), line(16, 0, ONE)])
    assert result["codes"] == [7, 7, 8, 8, 8]
    assert result["code_step_max"] == 1
    assert result["monotonic"] == 1
    assert result["strobe_hold_ns"] == pytest.approx(2.4)


def test_count_ahead_of_fine_code_shows_as_a_jump():
    result = figures([line(-16, 7, ZERO), line(-2, 7, ZERO), line(0, 7, ONE), line(2, 0, ONE), line(16, 0, ONE)])
    assert result["codes"] == [7, 7, 15, 8, 8]
    assert result["code_step_max"] == 8
    assert result["monotonic"] == 0


def test_order_of_lines_does_not_matter():
    result = figures([line(2, 1, ONE), line(16, 1, ONE), line(-2, 7, ZERO), line(0, 0, ONE), line(-16, 7, ZERO)])
    assert result["codes"] == [7, 7, 8, 9, 9]


def test_mid_rail_output_is_undecided_and_not_monotonic():
    result = figures([line(-16, 7, ZERO), line(-2, 7, ZERO), line(0, 0, ["0.6"] + [LOW] * 7),
                      line(2, 0, ONE), line(16, 0, ONE)])
    assert result["undecided"] == 1
    assert result["monotonic"] == 0


def test_missing_steps_or_garbled_lines_fail():
    with pytest.raises(ValueError):
        sweep_figures(parse_steps(line(0, 0, ONE), 1.2), 3)
    with pytest.raises(ValueError):
        parse_steps("edge step offset_ps=0 q=1,1 count=0", 1.2)


def test_sample_margin_from_the_slowest_resolution_away_from_the_step_in_either_order():
    lines = [line(-16, 7, ZERO, resolve="0.4", settle="2.1"), line(-2, 7, ZERO, resolve="5.0"),
             line(0, 0, ONE, resolve="3.0"), line(8, 0, ONE, resolve="1.5", settle="2.0"),
             line(16, 0, ONE, resolve="1.2", settle="2.2")]
    for ordered in (lines, lines[::-1]):
        result = figures(ordered)
        assert result["resolve_ns"] == pytest.approx(1.5)
        assert result["resolve_near_ns"] == pytest.approx(5.0)
        assert result["settle_ns"] == pytest.approx(2.0)
        assert result["sample_margin_pct"] == pytest.approx(100 * (2.0 / 1.5 - 1))


def test_sweep_without_a_step_or_resolution_fails():
    with pytest.raises(ValueError):
        figures([line(-16, 7, ZERO), line(0, 7, ZERO), line(16, 7, ZERO)])
    with pytest.raises(ValueError):
        parse_steps(line(0, 0, ONE).replace(" resolve_ns=0.5", ""), 1.2)
    with pytest.raises(ValueError):
        figures([line(-16, 7, ZERO, resolve="0"), line(0, 0, ONE, resolve="0"), line(16, 0, ONE, resolve="0")])
