import os
import sys

from measure import dnl

PERIODS = 20


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    supply = os.environ.get("SIGNOFF_VDD")
    if not folder or not supply:
        sys.exit("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    try:
        time, phases = dnl.read_waves(os.path.join(folder, "dnl_q.txt"))
        moments, codes = dnl.transitions(time, phases, float(supply) / 2)
        period, values = dnl.fine_dnl(moments, codes, PERIODS)
    except (OSError, ValueError) as error:
        sys.exit(f"dnl_post: {error}")
    print(f"period_ns = {period * 1e9:.6f}")
    for code, value in enumerate(values):
        print(f"dnl_{code} = {value:.5f}")
    print(f"dnl_lsb = {dnl.worst(values):.5f}")


if __name__ == "__main__":
    main()
