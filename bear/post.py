import os
import sys
from pathlib import Path

import numpy as np

from bear import measure

MIDBAND_HZ = 1e3
NOISE_BAND_HZ = (1.0, 10e3)
EEG_BAND_HZ = (0.5, 150.0)


def ac(folder):
    data = measure.read_wrdata(folder / "ac.txt")
    _, high = measure.corners(data["frequency"], data["gain"], MIDBAND_HZ)
    if high is None:
        raise measure.MeasureError("no low-pass corner inside the sweep")
    return {"gain_db": measure.value_at(data["frequency"], data["gain"], MIDBAND_HZ),
            "flp_khz": high / 1e3}


def hpf(folder):
    figures = {}
    for setting in ("low", "high"):
        data = measure.read_wrdata(folder / f"hpf_{setting}.txt")
        low, _ = measure.corners(data["frequency"], data["gain"], MIDBAND_HZ)
        if low is None:
            raise measure.MeasureError(f"no high-pass corner inside the sweep at the {setting} setting")
        figures[f"fhp_{setting}_hz"] = low
    return figures


def noise(folder):
    figures = {}
    for name, file in (("vin", "noise.txt"), ("vin_leads", "noise_leads.txt")):
        data = measure.read_wrdata(folder / file)
        figures[f"{name}_uvrms"] = 1e6 * measure.integrated_noise(
            data["frequency"], data["inoise_spectrum"], *NOISE_BAND_HZ)
        figures[f"{name}_eeg_uvrms"] = 1e6 * measure.integrated_noise(
            data["frequency"], data["inoise_spectrum"], *EEG_BAND_HZ)
    return figures


def _require(data, file, *names):
    missing = set(names) - set(data)
    if missing:
        raise measure.MeasureError(f"{file} lacks {', '.join(sorted(missing))}")


def _tone_hz(path):
    values = read_print(path)
    if values.get("tone_hz", 0) <= 0:
        raise measure.MeasureError(f"{path}: no positive tone_hz")
    return values["tone_hz"]


def _tone_figures(data, frequency, periods):
    time, vout, vin = data["time"], data["vout"], data["vin"]
    output = measure.tone_amplitude(time, vout, frequency, periods=periods)
    source = measure.tone_amplitude(time, vin, frequency, periods=periods)
    return {"thd_pct": measure.thd_percent(time, vout, frequency, count=5, periods=periods),
            "gain_db": float(measure.db(output / source))}


def _distortion(folder, file, tone_file, periods):
    data = measure.read_wrdata(folder / file)
    _require(data, file, "time", "vout", "vin")
    return _tone_figures(data, _tone_hz(folder / tone_file), periods)


def thd(folder):
    return _distortion(folder, "thd.txt", "thd_tone.txt", periods=10)


EEG_TONE_HZ = 10.0
EEG_PERIODS = 5


def thd_eeg(folder):
    return _distortion(folder, "thd_eeg.txt", "thd_eeg_tone.txt", periods=EEG_PERIODS)


DRIFT_TIMES_S = (0.2, 0.6, 1.0, 2.0, 3.0, 5.0, 7.0, 10.0, 15.0, 20.0)
DRIFT_SHORTEST_S = 5.0


def _period_mean(time, value, end):
    return measure.time_average(time, value, end - 1.0 / EEG_TONE_HZ, end)


def _time_label(seconds):
    if seconds >= 1 and seconds == round(seconds):
        return f"{seconds:.0f}s"
    return f"{seconds * 1e3:.0f}ms"


def drift(folder):
    data = measure.read_wrdata(folder / "drift.txt")
    _require(data, "drift.txt", "time", "in_cm", "out_cm", "vout", "vin")
    length = read_print(folder / "drift_length.txt").get("record_s")
    if length is None:
        raise measure.MeasureError("drift_length.txt lacks record_s")
    if length < DRIFT_SHORTEST_S:
        raise measure.MeasureError(f"a record of {length:g} s is shorter than {DRIFT_SHORTEST_S:g} s")
    time = data["time"]
    if time[-1] < length * (1 - 1e-9):
        raise measure.MeasureError(f"record ends at {time[-1]:g} s, before {length:g} s")

    # drift against the operating point
    ends = [end for end in DRIFT_TIMES_S if end < length * (1 - 1e-9)] + [length]
    start = {name: data[name][0] for name in ("in_cm", "out_cm")}
    figures = {"record_s": length}
    for end in ends:
        drop = _period_mean(time, data["in_cm"], end) - start["in_cm"]
        figures[f"in_cm_drift_{_time_label(end)}_mv"] = 1e3 * drop
    figures["out_cm_shift_mv"] = 1e3 * (_period_mean(time, data["out_cm"], length) - start["out_cm"])

    figures.update(_tone_figures(data, EEG_TONE_HZ, EEG_PERIODS))
    return figures


STEP_WINDOW_S = 100e-3
STEP_TONE_HZ = 1e3
STEP_PERIODS = 10


def step(folder):
    data = measure.read_wrdata(folder / "step.txt")
    _require(data, "step.txt", "time", "vout", "vin", "vcm")
    info = read_print(folder / "step_info.txt")
    if "vdd_v" not in info or "step_s" not in info:
        raise measure.MeasureError("step_info.txt lacks vdd_v or step_s")
    time, end = data["time"], info["step_s"] + STEP_WINDOW_S
    if time[-1] < end * (1 - 1e-9):
        raise measure.MeasureError(f"record ends at {time[-1]:g} s, before {end:g} s")

    # worst common-mode excursion over the window, with its sign
    window = (time >= info["step_s"]) & (time <= end)
    error = data["vcm"][window] - info["vdd_v"] / 2
    worst = error[np.argmax(np.abs(error))]

    # probe-tone gain over the last periods of the window
    kept = time <= end
    gain = _tone_gain_of(time[kept], data["vout"][kept], data["vin"][kept], STEP_TONE_HZ, STEP_PERIODS)
    return {"vcm_step_mv": 1e3 * float(worst), "gain_step_db": gain}


def power(folder):
    data = measure.read_wrdata(folder / "power.txt")
    return {"power_uw": 1e6 * measure.time_average(data["time"], data["supply_power"], 1e-3, 2e-3)}


def _tone_gain_of(time, vout, vin, frequency, periods):
    output = measure.tone_amplitude(time, vout, frequency, periods=periods)
    source = measure.tone_amplitude(time, vin, frequency, periods=periods)
    return float(measure.db(output / source))


def _tone_gain(folder, file, frequency, periods):
    data = measure.read_wrdata(folder / file)
    return {"gain_db": _tone_gain_of(data["time"], data["vout"], data["vin"], frequency, periods)}


def record(folder):
    return _tone_gain(folder, "record.txt", 1e3, periods=20)


def eeg(folder):
    return _tone_gain(folder, "eeg.txt", 10.0, periods=2)


def _loop_gain(folder, name):
    voltage_run = measure.read_wrdata(folder / f"stability_{name}_v.txt")
    current_run = measure.read_wrdata(folder / f"stability_{name}_i.txt")
    loop_gain = measure.tian_loop_gain(voltage_run["v_load"], voltage_run["i_load"],
                                       current_run["v_load"], current_run["i_load"])
    return voltage_run, loop_gain


def stability(folder):
    figures = {}
    for loop in ("dm", "cm"):
        voltage_run, loop_gain = _loop_gain(folder, loop)
        margin, _ = measure.phase_margin(voltage_run["frequency"], loop_gain)
        figures[f"{loop}_pm_deg"] = margin
        if loop == "dm":
            open_loop = voltage_run["v_out"] / voltage_run["v_in"]
            figures["dm_aol_db"] = measure.db(measure.value_at(
                voltage_run["frequency"], np.abs(open_loop), 10.0))

    # settle high
    for loop in ("dm", "cm"):
        voltage_run, loop_gain = _loop_gain(folder, f"{loop}_settle")
        peak_db = measure.peak_db(loop_gain)
        figures[f"{loop}_settle_peak_db"] = peak_db
        if peak_db < 0.0:
            # A loop gain that stays below unity cannot ring whatever its phase, so the
            # margin reads 180 deg, as for a loop with no lag, and the peak says by how much.
            figures[f"{loop}_settle_pm_deg"] = 180.0
        else:
            figures[f"{loop}_settle_pm_deg"], _ = measure.phase_margin(
                voltage_run["frequency"], loop_gain)
    return figures


SETTLE_NAMES = {"outp": "v(outp)", "outn": "v(outn)", "xp": "v(xdut.xp)", "xn": "v(xdut.xn)"}
SETTLE_TOLERANCE_V = {"outp": 20e-3, "outn": 20e-3, "xp": 20e-3, "xn": 20e-3,
                      "vres": 3e-3, "vsink": 20e-3}


def _settling(folder, start):
    operating_point = read_print(folder / "startup_op.txt")
    names = {**SETTLE_NAMES, "vres": "v(xdut.xcore.vres)", "vsink": "v(xdut.vsink)"}
    finals = {signal: operating_point[printed] for signal, printed in names.items()}
    data = measure.read_wrdata(folder / "startup.txt")
    traces = {signal: data[signal] for signal in names}
    settled, signal = measure.worst_settling(data["time"], traces, finals, SETTLE_TOLERANCE_V)
    if settled is None:
        raise measure.MeasureError(
            f"{signal} has not settled within {data['time'][-1] * 1e3:.0f} ms")
    return {"settle_ms": 1e3 * (settled - start), "settle_signal": signal}


def startup(folder):
    return _settling(folder, start=10e-6)


SUPPLY_VALID_S = 110e-6


def settle(folder):
    """Time from the end of the supply ramp until the outputs and the OTA inputs stay within
    1 mV of the operating point with settle held, and the settle pulse's margin over it."""
    operating_point = read_print(folder / "settle_op.txt")
    if "v(hold)" not in operating_point:
        raise measure.MeasureError("settle_op.txt lacks v(hold)")
    data = measure.read_wrdata(folder / "settle.txt")
    finals = {signal: operating_point[printed] for signal, printed in SETTLE_NAMES.items()}
    tolerances = {signal: 1e-3 for signal in SETTLE_NAMES}
    traces = {signal: data[signal] for signal in SETTLE_NAMES}
    settled, signal = measure.worst_settling(data["time"], traces, finals, tolerances)
    if settled is None:
        raise measure.MeasureError(
            f"{signal} is not within 1 mV after {data['time'][-1] * 1e3:.0f} ms with settle held")
    needed = settled - SUPPLY_VALID_S
    if needed <= 0:
        raise measure.MeasureError(f"{signal} settled before the supply ramp ended")
    return {"settled_ms": 1e3 * needed, "settle_margin": operating_point["v(hold)"] / needed,
            "settle_signal": signal}


def supplystep(folder):
    return _settling(folder, start=1e-3)


def read_print(path):
    """Values of an ngspice `print ... > file` of scalars (name = value lines)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from None
    values = {}
    for line in lines:
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise measure.MeasureError(f"{path}: unparsed line {line!r}") from None
        if not equals:
            raise measure.MeasureError(f"{path}: unparsed line {line!r}")
    if not values:
        raise measure.MeasureError(f"{path}: no values")
    return values


BENCHES = {"ac": ac, "hpf": hpf, "noise": noise, "thd": thd, "thd_eeg": thd_eeg, "drift": drift,
           "power": power, "record": record, "eeg": eeg, "stability": stability, "startup": startup,
           "settle": settle, "supplystep": supplystep, "step": step}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit(f"usage: python3 -m bear.post {{{','.join(BENCHES)}}}")
    if "SIGNOFF_DIR" not in os.environ:
        raise SystemExit("SIGNOFF_DIR is not set")
    try:
        figures = BENCHES[argv[1]](Path(os.environ["SIGNOFF_DIR"]))
    except measure.MeasureError as error:
        raise SystemExit(f"{argv[1]}: {error}")
    for name, value in figures.items():
        if isinstance(value, str):
            print(f"{name}: {value}")
        else:
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
