from measure import dnl
from measure.post import run

PERIODS = 20


def measure(folder, vdd):
    time, phases = dnl.read_waves(folder / "dnl_q.txt")
    moments, codes = dnl.transitions(time, phases, vdd / 2)
    period, values = dnl.fine_dnl(moments, codes, PERIODS)
    print(f"period_ns = {period * 1e9:.6f}")
    for code, value in enumerate(values):
        print(f"dnl_{code} = {value:.5f}")
    print(f"dnl_lsb = {dnl.worst(values):.5f}")


if __name__ == "__main__":
    run("dnl", measure)
