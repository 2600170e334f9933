import random

import pytest

from measure.codes import channel_code, endpoint_error, fine_code, least_squares_error, pair_lsb

SEQUENCE = [
    (1, 0, 0, 0), (1, 1, 0, 0), (1, 1, 1, 0), (1, 1, 1, 1),
    (0, 1, 1, 1), (0, 0, 1, 1), (0, 0, 0, 1), (0, 0, 0, 0),
]


def with_complements(truth):
    return truth + tuple(1 - bit for bit in truth)


def test_every_johnson_state_decodes_in_order():
    for expected, truth in enumerate(SEQUENCE):
        assert fine_code(with_complements(truth)) == (expected, False)


def test_reset_state_is_fine_code_zero():
    assert fine_code((1, 0, 0, 0, 0, 1, 1, 1)) == (0, False)


def test_phase_order_is_not_reversed():
    assert fine_code(with_complements((1, 1, 0, 0)))[0] == 1
    assert fine_code(with_complements((0, 0, 1, 1)))[0] == 5


def test_bubble_in_true_phases_is_flagged_and_stays_near():
    fine, bubble = fine_code((1, 0, 1, 0, 0, 1, 0, 1))
    assert bubble and fine == 1


def test_disagreeing_complement_is_flagged():
    assert fine_code((1, 1, 0, 0, 0, 0, 1, 0)) == (1, True)


@pytest.mark.parametrize("phases", [(1, 0, 0, 0, 0, 1, 1), (1, 0, 2, 0, 0, 1, 1, 1), ()])
def test_garbled_phases_fail(phases):
    with pytest.raises(ValueError):
        fine_code(phases)


def test_channel_code():
    assert channel_code(3, 5) == 29
    assert channel_code(255, 7) == 2047
    assert channel_code(17, 2, overflow=True) == 2047
    with pytest.raises(ValueError):
        channel_code(256, 0)
    with pytest.raises(ValueError):
        channel_code(0, 8)


def test_endpoint_error_of_a_straight_line_is_zero():
    intervals = [0.6875, 3.3125, 35.3125, 130.0, 240.0]
    codes = [5 + 8.0 * t for t in intervals]
    assert endpoint_error(intervals, codes) == pytest.approx(0.0, abs=1e-9)


def test_endpoint_error_finds_a_middle_miss_with_its_size():
    intervals = [0.5, 10.0, 20.0, 30.0]
    codes = [4.0, 80.0, 163.0, 240.0]
    assert endpoint_error(intervals, codes) == pytest.approx(3.0)


def test_endpoint_error_shows_a_count_lost_at_the_long_end():
    intervals = [0.6, 3.0, 5.0, 7.0, 9.4, 35.0, 130.0, 240.0]
    codes = [8 * t for t in intervals]
    codes[-1] -= 8
    assert endpoint_error(intervals, codes) == pytest.approx(8 * 129.4 / 239.4, rel=1e-6)
    assert least_squares_error(intervals, codes) < endpoint_error(intervals, codes)


def test_endpoint_error_does_not_depend_on_order():
    intervals = [0.6875, 2.1875, 4.4375, 35.3125, 130.0, 240.0]
    codes = [6, 18, 37, 283, 1040, 1918]
    pairs = list(zip(intervals, codes))
    first = endpoint_error(intervals, codes)
    random.Random(7).shuffle(pairs)
    shuffled = endpoint_error([p[0] for p in pairs], [p[1] for p in pairs])
    assert first == pytest.approx(shuffled)
    assert first > 0.5


def test_least_squares_error_known_answer():
    assert least_squares_error([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0, 3.0]) == pytest.approx(0.0, abs=1e-9)
    assert least_squares_error([0.0, 1.0, 2.0], [0.0, 2.0, 0.0]) == pytest.approx(4.0 / 3.0)


@pytest.mark.parametrize("intervals,codes", [([1.0, 2.0], [8, 16]), ([1.0, 2.0, 3.0], [8, 16]), ([1.0, float("nan"), 3.0], [8, 16, 24]), ([2.0, 2.0, 2.0], [1, 2, 3])])
def test_code_error_rejects_bad_input(intervals, codes):
    with pytest.raises(ValueError):
        endpoint_error(intervals, codes)


def test_pair_lsb_known_answer_either_order():
    assert pair_lsb(3.3125, 35.3125, 26, 282) == pytest.approx(0.125)
    assert pair_lsb(35.3125, 3.3125, 282, 26) == pytest.approx(0.125)
    assert pair_lsb(3.3125, 35.3125, 26, 154) == pytest.approx(0.25)


@pytest.mark.parametrize("codes", [(26, 26), (282, 26)])
def test_pair_lsb_rejects_codes_out_of_order(codes):
    with pytest.raises(ValueError):
        pair_lsb(3.3125, 35.3125, *codes)
