import pytest

from measure.channel import conversions, figures, parse_log

# q is printed q7..q0, so fine code 2 (phases 1110 with complements 0001) reads 10000111
LOG = """\
some ngspice line
kengro strobe time_ns=139.100 valid=1 ovf=0 count=80 q=10000001
kengro calibrated time_ns=195.000 dac_code=32 cal_code=640 timeout=0
kengro strobe time_ns=504.000 valid=1 ovf=0 count=240 q=10000111
kengro result time_ns=555.000 code=1922 bubble=0 overflow=0
kengro strobe time_ns=700.000 valid=1 ovf=0 count=4 q=00011110
kengro result time_ns=755.000 code=36 bubble=0 overflow=0
kengro strobe time_ns=770.000 valid=1 ovf=0 count=36 q=00011110
kengro result time_ns=815.000 code=292 bubble=0 overflow=0
kengro strobe time_ns=880.000 valid=0 ovf=0 count=0 q=01111000
kengro empty time_ns=935.000
"""
PHOTONS = [262.0, 692.0, 727.0]
STOPS = [100.0, 502.0, 696.5, 764.5, 876.0]


def test_intervals_and_codes_known_answer():
    rows = conversions(parse_log(LOG), PHOTONS, STOPS)
    assert [round(r[0], 6) for r in rows] == [240.0, 4.5, 37.5]
    assert [r[1] for r in rows] == [1922, 36, 292]


def test_figures_known_answer():
    rows = [(0.5, 4, False), (4.5, 36, False), (36.5, 292, False), (240.0, 1920, False), (100.0, 803, True)]
    result = figures(rows)
    assert result["lsb_ps"] == pytest.approx(125.0)
    assert result["code_error_lsb"] == pytest.approx(abs(803 - (4 + (1916 / 239.5) * 99.5)))
    assert result["bubbles"] == 1


def test_pair_found_in_either_order():
    rows = [(36.5, 292, False), (240.0, 1920, False), (4.5, 36, False)]
    assert figures(rows)["lsb_ps"] == pytest.approx(125.0)


def test_logic_disagreeing_with_strobed_state_fails():
    with pytest.raises(ValueError, match="decodes"):
        conversions(parse_log(LOG.replace("code=36 ", "code=37 ")), PHOTONS, STOPS)


def test_missing_conversion_fails():
    with pytest.raises(ValueError):
        conversions(parse_log(LOG), PHOTONS + [850.0], STOPS)


def test_missing_result_fails():
    text = LOG.replace("kengro result time_ns=815.000 code=292 bubble=0 overflow=0\n", "")
    with pytest.raises(ValueError):
        conversions(parse_log(text), PHOTONS, STOPS)


def test_garbled_line_fails():
    with pytest.raises(ValueError):
        parse_log("kengro result time_ns=5 code=\n")


def test_no_calibration_fails():
    text = "\n".join(line for line in LOG.splitlines() if "calibrated" not in line)
    with pytest.raises(ValueError):
        conversions(parse_log(text), PHOTONS, STOPS)


def test_pair_near_32_ns_is_not_taken():
    rows = [(3.3435, 14, False), (3.7185, 17, False), (35.3435, 270, False), (240.031, 1907, False)]
    assert figures(rows)["lsb_ps"] == pytest.approx(1000 * 32.0 / 256)
