import numpy as np
import pytest

from measure import model_run


def test_photons_take_every_slot_once():
    frames, frame = 1000, 268.0
    offsets = model_run.photons(frames, frame, seed=3)
    slots = np.floor(offsets / (frame / frames)).astype(int)
    assert sorted(slots) == list(range(frames))
    assert np.all((offsets >= 0) & (offsets < frame))
    assert not np.all(np.diff(slots) == 1)
    assert offsets == pytest.approx(model_run.photons(frames, frame, seed=3))


def test_photons_need_frames():
    with pytest.raises(ValueError):
        model_run.photons(0, 268.0)


def test_frame_covers_the_range_and_the_dead_time():
    assert model_run.frame_ns(5.7) == pytest.approx(268.0)
    with pytest.raises(ValueError):
        model_run.frame_ns(8.2)


def flat(hits=64):
    counts = np.full(model_run.CODES, hits)
    counts[0], counts[-1] = 900, 4000
    return counts


def test_inl_of_one_wide_and_one_narrow_code():
    counts = flat()
    counts[1000] += 32
    counts[1500] -= 32
    dnl, inl = model_run.endpoint_inl(counts)
    assert dnl[999] == pytest.approx(0.5)
    assert dnl[1499] == pytest.approx(-0.5)
    # transitions 1001 to 1500 lie half an LSB late
    assert inl[1200] == pytest.approx(0.5)
    assert inl[900] == pytest.approx(0.0)
    assert np.max(np.abs(inl)) == pytest.approx(0.5)


def test_inl_sign_follows_the_order_of_the_codes():
    counts = flat()
    counts[1000] -= 32
    counts[1500] += 32
    _, inl = model_run.endpoint_inl(counts)
    assert inl[1200] == pytest.approx(-0.5)


def test_inl_ignores_the_end_codes():
    counts = flat()
    counts[0] = 1
    counts[-1] = 10 ** 6
    dnl, inl = model_run.endpoint_inl(counts)
    assert np.max(np.abs(inl)) == pytest.approx(0.0)
    assert np.max(np.abs(dnl)) == pytest.approx(0.0)


def test_inl_fails_on_a_missing_code():
    counts = flat()
    counts[77] = 0
    with pytest.raises(ValueError):
        model_run.endpoint_inl(counts)


def density_text(hits, frames=10):
    lines = [f"kengro histogram code={code} hits={count}" for code, count in enumerate(hits) if count]
    total = int(np.sum(hits))
    lines.append(f"kengro density frames={frames} results={total} empty=1 bubbles=0 overflows=0")
    return "\n".join(lines)


def test_histogram_reads_the_run():
    hits = np.zeros(model_run.CODES, dtype=int)
    hits[[3, 7, 2047]] = [5, 1, 2]
    counts, summary = model_run.histogram(density_text(hits))
    assert counts[3] == 5 and counts[2047] == 2 and counts.sum() == 8
    assert summary["frames"] == 10


@pytest.mark.parametrize("damage", ["drop summary", "repeat", "short", "garble"])
def test_histogram_fails_on_a_damaged_run(damage):
    hits = np.zeros(model_run.CODES, dtype=int)
    hits[[3, 7]] = [5, 1]
    text = density_text(hits)
    if damage == "drop summary":
        text = text.rsplit("\n", 1)[0]
    elif damage == "repeat":
        text = "kengro histogram code=3 hits=5\n" + text
    elif damage == "short":
        text = text.replace("results=6", "results=7")
    else:
        text = text.replace("kengro density frames=10", "kengro density frames=1o")
    with pytest.raises(ValueError):
        model_run.histogram(text)
