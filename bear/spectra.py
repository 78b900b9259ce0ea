import json
import sys
from pathlib import Path

import numpy as np

from bear import measure, model

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
BANDS_HZ = ((0.5, 100.0), (1.0, 10e3), (300.0, 10e3), (0.05, 20e3))
DENSITY_AT_HZ = (0.1, 1.0, 10.0, 100.0, 1e3, 10e3)
RESPONSE_HZ = np.logspace(-3, 6, 181)


def load(path):
    """The model that the model bench fitted at one corner."""
    try:
        state = json.loads(Path(path).read_text())
        fit = model.NoiseFit(**state["noise_fit"])
        networks = {}
        for setting in ("low", "high"):
            raw = state[f"network_{setting}"]
            networks[setting] = model.Network(model.Side(**raw["p"]), model.Side(**raw["n"]),
                                              raw["cxx"])
        ota = state["ota"]
        frequency = np.array(ota["frequency"], dtype=float)
        two_port = {name: np.array([complex(*v) for v in ota[name]])
                    for name in ("a_dm", "z_dm", "a_cm", "z_cm")}
        c_load = float(ota["c_load"])
        temperature = float(state["temperature_c"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise model.ModelError(f"{path}: {error}") from None
    return fit, networks, frequency, two_port, c_load, temperature


def corner_spectra(path):
    fit, networks, grid, two_port, c_load, temperature = load(path)
    figures = {}
    for low, high in BANDS_HZ:
        figures[f"noise_{low:g}_{high:g}_uvrms"] = 1e6 * model.integrated_noise(
            fit, networks["low"], temperature, low, high)
    for frequency in DENSITY_AT_HZ:
        psd = model.input_noise_psd(frequency, fit, networks["low"], temperature)
        figures[f"density_{frequency:g}hz_nv"] = 1e9 * float(np.sqrt(psd))
    inside = RESPONSE_HZ[(RESPONSE_HZ >= grid[0]) & (RESPONSE_HZ <= grid[-1])]
    for setting in ("low", "high"):
        gain = measure.db(np.array([model.dm_gain(f, networks[setting],
                                                  model.ota_at(f, grid, two_port, c_load))
                                    for f in inside]))
        low, high = measure.corners(inside, gain, 1e3)
        figures[f"fhp_{setting}_hz"] = low if low is not None else float("nan")
        if setting == "low":
            figures["flp_khz"] = high / 1e3 if high is not None else float("nan")
            figures["gain_1khz_db"] = measure.value_at(inside, gain, 1e3)
    return figures


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m bear.spectra RUN_FOLDER (the --out of signoff sim)")
    folder = Path(argv[1]) / "spec" / "model"
    table = {}
    for corner in CORNERS:
        try:
            table[corner] = corner_spectra(folder / corner / "model_state.json")
        except (model.ModelError, measure.MeasureError) as error:
            raise SystemExit(f"spectra: {corner}: {error}")
    names = list(table[CORNERS[0]])
    print("| Figure | " + " | ".join(CORNERS) + " |")
    print("|---" * (len(CORNERS) + 1) + "|")
    for name in names:
        print(f"| {name} | " + " | ".join(f"{table[c][name]:.4g}" for c in CORNERS) + " |")


if __name__ == "__main__":
    main(sys.argv)
