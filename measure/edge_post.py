from measure.edge import parse_steps, sweep_figures
from measure.post import run

SWEEP_STEPS = 17


def measure(folder, vdd):
    result = sweep_figures(parse_steps((folder / "run.log").read_text(), vdd), SWEEP_STEPS)
    print("edge codes " + " ".join("x" if code is None else str(code) for code in result.pop("codes")))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run("edge", measure)
