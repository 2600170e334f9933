import os
import sys
from pathlib import Path

import numpy as np

from measure import model_char, model_run


def measure(folder, header, netlist, vdd, corner):
    params, _, figures = model_char.characterise(folder, header, netlist, vdd, corner)
    table = model_char.read_table(params)
    dead_ns = table[("stop_latency_stop", 0)] + table[("freeze_to_ready", 0)]
    print(f"model_dead_ns = {dead_ns:.4f}")

    result = model_run.density(params, folder, dead_ns)
    steps, done = result["steps"]
    for step in steps:
        print(f"search step: trial code {step['dac_code']:2d}, reading {step['reading']:4d}, "
              f"{'kept' if step['kept'] else 'cleared'}")
    code = done["dac_code"]
    if done["timeout"] or len(steps) != model_run.STEPS:
        raise ValueError("the model's search did not finish its six steps")

    counts = result["counts"]
    inner = result["hits"][1:-1]
    print(f"model_dac_code = {code}")
    print(f"model_lsb_ps = {table[('period', code)] * 1000 / 8:.4f}")
    print(f"density_frame_ns = {result['frame_ns']:.1f}")
    print(f"density_frames = {counts['frames']}")
    print(f"density_results = {counts['results']}")
    print(f"density_lost = {counts['empty'] - 1}")
    print(f"density_overflows = {counts['overflows']}")
    print(f"density_bubbles = {counts['bubbles']}")
    print(f"density_hits_min = {int(inner.min())}")
    print(f"density_hits_mean = {inner.mean():.2f}")
    print(f"dnl_lsb = {np.max(np.abs(result['dnl'])):.4f}")
    worst = int(np.argmax(np.abs(result["inl"])))
    print(f"inl_code = {worst + 1}")
    print(f"inl_lsb = {np.max(np.abs(result['inl'])):.4f}")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        measure(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"])
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()
