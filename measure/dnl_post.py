from measure import dnl
from measure.post import run

PERIODS = 20
RING = [f"v(xcore.p{k})" for k in range(8)]


def measure(folder, vdd):
    # the latches sample a frozen ring, so the code boundaries are the ring's own
    # pair crossings, taken with the latch cells in place as their load
    time, phases = dnl.read_waves(folder / "dnl_p.txt", RING)
    moments, codes = dnl.transitions(time, phases, vdd / 2)
    period, values = dnl.fine_dnl(moments, codes, PERIODS)
    print(f"period_ns = {period * 1e9:.6f}")
    for code, value in enumerate(values):
        print(f"dnl_{code} = {value:.5f}")
    print(f"dnl_lsb = {dnl.worst(values):.5f}")


if __name__ == "__main__":
    run("dnl", measure)
