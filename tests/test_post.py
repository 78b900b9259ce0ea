from pathlib import Path

import numpy as np
import pytest

from bear import measure, post

CASES = Path(__file__).parent / "cases"


def test_read_print_of_scalars():
    values = post.read_print(CASES / "print_op.txt")
    assert values == {"v(outp)": pytest.approx(0.8002311), "v(xdut.xcore.vres)": pytest.approx(0.31142)}


@pytest.mark.parametrize("name", ["print_garbled.txt", "missing.txt", "wrdata_ac.txt"])
def test_read_print_rejects_other_files(name):
    with pytest.raises(measure.MeasureError):
        post.read_print(CASES / name)


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{x:.10e}" for x in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def test_ac_figures_of_a_known_band_pass(tmp_path):
    freq = np.logspace(-2, 6, 161)
    gain = 34 - 10 * np.log10(1 + (0.3 / freq) ** 2) - 10 * np.log10(1 + (freq / 11e3) ** 2)
    write_wrdata(tmp_path / "ac.txt", {"frequency": freq, "gain": gain})
    figures = post.ac(tmp_path)
    assert figures["flp_khz"] == pytest.approx(11.0, rel=0.01)
    assert figures["gain_db"] == pytest.approx(34 - 10 * np.log10(1 + (1 / 11) ** 2), abs=0.01)


def test_noise_bands_of_a_known_density(tmp_path):
    freq = np.logspace(np.log10(0.5), np.log10(20e3), 200)
    white, corner = 20e-9, 100.0
    density = white * np.sqrt(1 + corner / freq)
    for name, scale in (("noise.txt", 1.0), ("noise_leads.txt", 2.0)):
        write_wrdata(tmp_path / name, {"frequency": freq, "inoise_spectrum": scale * density})
    figures = post.noise(tmp_path)

    def band_uv(low, high, scale):
        return 1e6 * scale * white * np.sqrt(high - low + corner * np.log(high / low))

    assert figures["vin_uvrms"] == pytest.approx(band_uv(1, 10e3, 1), rel=1e-3)
    assert figures["vin_eeg_uvrms"] == pytest.approx(band_uv(0.5, 150, 1), rel=1e-3)
    assert figures["vin_leads_eeg_uvrms"] == pytest.approx(band_uv(0.5, 150, 2), rel=1e-3)


def test_noise_fails_on_a_sweep_that_misses_the_band(tmp_path):
    freq = np.logspace(0, 4.5, 100)
    for name in ("noise.txt", "noise_leads.txt"):
        write_wrdata(tmp_path / name, {"frequency": freq, "inoise_spectrum": 1e-8 + 0 * freq})
    with pytest.raises(measure.MeasureError):
        post.noise(tmp_path)


def test_startup_settling_names_the_slowest_signal(tmp_path):
    t = np.linspace(0, 80e-3, 8001)
    finals = {"outp": 0.8, "outn": 0.8, "xp": 0.8, "xn": 0.8, "vres": 0.3, "vsink": 0.4}
    traces = {name: np.full_like(t, value) for name, value in finals.items()}
    traces["vres"] = 0.3 - 0.2 * np.exp(-t / 5e-3)
    write_wrdata(tmp_path / "startup.txt", {"time": t, **traces})
    (tmp_path / "startup_op.txt").write_text(
        "v(outp) = 0.8\nv(outn) = 0.8\nv(xdut.xp) = 0.8\nv(xdut.xn) = 0.8\n"
        "v(xdut.xcore.vres) = 0.3\nv(xdut.vsink) = 0.4\n")
    figures = post.startup(tmp_path)
    assert figures["settle_signal"] == "vres"
    assert figures["settle_ms"] == pytest.approx(5 * np.log(0.2 / 3e-3) - 0.01, rel=0.01)


def test_startup_fails_when_a_signal_never_settles(tmp_path):
    t = np.linspace(0, 80e-3, 801)
    traces = {name: np.full_like(t, 0.8) for name in ("outp", "outn", "xp", "xn", "vres", "vsink")}
    write_wrdata(tmp_path / "startup.txt", {"time": t, **traces})
    (tmp_path / "startup_op.txt").write_text(
        "v(outp) = 0.8\nv(outn) = 0.8\nv(xdut.xp) = 0.8\nv(xdut.xn) = 0.8\n"
        "v(xdut.xcore.vres) = 0.3\nv(xdut.vsink) = 0.8\n")
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path)


def write_settle_case(path, xp_trace, t, hold="5e-3"):
    finals = {"outp": 0.7, "outn": 0.7, "xp": 0.7, "xn": 0.7}
    traces = {name: np.full_like(t, value) for name, value in finals.items()}
    traces["xp"] = xp_trace
    write_wrdata(path / "settle.txt", {"time": t, **traces})
    (path / "settle_op.txt").write_text(
        "v(outp) = 0.7\nv(outn) = 0.7\nv(xdut.xp) = 0.7\nv(xdut.xn) = 0.7\n" + f"v(hold) = {hold}\n")


def test_settle_margin_of_a_known_decay(tmp_path):
    t = np.linspace(0, 20e-3, 20001)
    xp = 0.7 + 0.1 * np.exp(-(t - 110e-6) / 0.5e-3)
    write_settle_case(tmp_path, xp, t)
    figures = post.settle(tmp_path)
    needed = 0.5e-3 * np.log(0.1 / 1e-3)
    assert figures["settle_signal"] == "xp"
    assert figures["settled_ms"] == pytest.approx(1e3 * needed, rel=0.01)
    assert figures["settle_margin"] == pytest.approx(5e-3 / needed, rel=0.01)


def test_settle_below_the_final_value_counts_too(tmp_path):
    t = np.linspace(0, 20e-3, 20001)
    xp = 0.7 - 0.1 * np.exp(-(t - 110e-6) / 1e-3)
    write_settle_case(tmp_path, xp, t, hold="2e-3")
    figures = post.settle(tmp_path)
    assert figures["settle_margin"] == pytest.approx(2e-3 / (1e-3 * np.log(100)), rel=0.01)


@pytest.mark.parametrize("case", ["never", "early", "no_hold"])
def test_settle_fails_on_bad_records(tmp_path, case):
    t = np.linspace(0, 20e-3, 2001)
    xp = {"never": 0.7 + 0.01 * np.cos(t * 1e3), "early": np.full_like(t, 0.7),
          "no_hold": 0.7 + 0.1 * np.exp(-t / 1e-3)}[case]
    write_settle_case(tmp_path, xp, t)
    if case == "no_hold":
        text = (tmp_path / "settle_op.txt").read_text().replace("v(hold) = 5e-3\n", "")
        (tmp_path / "settle_op.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        post.settle(tmp_path)


# STABILITY

def write_loop(path, name, freq, loop, open_loop=None):
    """Probe runs of an ideal unilateral loop of gain T: the voltage run leaves 1 / (1 + T)
    on the load side and draws no current, and the current run returns the injected
    current through the probe with the load side held at 0 V."""
    responses = {"v_load": 1 / (1 + loop), "i_load": np.zeros_like(loop)}
    if open_loop is not None:
        responses.update({"v_out": open_loop, "v_in": np.ones_like(loop)})
    for run, columns in (("v", responses),
                         ("i", {"v_load": np.zeros_like(loop), "i_load": np.ones_like(loop)})):
        names, table = ["frequency"], [freq]
        for key, value in columns.items():
            names += [key, key]
            table += [np.real(value), np.imag(value)]
        lines = [" ".join(names)] + [" ".join(f"{x:.12e}" for x in row)
                                     for row in np.column_stack(table)]
        (path / f"stability_{name}_{run}.txt").write_text("\n".join(lines) + "\n")


def two_pole(freq, dc, first_hz, second_hz):
    s = 1j * freq
    return dc / ((1 + s / first_hz) * (1 + s / second_hz))


def single_pole_margin(dc):
    return 180 - np.degrees(np.arctan(np.sqrt(dc ** 2 - 1)))


STABILITY_FREQ = np.logspace(0, 8, 161)


def write_stability(path, dm_settle, cm_settle):
    freq = STABILITY_FREQ
    write_loop(path, "dm", freq, two_pole(freq, 50, 100, 1e8), open_loop=2000 + 0 * freq)
    write_loop(path, "cm", freq, two_pole(freq, 1000, 10, 1e8))
    write_loop(path, "dm_settle", freq, dm_settle)
    write_loop(path, "cm_settle", freq, cm_settle)


def test_stability_with_settle_loop_below_unity(tmp_path):
    freq = STABILITY_FREQ
    write_stability(tmp_path, two_pole(freq, 0.5, 1e4, 1e6), two_pole(freq, 8, 1e4, 1e8))
    figures = post.stability(tmp_path)
    assert figures["dm_pm_deg"] == pytest.approx(single_pole_margin(50), abs=0.5)
    assert figures["cm_pm_deg"] == pytest.approx(single_pole_margin(1000), abs=0.5)
    assert figures["dm_aol_db"] == pytest.approx(66.02, abs=0.01)
    assert figures["dm_settle_peak_db"] == pytest.approx(-6.02, abs=0.01)
    assert figures["dm_settle_pm_deg"] == 180.0
    assert figures["cm_settle_peak_db"] == pytest.approx(18.06, abs=0.01)
    assert figures["cm_settle_pm_deg"] == pytest.approx(single_pole_margin(8), abs=0.5)


def test_stability_with_settle_loop_through_unity(tmp_path):
    freq = STABILITY_FREQ
    write_stability(tmp_path, two_pole(freq, 10, 3e3, 1e8), two_pole(freq, 2, 1e4, 1e8))
    figures = post.stability(tmp_path)
    assert figures["dm_settle_peak_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["dm_settle_pm_deg"] == pytest.approx(single_pole_margin(10), abs=0.5)
    assert figures["cm_settle_pm_deg"] == pytest.approx(single_pole_margin(2), abs=0.5)


def test_stability_rejects_positive_settle_feedback(tmp_path):
    freq = STABILITY_FREQ
    write_stability(tmp_path, -two_pole(freq, 10, 3e3, 1e8), two_pole(freq, 2, 1e4, 1e8))
    with pytest.raises(measure.MeasureError):
        post.stability(tmp_path)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_stability_fails_on_a_bad_settle_run(tmp_path, damage):
    freq = STABILITY_FREQ
    write_stability(tmp_path, two_pole(freq, 0.5, 1e4, 1e6), two_pole(freq, 8, 1e4, 1e8))
    path = tmp_path / "stability_dm_settle_i.txt"
    if damage == "missing":
        path.unlink()
    else:
        path.write_text((CASES / "wrdata_garbled.txt").read_text())
    with pytest.raises(measure.MeasureError):
        post.stability(tmp_path)


# DISTORTION

def write_tone(path, name, frequency):
    (path / name).write_text(f"tone_hz = {frequency:e}\n")


def test_thd_eeg_of_a_known_tone(tmp_path):
    t = np.linspace(0, 2, 40001)
    phase = 2 * np.pi * 10 * t
    vout = 0.25 * np.sin(phase) + 2.5e-3 * np.sin(3 * phase) - 1e-3 * np.cos(5 * phase)
    vin = 5e-3 * np.sin(phase)
    write_wrdata(tmp_path / "thd_eeg.txt", {"time": t, "vout": vout, "vin": vin})
    write_tone(tmp_path, "thd_eeg_tone.txt", 10)
    figures = post.thd_eeg(tmp_path)
    assert figures["thd_pct"] == pytest.approx(100 * np.hypot(2.5e-3, 1e-3) / 0.25, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(50), abs=1e-3)


def test_thd_eeg_reads_only_the_last_periods(tmp_path):
    t = np.linspace(0, 2, 40001)
    phase = 2 * np.pi * 10 * t
    vout = 0.25 * np.sin(phase) + np.where(t < 1.4, 0.05, 0.0) * np.sin(3 * phase)
    write_wrdata(tmp_path / "thd_eeg.txt", {"time": t, "vout": vout, "vin": 5e-3 * np.sin(phase)})
    write_tone(tmp_path, "thd_eeg_tone.txt", 10)
    assert post.thd_eeg(tmp_path)["thd_pct"] < 1e-3


def test_thd_eeg_follows_the_tone_of_the_deck(tmp_path):
    t = np.linspace(0, 0.2, 10001)
    phase = 2 * np.pi * 100 * t
    vout = 0.5 * np.sin(phase) - 5e-3 * np.sin(2 * phase)
    write_wrdata(tmp_path / "thd_eeg.txt", {"time": t, "vout": vout, "vin": 0.01 * np.sin(phase)})
    write_tone(tmp_path, "thd_eeg_tone.txt", 100)
    figures = post.thd_eeg(tmp_path)
    assert figures["thd_pct"] == pytest.approx(1.0, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(50), abs=1e-3)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_ac.txt"])
def test_thd_eeg_rejects_a_bad_record(tmp_path, name):
    (tmp_path / "thd_eeg.txt").write_text((CASES / name).read_text())
    write_tone(tmp_path, "thd_eeg_tone.txt", 10)
    with pytest.raises(measure.MeasureError):
        post.thd_eeg(tmp_path)


def test_thd_eeg_fails_without_its_record(tmp_path):
    write_tone(tmp_path, "thd_eeg_tone.txt", 10)
    with pytest.raises(measure.MeasureError):
        post.thd_eeg(tmp_path)


def write_thd(path, frequency, second=0.0):
    t = np.linspace(0, 15 / frequency, 3001)
    phase = 2 * np.pi * frequency * t
    vout = 0.25 * np.sin(phase) + second * np.cos(2 * phase)
    write_wrdata(path / "thd.txt", {"time": t, "vout": vout, "vin": 5e-3 * np.sin(phase)})


@pytest.mark.parametrize("frequency", [1e3, 5e3])
def test_thd_of_a_known_tone(tmp_path, frequency):
    write_thd(tmp_path, frequency, second=5e-3)
    write_tone(tmp_path, "thd_tone.txt", frequency)
    figures = post.thd(tmp_path)
    assert figures["thd_pct"] == pytest.approx(2.0, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(50), abs=1e-3)


def test_thd_at_the_wrong_tone_finds_no_fundamental(tmp_path):
    write_thd(tmp_path, 5e3)
    write_tone(tmp_path, "thd_tone.txt", 1e3)
    with pytest.raises(measure.MeasureError):
        post.thd(tmp_path)


@pytest.mark.parametrize("tone", [None, "tone_hz = 0\n", "tone_hz 1000\n", "vin_pp = 5e-3\n"])
def test_thd_fails_without_a_valid_tone(tmp_path, tone):
    write_thd(tmp_path, 1e3)
    if tone is not None:
        (tmp_path / "thd_tone.txt").write_text(tone)
    with pytest.raises(measure.MeasureError):
        post.thd(tmp_path)


# LONG RECORD

def write_drift(path, t, in_cm, out_cm, vout=None, length=None):
    phase = 2 * np.pi * 10 * t
    if vout is None:
        vout = 0.25 * np.sin(phase)
    write_wrdata(path / "drift.txt", {"time": t, "in_cm": in_cm, "out_cm": out_cm,
                                      "vout": vout, "vin": 5e-3 * np.sin(phase)})
    if length is not None:
        (path / "drift_length.txt").write_text(f"record_s = {length:e}\n")


def test_drift_of_a_known_ramp(tmp_path):
    t = np.linspace(0, 5, 50001)
    ripple = 2.5e-3 * np.sin(2 * np.pi * 10 * t)
    write_drift(tmp_path, t, 0.8 - 4e-3 * t + ripple, 0.8 - 0.05 * (1 - np.exp(-t / 0.1)), length=5)
    figures = post.drift(tmp_path)
    assert figures["in_cm_drift_200ms_mv"] == pytest.approx(-4 * 0.15, rel=1e-3)
    assert figures["in_cm_drift_5s_mv"] == pytest.approx(-4 * 4.95, rel=1e-3)
    assert figures["out_cm_shift_mv"] == pytest.approx(-50, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(50), abs=1e-3)
    assert "in_cm_drift_7s_mv" not in figures


def test_drift_of_a_longer_record(tmp_path):
    t = np.linspace(0, 8, 80001)
    phase = 2 * np.pi * 10 * t
    vout = 0.25 * np.sin(phase) + 2.5e-3 * np.where(t > 7, 1.0, 0.0) * np.sin(3 * phase)
    write_drift(tmp_path, t, 0.8 + 2e-3 * t, np.full_like(t, 0.75), vout=vout, length=8)
    figures = post.drift(tmp_path)
    assert figures["record_s"] == 8
    assert figures["in_cm_drift_7s_mv"] == pytest.approx(2 * 6.95, rel=1e-3)
    assert figures["in_cm_drift_8s_mv"] == pytest.approx(2 * 7.95, rel=1e-3)
    assert "in_cm_drift_10s_mv" not in figures
    assert figures["out_cm_shift_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["thd_pct"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("case", ["cut", "short", "no_length"])
def test_drift_fails_on_a_short_record(tmp_path, case):
    end, length = {"cut": (2, 5), "short": (2, 2), "no_length": (5, None)}[case]
    t = np.linspace(0, end, 10000 * end + 1)
    write_drift(tmp_path, t, np.full_like(t, 0.8), np.full_like(t, 0.8), length=length)
    with pytest.raises(measure.MeasureError):
        post.drift(tmp_path)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_ac.txt", "missing.txt"])
def test_drift_rejects_a_bad_record(tmp_path, name):
    source = CASES / name
    if source.exists():
        (tmp_path / "drift.txt").write_text(source.read_text())
    (tmp_path / "drift_length.txt").write_text("record_s = 5\n")
    with pytest.raises(measure.MeasureError):
        post.drift(tmp_path)


def write_step(folder, cm_error, gain=50.0, stop=0.102, vdd=1.4):
    t = np.linspace(0, stop, int(round(stop / 5e-6)) + 1)
    vin = 0.3 + 0.01 * (t >= 2e-3) + 0.5e-3 * np.sin(2 * np.pi * 1e3 * t)
    write_wrdata(folder / "step.txt", {"time": t, "vout": gain * (vin - 0.3), "vin": vin,
                                       "vcm": vdd / 2 + cm_error(t)})
    (folder / "step_info.txt").write_text(f"vdd_v = {vdd}\nstep_s = 2.000000e-03\n")


@pytest.mark.parametrize("sign", [1, -1])
def test_step_keeps_the_sign_of_the_worst_excursion(tmp_path, sign):
    write_step(tmp_path, lambda t: sign * (0.06 * (t > 2e-3) * np.exp(-(t - 2e-3) / 0.03)
                                           - 0.02 * (t > 0.05)))
    figures = post.step(tmp_path)
    assert figures["vcm_step_mv"] == pytest.approx(sign * 60, abs=0.5)
    assert figures["gain_step_db"] == pytest.approx(20 * np.log10(50), abs=0.02)


def test_step_ignores_what_comes_before_the_step(tmp_path):
    write_step(tmp_path, lambda t: -0.3 * (t < 1.9e-3) + 0.04 * (t > 2e-3))
    assert post.step(tmp_path)["vcm_step_mv"] == pytest.approx(40, abs=0.5)


@pytest.mark.parametrize("damage", ["short", "no_info", "no_cm"])
def test_step_fails_on_bad_records(tmp_path, damage):
    write_step(tmp_path, lambda t: 0 * t, stop=0.05 if damage == "short" else 0.102)
    if damage == "no_info":
        (tmp_path / "step_info.txt").write_text("vdd_v = 1.4\n")
    if damage == "no_cm":
        data = measure.read_wrdata(tmp_path / "step.txt")
        write_wrdata(tmp_path / "step.txt", {k: data[k] for k in ("time", "vout", "vin")})
    with pytest.raises(measure.MeasureError):
        post.step(tmp_path)
