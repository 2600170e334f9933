import os
import subprocess
import sys
from pathlib import Path

from measure import calibration
from measure.channel import conversions, parse_log, search
from measure.waves import crossings, load_wrdata

DECK = "benches/agreement.sp"
WAVES = ["trig", "stop", "cal_start", "cal_stop", "tap0"]
END_NS = 1230.0
INTERVAL_NS = 240.0
INTERVAL_TOLERANCE_NS = 0.5
SKIPPED_PERIODS = 5
LEAST_PERIODS = 200
DONE = "agreement: transient done"


def deck(template, header, netlist, root):
    """The bench deck with the corner's header, the channel's netlist and the project's root filled in."""
    for key in ("$SIGNOFF_HEADER", "$SIGNOFF_NETLIST", "$ROOT"):
        if key not in template:
            raise ValueError(f"deck template has no {key}")
    return (template.replace("$SIGNOFF_HEADER", str(header))
            .replace("$SIGNOFF_NETLIST", str(netlist))
            .replace("$ROOT", str(root)))


def start(folder, root, header, netlist):
    """Start the transistor deck in folder; the running ngspice and its open log are returned."""
    vvp = root / "build/rtl/channel_logic.vvp"
    if not vvp.is_file():
        raise ValueError(f"{vvp} is missing (make rtl)")
    (folder / "agreement.sp").write_text(deck((root / DECK).read_text(), header, netlist, root))
    log = open(folder / "agreement.log", "w")
    try:
        return subprocess.Popen(["ngspice", "-b", "agreement.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log
    except OSError:
        log.close()
        raise


def finish(folder, process, log):
    """Wait for the transistor deck and return its log; a failed or unfinished run raises."""
    returncode = process.wait()
    log.close()
    text = (folder / "agreement.log").read_text(errors="replace")
    if returncode != 0:
        raise ValueError(f"ngspice exited with {returncode}")
    if DONE not in text:
        raise ValueError("the transient did not finish")
    for line in text.splitlines():
        if line.lower().startswith("error") or "simulation(s) aborted" in line:
            raise ValueError(f"ngspice: {line.strip()}")
    return text


def abandon(process, log):
    """Stop a transistor deck that is still running, after a failure elsewhere."""
    if process.poll() is None:
        process.kill()
        process.wait()
    log.close()


def conversion_period(time, trig, stop, tap0, vdd):
    """Photon time, stop time and mean tap0 period of the one conversion, in ns, the start bend left out."""
    photons = 1e9 * crossings(time, trig, 0.5, "rise")
    if len(photons) != 1:
        raise ValueError(f"expected one photon, found {len(photons)}")
    stops = 1e9 * crossings(time, stop, vdd / 2, "rise")
    later = stops[stops > photons[0]]
    if len(later) == 0:
        raise ValueError("no stop after the photon")
    interval = later[0] - photons[0]
    if abs(interval - INTERVAL_NS) > INTERVAL_TOLERANCE_NS:
        raise ValueError(f"photon to stop is {interval:.3f} ns, not {INTERVAL_NS} ns")

    rises = 1e9 * crossings(time, tap0, vdd / 2, "rise")
    rises = rises[(rises > photons[0]) & (rises < later[0])][SKIPPED_PERIODS:]
    if len(rises) < LEAST_PERIODS:
        raise ValueError(f"only {len(rises)} tap0 rises over the conversion")
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    return photons[0], later[0], period, len(rises) - 1


def transistor_steps(events):
    """The six search steps and the final code that the logic printed, each step strobed."""
    steps, done = search(events)
    if len(steps) != calibration.STEPS:
        raise ValueError(f"expected {calibration.STEPS} search steps, found {len(steps)}")
    for step in steps:
        if not step["strobed"]:
            raise ValueError(f"search step at code {step['dac_code']} has no strobe")
    if done["timeout"]:
        raise ValueError("the search flagged a step without strobe")
    return steps, done["dac_code"]


def reading_difference(transistor_steps, model_readings):
    """Largest |transistor reading - model reading| over the transistors' trial codes."""
    if not transistor_steps:
        raise ValueError("no search steps")
    differences = []
    for step in transistor_steps:
        code = step["dac_code"]
        if code not in model_readings:
            raise ValueError(f"no model reading at code {code}")
        differences.append(abs(step["reading"] - model_readings[code]))
    return max(differences)


def lsb_ps(period_ns):
    """Calibrated LSB in ps of a ring period in ns: eight phases a period."""
    if not period_ns > 0:
        raise ValueError(f"period {period_ns} ns must be positive")
    return 1000.0 * period_ns / 8


def lsb_error_pct(lsb_model_ps, lsb_transistor_ps):
    if not (lsb_model_ps > 0 and lsb_transistor_ps > 0):
        raise ValueError(f"LSBs {lsb_model_ps} and {lsb_transistor_ps} ps must be positive")
    return 100.0 * abs(lsb_model_ps / lsb_transistor_ps - 1.0)


def step_periods(waves, steps, vdd):
    """Mean tap0 period in ns of every calibration run, with its step, for the printout."""
    runs = calibration.windows(waves["time"], waves["cal_start"], waves["cal_stop"], vdd / 2)
    return [(step, calibration.period(waves["time"], waves["tap0"], vdd / 2, *window))
            for step, window in calibration.step_runs(steps, runs)]


def transistors(folder, text, vdd):
    """Steps, final code and calibrated LSB in ps of the finished transistor deck in folder."""
    events = parse_log(text)
    steps, final = transistor_steps(events)
    waves = load_wrdata(folder / "agreement.txt", WAVES)
    if waves["time"][-1] < 1e-9 * (END_NS - 1.0):
        raise ValueError(f"waveforms end at {1e9 * waves['time'][-1]:.1f} ns")
    photon, stop, period, periods = conversion_period(waves["time"], waves["trig"], waves["stop"], waves["tap0"], vdd)
    rows = conversions(events, [photon], [stop])
    if len(rows) != 1 or rows[0][2]:
        raise ValueError("the conversion gave no clean code")

    for step, step_period in step_periods(waves, steps, vdd):
        print(f"transistor step dac_code {step['dac_code']:2d}  reading {step['reading']:4d}  "
              f"{'kept' if step['kept'] else 'dropped':7s}  period {step_period:.5f} ns")
    print(f"transistor conversion {rows[0][0]:.4f} ns  code {rows[0][1]}  "
          f"period {period:.5f} ns over {periods} periods, the first {SKIPPED_PERIODS} skipped")
    return steps, final, lsb_ps(period)


def characterised(folder, header, netlist, vdd, corner):
    """Characterise the same netlist and run the model's search; its table, periods and search are returned."""
    from measure import model_char, model_run

    folder.mkdir(exist_ok=True)
    params, _, _ = model_char.characterise(folder, header, netlist, vdd, corner,
                                           log=lambda line: print(f"model {line}"))
    periods = {code: value for (name, code), value in model_char.read_table(params).items() if name == "period"}
    searched = model_run.search(params, folder)
    if len(searched["codes"]) != calibration.STEPS or searched["timeout"]:
        raise ValueError("the model's search did not run six strobed steps")
    return params, periods, searched


def read_model(folder, params, periods, searched, codes):
    """The model's final code, its calibrated LSB and its readings at the given codes."""
    from measure import model_run

    for code, value, kept in zip(searched["codes"], searched["readings"], searched["kept"]):
        print(f"model step dac_code {code:2d}  reading {value:4d}  {'kept' if kept else 'dropped':7s}  "
              f"period {periods[code]:.5f} ns")
    readings = {code: model_run.reading(params, code, folder) for code in sorted(set(codes))}
    final = searched["final_code"]
    if final not in periods:
        raise ValueError(f"no model period at code {final}")
    return final, lsb_ps(periods[final]), readings


def measure(folder, vdd):
    root = Path.cwd()
    corner = os.environ["SIGNOFF_CORNER"]
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])

    # The model is characterised while the transistor deck runs, the two in
    # their own folders, so the bench holds a second core for about ten minutes.
    process, log = start(folder, root, header, netlist)
    try:
        params, periods, searched = characterised(folder / "model", header, netlist, vdd, corner)
        text = finish(folder, process, log)
    finally:
        abandon(process, log)

    steps, transistor_code, lsb_transistor = transistors(folder, text, vdd)
    model_code, lsb_model, readings = read_model(folder / "model", params, periods, searched,
                                                 [step["dac_code"] for step in steps])
    for step in steps:
        code = step["dac_code"]
        print(f"code {code:2d}  transistors {step['reading']:4d}  model {readings[code]:4d}  "
              f"difference {step['reading'] - readings[code]:+d}")

    print(f"transistor_code = {transistor_code}")
    print(f"model_code = {model_code}")
    print(f"lsb_transistor_ps = {lsb_transistor:.6g}")
    print(f"lsb_model_ps = {lsb_model:.6g}")
    print(f"reading_difference_max = {reading_difference(steps, readings)}")
    print(f"lsb_error_pct = {lsb_error_pct(lsb_model, lsb_transistor):.6g}")


def main():
    try:
        measure(Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    except (OSError, ValueError, KeyError, ImportError) as error:
        sys.exit(f"agreement: {error}")


if __name__ == "__main__":
    main()
