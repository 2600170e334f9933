from measure import calibration
from measure.channel import conversions, figures, parse_log, search
from measure.post import run
from measure.waves import crossings, load_wrdata


def measure(folder, vdd):
    waves = load_wrdata(folder / "channel.txt", ["trig", "stop", "enable"])
    photons_ns = 1e9 * crossings(waves["time"], waves["trig"], 0.5, "rise")
    stops_ns = 1e9 * crossings(waves["time"], waves["stop"], vdd / 2, "rise")
    enables_ns = 1e9 * crossings(waves["time"], waves["enable"], vdd / 2, "rise")
    if len(enables_ns) != 1:
        raise ValueError(f"expected one rise of enable, found {len(enables_ns)}")
    events = parse_log((folder / "run.log").read_text())

    # search and the loss of a calibration run
    steps, done = search(events)
    runs_waves = load_wrdata(folder / "calibration.txt", ["cal_start", "cal_stop", "tap0"])
    runs = calibration.windows(runs_waves["time"], runs_waves["cal_start"], runs_waves["cal_stop"], vdd / 2)
    measured = []
    for step, window in calibration.step_runs(steps, runs):
        period_ns = calibration.period(runs_waves["time"], runs_waves["tap0"], vdd / 2, *window)
        measured.append((step, window, period_ns))
        print(f"step dac_code {step['dac_code']:2d}  reading {step['reading']:4d}  "
              f"{'kept' if step['kept'] else 'dropped':7s}  period {period_ns:.5f} ns")
    step, window, period_ns = calibration.nearest_target(measured)
    loss = calibration.loss(window[1] - window[0], period_ns, step["reading"])
    final = [s["reading"] for s in steps if s["dac_code"] == done["dac_code"] and s["strobed"]]

    print(f"cal_done_ns = {done['time_ns'] - enables_ns[0]:.6g}")
    print(f"dac_code = {done['dac_code']}")
    if final:
        print(f"cal_reading = {final[-1]}")
    print(f"cal_timeout = {int(done['timeout'])}")
    print(f"loss_code = {step['dac_code']}")
    print(f"loss_period_ns = {period_ns:.6g}")
    print(f"loss_lsb = {loss:.6g}")

    # conversions after calibration
    rows = conversions(events, photons_ns, stops_ns)
    for interval, code, bubble in sorted(rows):
        print(f"interval {interval:9.4f} ns  code {code:5d}{'  bubble' if bubble else ''}")
    for name, value in figures(rows).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run("channel", measure)
