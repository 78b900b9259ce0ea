import numpy as np
import pytest

from bear import model, model_bench

CIN, CF, CP = 20e-12, 0.4e-12, 1e-12


def network(cin_n=CIN, cf_n=CF, g=0.0):
    return model.Network(model.Side(CIN, CF, CP, g=g), model.Side(cin_n, cf_n, CP, g=g))


def vcvs(loop_gain):
    """An OTA whose outputs are ideal sources, sized for a given loop gain Cf/Ctot A."""
    return model.Ota(a_dm=loop_gain * (CIN + CF + CP) / CF, z_dm=0.0)


# GAIN

def test_infinite_loop_gain_gives_the_capacitor_ratio():
    assert model.ideal_gain(network()) == CIN / CF
    gain = model.dm_gain(1e3, network(), vcvs(1e12))
    assert abs(gain - CIN / CF) / (CIN / CF) < 1e-9


def test_loop_gain_of_1000_lowers_the_gain_by_a_tenth_of_a_percent():
    gain = model.dm_gain(1e3, network(), vcvs(1000.0))
    error = abs(gain) / (CIN / CF) - 1.0
    assert error == pytest.approx(-1.0 / 1001.0, rel=1e-6)


def test_gain_sign_and_input_coupling():
    # a lead to the opposite input takes its share off Cin, a stray to the own output off Cf
    side = model.Side(CIN, CF, CP, cx=1e-12, cfx=0.1e-12)
    gain = model.dm_gain(1e3, model.Network(side, side), vcvs(1e12))
    assert gain.real == pytest.approx((CIN - 1e-12) / (CF - 0.1e-12), rel=1e-6)
    assert gain.real > 0


def test_pseudo_resistor_sets_the_high_pass_corner():
    g = 2 * np.pi * 1.0 * CF  # 1 Hz
    freq = np.logspace(-2, 3, 501)
    gain = np.array([abs(model.dm_gain(f, network(g=g), vcvs(1e9))) for f in freq])
    corner = freq[np.argmin(abs(gain - gain[-1] / np.sqrt(2)))]
    assert corner == pytest.approx(1.0, rel=0.03)
    assert model.highpass_hz(g, CF) == pytest.approx(1.0)


# CMRR

def test_equal_capacitors_give_no_capacitor_ratio_term():
    ota = model.Ota(a_dm=1e4, z_dm=1e7, a_cm=0.01, z_cm=1e6)
    conversion = model.cm_to_dm(50.0, network(), ota)
    assert abs(conversion) < 1e-12 * abs(model.dm_gain(50.0, network(), ota))
    assert model.cmrr_db(50.0, network(), ota) > 200.0


def test_capacitor_ratio_mismatch_sets_the_cmrr():
    # with the output common mode held, x follows the input by Cin/Ctot, and a Cf mismatch of
    # d leaves d Cf (0 - x) of charge for the differential output to supply
    ota = model.Ota(a_dm=1e12, z_dm=0.0)
    mismatch = 1e-3
    conversion = abs(model.cm_to_dm(50.0, network(cf_n=CF * (1 + mismatch)), ota))
    expected = mismatch * CIN / (CIN + CF + CP)
    assert conversion == pytest.approx(expected, rel=0.02)
    larger = abs(model.cm_to_dm(50.0, network(cf_n=CF * (1 + 2 * mismatch)), ota))
    assert larger == pytest.approx(2 * conversion, rel=0.01)


def test_pair_split_turns_common_mode_current_into_output():
    ota = model.Ota(a_dm=1e4, z_dm=1e7, a_cm=0.0, z_cm=0.0, split=0.01)
    assert abs(model.cm_to_dm(50.0, network(), ota)) > 0
    assert model.pair_split(1e-3, 1e-3, 0.05) == pytest.approx(0.01)
    assert model.pair_split(1e-3, -1e-3, 0.05) == 0.0


def test_cmrr_samples_are_repeatable_and_yield_counts_the_limit():
    ota = model.Ota(a_dm=1e4, z_dm=1e7, a_cm=0.01, z_cm=1e6, c_load=9e-12)
    spreads = model.Spreads(1e-4, 1e-3, 0.6e-3, 0.2e-3, 0.3)
    first = model.cmrr_samples(50.0, network(g=1e-12), ota, spreads, 0.04, 50, seed=3)
    again = model.cmrr_samples(50.0, network(g=1e-12), ota, spreads, 0.04, 50, seed=3)
    assert np.array_equal(first, again)
    assert model.yield_pct([49.0, 51.0, 60.0, 40.0], 50.0) == 50.0
    assert model.yield_pct([60.0, 40.0, 49.0, 51.0], 50.0) == 50.0
    with pytest.raises(model.ModelError):
        model.yield_pct([], 50.0)


def test_mismatch_sigmas_follow_area():
    assert model.mim_sigma(4.7e-3, 10.0, 10.0, 1) == pytest.approx(4.7e-4)
    assert model.mim_sigma(4.7e-3, 10.0, 10.0, 100) == pytest.approx(4.7e-5)
    assert model.vt_sigma(10e-3, 4.0) == pytest.approx(5e-3)


# NOISE

def test_flicker_exponent_is_fitted_back():
    freq = np.logspace(0, 4, 81)
    for exponent in (0.84, 0.88, 1.1):
        psd = 4e-16 + 5e-13 * freq ** -exponent
        fit = model.fit_noise(freq, np.sqrt(psd))
        assert fit.exponent == pytest.approx(exponent, rel=0.01)
        assert fit.white == pytest.approx(4e-16, rel=0.01)
        assert fit.flicker == pytest.approx(5e-13, rel=0.01)


def test_integrated_noise_matches_the_density():
    fit = model.NoiseFit(white=7e-16, flicker=4e-13, exponent=0.86)
    side = model.Side(CIN, CF, CP, g=1e-12)
    net = model.Network(side, side)
    freq = np.logspace(0, 4, 2001)
    density = np.sqrt(model.input_noise_psd(freq, fit, net, 27.0))
    psd = density ** 2
    numeric = np.sqrt(np.sum((psd[1:] + psd[:-1]) / 2 * np.diff(freq)))
    assert model.integrated_noise(fit, net, 27.0, 1.0, 1e4) == pytest.approx(numeric, rel=1e-3)


def test_noise_is_referred_through_the_divider():
    fit = model.NoiseFit(white=1e-16, flicker=0.0, exponent=1.0)
    net = network()
    total = model.integrated_noise(fit, net, 27.0, 1.0, 1e4)
    assert total == pytest.approx(1e-8 * np.sqrt(1e4 - 1.0) * (CIN + CF + CP) / CIN, rel=1e-9)


def test_pseudo_resistor_noise_is_4kt_g_over_w_cin():
    psd = model.pr_noise_psd(1.0, 1e-12, CIN, 27.0)
    expected = 2 * 4 * model.BOLTZMANN * 300.15 * 1e-12 / (2 * np.pi * CIN) ** 2
    assert psd == pytest.approx(expected)


def test_noise_fit_rejects_bad_input():
    freq = np.logspace(0, 4, 20)
    with pytest.raises(model.ModelError):
        model.fit_noise(freq, np.full(19, 1e-8))
    with pytest.raises(model.ModelError):
        model.fit_noise(freq, np.where(freq > 10, np.nan, 1e-8))
    with pytest.raises(model.ModelError):
        model.fit_noise(freq[:5], np.full(5, 1e-8))
    with pytest.raises(model.ModelError):
        model.fit_noise(np.linspace(1, 10, 20), np.full(20, 1e-8))


def test_pseudo_resistor_table():
    pr = model.PseudoResistor(np.array([0.0, 0.5, 1.0]), np.array([1e-9, 1e-11, 1e-13]))
    assert pr.at(0.25) == pytest.approx(1e-10)
    with pytest.raises(model.ModelError):
        pr.at(1.2)
    with pytest.raises(model.ModelError):
        model.PseudoResistor(np.array([0.0, 1.0]), np.array([1e-9, -1e-9]))
    with pytest.raises(model.ModelError):
        model.PseudoResistor(np.array([1.0, 0.0]), np.array([1e-9, 1e-9]))


# NETLIST READING

NETLIST = """* test
.subckt bear_caps inp inn xp xn outp outn vss
X1 xp inp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 xp inp sky130_fd_pr__cap_mim_m3_1
+ W=10 L=10 MF=2 m=1
X3 xp outn sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 inp xp 1.5e-13
Cw1 xp inp 50f
.ends
.subckt bear_ota vdd vss xp xn outp outn
X4 psource xp pdrain vdd sky130_fd_pr__pfet_01v8_lvt w=20.5 l=2
X5 pdrain xp psource vdd sky130_fd_pr__pfet_01v8_lvt w=20.5 l=2 m=2
X6 ndrain xn nsource vss sky130_fd_pr__nfet_01v8 w=10 l=1.2
.ends
"""


def test_capacitors_and_pairs_are_read_from_the_netlist():
    cells = model_bench.subcircuits(NETLIST)
    fixed, mims = model_bench.capacitors(cells["bear_caps"])
    assert fixed[("inp", "xp")] == pytest.approx(2e-13)
    assert sum(count for a, b, w, l, count in mims if b == "inp") == 3
    assert model_bench.gate_area(cells["bear_ota"], model_bench.PFET_LVT, "xp") == pytest.approx(123.0)
    assert model_bench.gate_area(cells["bear_ota"], model_bench.NFET, "xp") == 0.0


def test_garbled_netlist_fails():
    cells = model_bench.subcircuits(NETLIST.replace("50f", "fifty"))
    with pytest.raises(model_bench.BenchError):
        model_bench.capacitors(cells["bear_caps"])
    cells = model_bench.subcircuits(NETLIST.replace("outn sky130_fd_pr__cap_mim_m3_1 l=10 w=10", "outn sky130_fd_pr__cap_mim_m3_1"))
    with pytest.raises(model_bench.BenchError):
        model_bench.capacitors(cells["bear_caps"])


BAND = """.subckt bear_band outp outn vss
X0 vss vss sky130_fd_pr__cap_mim_m3_1 l=8 w=20
X1 outp vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X2 outn vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X3 outp vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
Cw0 outn outp 2.4e-14
Cw1 outp vss 4.3e-13
.ends
"""


def test_band_capacitors_are_read_from_the_extracted_cell():
    fixed, mims = model_bench.band_capacitors(model_bench.subcircuits(BAND))
    assert fixed[("outp", "vss")] == pytest.approx(4.3e-13)
    assert fixed[("outn", "outp")] == pytest.approx(2.4e-14)
    assert sorted((a, count) for a, b, w, l, count in mims) == [("outn", 1), ("outp", 1), ("outp", 1)]
    assert all((w, l) == (20.0, 20.0) for a, b, w, l, count in mims)


def test_band_without_its_cell_or_a_side_fails():
    with pytest.raises(model_bench.BenchError, match="lacks bear_band"):
        model_bench.band_capacitors(model_bench.subcircuits(NETLIST))
    one_sided = BAND.replace("X2 outn vss", "X2 outp vss")
    with pytest.raises(model_bench.BenchError, match="from outn"):
        model_bench.band_capacitors(model_bench.subcircuits(one_sided))


def test_output_load_follows_the_channel():
    channel = (model_bench.ROOT / "spice" / "bear_channel.spice").read_text()
    lines = model_bench._output_load(channel)
    assert [line.split()[0] for line in lines] == ["xband"]
    assert lines[0].split()[1:] == ["outp", "outn", "vss", "bear_band"]
    with pytest.raises(model_bench.BenchError, match="no bear_band"):
        model_bench._output_load(channel.replace("bear_band", "bear_caps"))


def test_bench_fails_without_its_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(model_bench.BenchError):
        model_bench.main()


def test_bench_fails_on_a_missing_cell(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.6")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(model_bench.BenchError, match="lacks bear_cmfb"):
        model_bench.main()


def test_bench_fails_without_the_band_cell(monkeypatch, tmp_path):
    others = "".join(f".subckt {name} a b\n.ends\n" for name in
                     ("bear_cmfb", "bear_mirror", "bear_pseudores", "bear_settle", "bear_replica"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST + others)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.6")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(model_bench.BenchError, match="lacks bear_band"):
        model_bench.main()


def test_print_file_must_parse(tmp_path):
    (tmp_path / "good.txt").write_text("tail_a = 2.1e-06\n")
    assert model_bench.read_print(tmp_path, "good.txt") == {"tail_a": pytest.approx(2.1e-6)}
    (tmp_path / "bad.txt").write_text("tail_a 2.1e-06\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_print(tmp_path, "bad.txt")
    with pytest.raises(OSError):
        model_bench.read_print(tmp_path, "missing.txt")


def test_ota_common_mode_conversion_is_amplified_by_the_noise_gain():
    # an input error of kappa x_c, with x_c = v Cin/Ctot, reaches the output times Ctot/Cf
    kappa = 1e-4
    ota = model.Ota(a_dm=1e12, z_dm=0.0, cm_to_dm=kappa)
    conversion = abs(model.cm_to_dm(50.0, network(), ota))
    assert conversion == pytest.approx(kappa * CIN / CF, rel=0.01)
