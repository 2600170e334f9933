import os
import sys
from pathlib import Path

from measure.edge import parse_steps, sweep_figures

SWEEP_STEPS = 17


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    result = sweep_figures(parse_steps((run / "run.log").read_text(), vdd), SWEEP_STEPS)
    print("edge codes " + " ".join("x" if code is None else str(code) for code in result.pop("codes")))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"edge post: {error}", file=sys.stderr)
        sys.exit(1)
