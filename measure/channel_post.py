import os
import sys
from pathlib import Path

from measure.channel import conversions, figures, parse_log
from measure.waves import crossings, load_wrdata


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    waves = load_wrdata(run / "channel.txt", ["trig", "stop"])
    photons_ns = 1e9 * crossings(waves["time"], waves["trig"], 0.5, "rise")
    stops_ns = 1e9 * crossings(waves["time"], waves["stop"], vdd / 2, "rise")
    rows = conversions(parse_log((run / "run.log").read_text()), photons_ns, stops_ns)

    for interval, code, bubble in sorted(rows):
        print(f"interval {interval:9.4f} ns  code {code:5d}{'  bubble' if bubble else ''}")
    for name, value in figures(rows).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"channel post: {error}", file=sys.stderr)
        sys.exit(1)
