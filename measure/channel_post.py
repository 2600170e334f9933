from measure.channel import conversions, figures, parse_log
from measure.post import run
from measure.waves import crossings, load_wrdata


def measure(folder, vdd):
    waves = load_wrdata(folder / "channel.txt", ["trig", "stop"])
    photons_ns = 1e9 * crossings(waves["time"], waves["trig"], 0.5, "rise")
    stops_ns = 1e9 * crossings(waves["time"], waves["stop"], vdd / 2, "rise")
    rows = conversions(parse_log((folder / "run.log").read_text()), photons_ns, stops_ns)

    for interval, code, bubble in sorted(rows):
        print(f"interval {interval:9.4f} ns  code {code:5d}{'  bubble' if bubble else ''}")
    for name, value in figures(rows).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run("channel", measure)
