import json
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from bear import measure, model

ROOT = Path(__file__).resolve().parent.parent
NOISE_BAND_HZ = (1.0, 10e3)
MIDBAND_HZ = 1e3
MAINS_HZ = 50.0
CMRR_LIMIT_DB = 50.0
CMRR_SAMPLES = 2000
CMRR_SEED = 1
OTA_MISMATCH_SAMPLES = 20  # block samples for the OTA's own common-mode conversion
ADC_LOAD = 1e-12  # F a side, as the testbench fixture
IREF = 100e-9

# PDK statistics, from libs.tech/combined/continuous/models_global.spice
K_VT_PFET_LVT = 10.89e-3  # V um, sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt
K_VT_NFET = 3.356e-3      # V um, sw_mm_vth0_sky130_fd_pr__nfet_01v8
K_MIM = 4.7e-3            # um, sw_mm_cmim, on the etched size
MIM_GROW_UM = 0.15        # sw_cap_mim_dw in parameters_cap_nom.spice, added to w and l

MIM = "sky130_fd_pr__cap_mim_m3_1"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8"
PR_DEVICE = (0.42, 2.0)   # W, L of each pseudo-resistor unit in bear_pseudores


class BenchError(RuntimeError):
    pass


# NETLIST

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match:
        raise BenchError(f"unparsed value {text!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise BenchError(f"unparsed unit in {text!r}")
    return float(match.group(1)) * scale[suffix]


def subcircuits(text):
    """Element lines of each .subckt, continuation lines joined."""
    cells, name = {}, None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = {"ports": [w for w in words[2:] if "=" not in w], "lines": []}
        elif keyword == ".ends":
            name = None
        elif name is not None:
            cells[name]["lines"].append(words)
    return cells


def _params(words):
    params = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value.strip("'{}")
    return params


def _count(params):
    count = 1.0
    for key in ("m", "mf", "mult"):
        if key in params:
            count *= _number(params[key])
    return count


def capacitors(cell):
    """Fixed capacitors and MIM units of a cell: {(a, b): F} and [(a, b, w, l, count)]."""
    fixed, mims = {}, []
    for words in cell["lines"]:
        name = words[0].lower()
        if name.startswith("c"):
            pair = tuple(sorted(words[1:3]))
            fixed[pair] = fixed.get(pair, 0.0) + _number(words[3])
        elif name.startswith("x") and MIM in words:
            params = _params(words)
            if "w" not in params or "l" not in params:
                raise BenchError(f"MIM without w or l: {' '.join(words)}")
            mims.append((words[1], words[2], _number(params["w"]), _number(params["l"]),
                         _count(params)))
    return fixed, mims


def gate_area(cell, model_name, gate):
    """Summed W L (um2) of the devices of one model whose gate is `gate`."""
    area = 0.0
    for words in cell["lines"]:
        if words[0].lower().startswith("x") and len(words) > 5 and words[5] == model_name \
                and words[2] == gate:
            params = _params(words)
            area += _number(params["w"]) * _number(params["l"]) * _count(params)
    return area


# SIMULATION

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set num_threads=1
"""


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    content = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0 or re.search(r"^\s*Error|fatal|aborted", content, re.M | re.I):
        raise BenchError(f"{deck.name} failed (exit {result.returncode}), see {log}")
    return content


def read_print(folder, name):
    return {key: value for key, value in _print_values((folder / name).read_text())}


def _print_values(text):
    for line in text.splitlines():
        if line.strip():
            key, equals, value = line.partition("=")
            if not equals:
                raise BenchError(f"unparsed line {line!r}")
            yield key.strip(), _number(value.strip())


def _complex(data, name):
    if name not in data or not np.iscomplexobj(data[name]):
        raise BenchError(f"vector {name} missing or not complex")
    return data[name]


def band_capacitors(cells):
    """MIM units and fixed capacitors of bear_band, both outputs, with the dummies left out."""
    if "bear_band" not in cells:
        raise BenchError("the netlist lacks bear_band")
    fixed, mims = capacitors(cells["bear_band"])
    mims = [unit for unit in mims if unit[0] != unit[1]]
    for output in ("outp", "outn"):
        if not any({one, two} == {output, "vss"} for one, two, *_ in mims):
            raise BenchError(f"no band-limiting capacitor from {output} to vss in bear_band")
    return fixed, mims


def _output_load(channel_text):
    """The band array on the outputs in the channel's core, as deck lines."""
    lines = []
    for line in _logical_lines(channel_text):
        words = line.split()
        if words[0].lower().startswith("x") and words[-1] == "bear_band":
            lines.append(line)
    if not lines:
        raise BenchError("no bear_band instance in the channel netlist")
    return lines


def pair_current_line(cell):
    """An ngspice line that sums the drain currents of the PMOS input pair, which carries the
    branch current without the bias strings that share the OTA's supply pin."""
    names = [words[0].lower() for words in cell["lines"]
             if words[0].lower().startswith("x") and len(words) > 5 and words[5] == PFET_LVT
             and words[2] in ("xp", "xn")]
    if len(names) < 2:
        raise BenchError("no PMOS input pair on xp and xn in bear_ota")
    terms = " + ".join(f"abs(@m.xota.{name}.m{PFET_LVT}[id])" for name in names)
    return f"let pair_a = {terms}"


def ota_deck(header, netlist, load_lines, iref, control):
    load = "\n".join(load_lines)
    return f"""BEAR model: OTA with its CMFB and the channel's output load
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
vss vss 0 0
iiref vdd iref {iref:g}

xmirror vdd vss iref vbp vbn bear_mirror
xota vdd vss xp xn outp outn vbp vbn vcm_ref vsink bear_ota
xcmfb vdd vss outp outn vbp vbn vcm_ref vsink bear_cmfb
xsettle vdd vss vss outp outn bear_settle

* output load as in the channel
{load}
cadc_p outp vss {ADC_LOAD:g}
cadc_n outn vss {ADC_LOAD:g}

* drive through 1 F, DC from the opposite output through 1e15 H
vsig sig 0 dc 0 ac 1
vcm cm 0 dc 0 ac 0
esp dp 0 sig 0 0.5
esn dn 0 sig 0 -0.5
ecp inp dp cm 0 1
ecn inn dn cm 0 1
vmeter inp inp_meter 0
cbp inp_meter xp 1
cbn inn xn 1
lfp xp outn 1e15
lfn xn outp 1e15

* test currents and output shorts, off until altered
iinj_d outn outp dc 0 ac 0
iinj_cp vss outp dc 0 ac 0
iinj_cn vss outn dc 0 ac 0
cshort_p outp vss 1e-21
cshort_n outn vss 1e-21

{control}
.end
"""


OTA_CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all vmeter#branch
op
PAIR_CURRENT
print pair_a > ota_op.txt

noise v(outp, outn) vsig dec 10 0.5 20k
setplot noise1
wrdata ota_noise.txt inoise_spectrum
setplot op1

ac dec 10 0.01 1meg
let o_d = v(outp) - v(outn)
let x_d = v(xp) - v(xn)
wrdata ota_dm.txt o_d x_d

alter vsig acmag = 0
alter iinj_d acmag = 1
ac dec 10 0.01 1meg
let o_d = v(outp) - v(outn)
wrdata ota_zdm.txt o_d

alter iinj_d acmag = 0
alter iinj_cp acmag = 1
alter iinj_cn acmag = 1
ac dec 10 0.01 1meg
let o_c = (v(outp) + v(outn)) / 2
wrdata ota_zcm.txt o_c

alter iinj_cp acmag = 0
alter iinj_cn acmag = 0
alter vcm acmag = 1
ac dec 10 0.01 1meg
let o_c = (v(outp) + v(outn)) / 2
let x_c = (v(xp) + v(xn)) / 2
wrdata ota_acm.txt o_c x_c

alter vcm acmag = 0
alter vsig acmag = 1
alter cshort_p = 1
alter cshort_n = 1
ac lin 1 1k 1k
let y_in = i(vmeter) / v(xp)
wrdata ota_yin.txt y_in
.endc"""


# One mismatch sample of the OTA block: its differential output for a common-mode input at
# 50 Hz, and its differential gain there.
OTA_MISMATCH_CONTROL = """.control
set num_threads=1
op
alter vsig acmag = 0
alter vcm acmag = 1
ac lin 1 50 50
let od_cm = v(outp) - v(outn)
let xd_cm = v(xp) - v(xn)
let xc_cm = (v(xp) + v(xn)) / 2
alter vcm acmag = 0
alter vsig acmag = 1
ac lin 1 50 50
let a_dm = (v(outp) - v(outn)) / (v(xp) - v(xn))
let kappa = (ac1.od_cm - a_dm * ac1.xd_cm) / (a_dm * ac1.xc_cm)
let kappa_re = real(kappa)
let kappa_im = imag(kappa)
print kappa_re kappa_im > {output}
.endc"""


def mismatch_header(header_text, seed):
    """The corner's header with the PDK's mismatch switched on and its own seed."""
    if ".param MC_MM_SWITCH=0" not in header_text or not re.search(r"seed=\d+", header_text):
        raise BenchError("the header has no mismatch switch or seed to set")
    text = header_text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    return re.sub(r"seed=\d+", f"seed={seed}", text)


def pr_deck(header, netlist, vdd, delta=1e-3):
    return f"""BEAR model: pseudo-resistor conductance against its gate line
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
vin in 0 {{vdd/2}}
vout out 0 {{vdd/2 + {delta:g}}}
vcross cross 0 {{vdd/2 - {delta:g}}}
vgate gate 0 0
xpr out in gate cross vdd bear_pseudores

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vin#branch
dc vgate 0 {vdd:g} 5m
let i_up = i(vin)
wrdata pr_up.txt i_up
alter vout dc = {vdd / 2 - delta:.6g}
alter vcross dc = {vdd / 2 + delta:.6g}
dc vgate 0 {vdd:g} 5m
let i_down = i(vin)
wrdata pr_down.txt i_down
.endc
.end
"""


def mim_deck(header, sizes):
    lines = [f"xc{k} n{k} 0 {MIM} w={w:g} l={l:g}\nv{k} n{k} 0 dc 0 ac 1"
             for k, (w, l) in enumerate(sizes)]
    currents = " ".join(f"i(v{k})" for k in range(len(sizes)))
    return f"""BEAR model: MIM unit capacitance at the corner
.include {header}
{chr(10).join(lines)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 1k 1k
let freq = frequency
wrdata mim.txt {currents}
.endc
.end
"""


def channel_deck(header, netlist):
    fixture = (ROOT / "benches" / "fixture.spice").read_text().replace("$ROOT", str(ROOT))
    return f"""BEAR model: the channel on transistors, for comparison
.include {header}
.include {netlist}
{fixture}
xdut vdd 0 inp inn outp outn iref hp_sel settle bear_channel

vdd vdd 0 {{vdd}}
vhp hp_drive 0 0
vsettle settle_drive 0 0

vbody src_n 0 {{vdd/2}}
vsig src_p src_n dc 0.3 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vgate_low = v(xdut.xcore.vgate)
print vgate_low > channel_low.txt
ac dec 20 0.05 100k
let gain = v(outp) - v(outn)
wrdata channel_ac_low.txt gain
noise v(outp, outn) vsig dec 20 0.5 20k
setplot noise1
wrdata channel_noise.txt inoise_spectrum
setplot const

op
let supply = v(vdd)
alter vhp dc = $&supply
op
let vgate_high = v(xdut.xcore.vgate)
print vgate_high > channel_high.txt
ac dec 20 0.05 100k
let gain = v(outp) - v(outn)
wrdata channel_ac_high.txt gain
.endc
.end
"""


# MODEL FROM THE BLOCKS

def build_network(cells, unit_cap):
    """Both sides of the feedback network from the array's and the OTA's extracted capacitors."""
    if "bear_caps" not in cells or "bear_ota" not in cells:
        raise BenchError("the netlist lacks bear_caps or bear_ota")
    fixed, mims = capacitors(cells["bear_caps"])
    ota_fixed, ota_mims = capacitors(cells["bear_ota"])
    if ota_mims:
        raise BenchError("unexpected MIM in bear_ota")

    def between(a, b, table=fixed, units=mims):
        total = table.get(tuple(sorted((a, b))), 0.0)
        for one, two, w, l, count in units:
            if {one, two} == {a, b}:
                total += unit_cap[(w, l)] * count
        return total

    def side(x, own_in, other_in, own_out, other_out):
        return dict(cin=between(x, own_in), cx=between(x, other_in),
                    cf=between(x, other_out) + between(x, other_out, ota_fixed, []),
                    cfx=between(x, own_out) + between(x, own_out, ota_fixed, []),
                    c_ground=between(x, "vss"))

    sides = side("xp", "inp", "inn", "outp", "outn"), side("xn", "inn", "inp", "outn", "outp")
    return sides, between("xp", "xn")


def main():
    env = os.environ
    try:
        folder = Path(env["SIGNOFF_DIR"])
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set") from None
    iref = float(env.get("SIGNOFF_IREF_NA", IREF * 1e9)) * 1e-9
    (folder / ".spiceinit").write_text(SPICEINIT)
    cells = subcircuits(Path(netlist).read_text())
    for name in ("bear_ota", "bear_cmfb", "bear_caps", "bear_mirror", "bear_pseudores",
                 "bear_settle", "bear_replica", "bear_band"):
        if name not in cells:
            raise BenchError(f"the netlist lacks {name}")
    channel_text = (ROOT / "spice" / "bear_channel.spice").read_text()
    load_lines = _output_load(channel_text)

    # capacitor values at this corner
    _, array_mims = capacitors(cells["bear_caps"])
    band_fixed, band_mims = band_capacitors(cells)
    sizes = sorted({(w, l) for *_, w, l, _ in array_mims + band_mims})
    run_deck(folder, "mim", mim_deck(header, sizes))
    data = measure.read_wrdata(folder / "mim.txt")
    unit_cap = {}
    for k, size in enumerate(sizes):
        current = _complex(data, f"i(v{k})")[0]
        unit_cap[size] = abs(current.imag) / (2 * np.pi * MIDBAND_HZ)
    c_band = sum(unit_cap[(w, l)] * count for one, two, w, l, count in band_mims
                 if {one, two} == {"outp", "vss"})
    c_load = c_band + ADC_LOAD + band_fixed.get(("0", "outp"), 0.0) \
        + band_fixed.get(("outp", "vss"), 0.0)

    # blocks
    ota_control = OTA_CONTROL.replace("PAIR_CURRENT", pair_current_line(cells["bear_ota"]))
    run_deck(folder, "ota", ota_deck(header, netlist, load_lines, iref, ota_control))
    run_deck(folder, "pr", pr_deck(header, netlist, vdd))
    run_deck(folder, "channel", channel_deck(header, netlist))

    dm = measure.read_wrdata(folder / "ota_dm.txt")
    freq = dm["frequency"]
    a_dm = _complex(dm, "o_d") / _complex(dm, "x_d")
    z_dm = _complex(measure.read_wrdata(folder / "ota_zdm.txt"), "o_d")
    z_cm = _complex(measure.read_wrdata(folder / "ota_zcm.txt"), "o_c")
    acm = measure.read_wrdata(folder / "ota_acm.txt")
    a_cm = _complex(acm, "o_c") / _complex(acm, "x_c")
    y_in = _complex(measure.read_wrdata(folder / "ota_yin.txt"), "y_in")[0]
    c_ota = y_in.imag / (2 * np.pi * MIDBAND_HZ)
    pair = read_print(folder, "ota_op.txt").get("pair_a", 0.0)
    if pair <= 0:
        raise BenchError("ota_op.txt gives no current in the PMOS input pair")
    noise = measure.read_wrdata(folder / "ota_noise.txt")

    two_port = {"a_dm": a_dm, "z_dm": z_dm, "a_cm": a_cm, "z_cm": z_cm}

    def ota_at(frequency):
        return model.ota_at(frequency, freq, two_port, c_load)

    # pseudo-resistor: differential conductance of one side against vgate
    up, down = measure.read_wrdata(folder / "pr_up.txt"), measure.read_wrdata(folder / "pr_down.txt")
    if "v-sweep" not in up or "i_up" not in up or "i_down" not in down:
        raise BenchError("the pseudo-resistor sweep lacks v-sweep, i_up or i_down")
    vgate = up["v-sweep"]
    conductance = (up["i_up"] - down["i_down"]) / 2e-3
    usable = conductance > 0
    if usable.sum() < 10:
        raise BenchError("the pseudo-resistor sweep gave no positive conductance")
    pr = model.PseudoResistor(vgate[usable], conductance[usable])
    vgate_low = read_print(folder, "channel_low.txt")["vgate_low"]
    vgate_high = read_print(folder, "channel_high.txt")["vgate_high"]
    g_low, g_high = pr.at(vgate_low), pr.at(vgate_high)
    slope = abs(np.interp(vgate_low, pr.vgate, np.gradient(np.log(pr.conductance), pr.vgate)))

    # network, OTA and wiring capacitance on x
    (side_p, side_n), cxx_array = build_network(cells, unit_cap)
    ota_fixed, _ = capacitors(cells["bear_ota"])
    ota_to_outputs = sum(v for pair, v in ota_fixed.items()
                         if "xp" in pair and ("outp" in pair or "outn" in pair))

    def make_side(values, g, r_lead):
        return model.Side(cin=values["cin"], cf=values["cf"], cx=values["cx"], cfx=values["cfx"],
                          cp=values["c_ground"] + c_ota - ota_to_outputs, g=g, r_lead=r_lead)

    leads = _leads()
    network_low = model.Network(make_side(side_p, g_low, leads[0]),
                                make_side(side_n, g_low, leads[1]), cxx_array)
    network_high = model.Network(make_side(side_p, g_high, leads[0]),
                                 make_side(side_n, g_high, leads[1]), cxx_array)

    # noise
    band = (noise["frequency"] >= NOISE_BAND_HZ[0]) & (noise["frequency"] <= NOISE_BAND_HZ[1])
    fit = model.fit_noise(noise["frequency"][band], noise["inoise_spectrum"][band])
    model_uv = 1e6 * model.integrated_noise(fit, network_low, temp, *NOISE_BAND_HZ)
    silent_pr = model.Network(replace(network_low.p, g=0.0), replace(network_low.n, g=0.0),
                              network_low.cxx)
    ota_uv = 1e6 * model.integrated_noise(fit, silent_pr, temp, *NOISE_BAND_HZ)
    chan_noise = measure.read_wrdata(folder / "channel_noise.txt")
    chan_uv = 1e6 * measure.integrated_noise(chan_noise["frequency"],
                                             chan_noise["inoise_spectrum"], *NOISE_BAND_HZ)
    model_density = np.sqrt(model.input_noise_psd(chan_noise["frequency"], fit, network_low, temp))
    _write_csv(folder / "noise_density.csv", "f_hz,transistor_nv,model_nv",
               chan_noise["frequency"], 1e9 * chan_noise["inoise_spectrum"], 1e9 * model_density)

    # gain and corners, model against transistors
    figures = {}
    for setting, network in (("low", network_low), ("high", network_high)):
        chan = measure.read_wrdata(folder / f"channel_ac_{setting}.txt")
        f_chan = chan["frequency"]
        chan_db = measure.db(_complex(chan, "gain"))
        model_db = measure.db(np.array([model.dm_gain(f, network, ota_at(f)) for f in f_chan]))
        for source, gain in (("transistor", chan_db), ("model", model_db)):
            low, high = measure.corners(f_chan, gain, MIDBAND_HZ)
            if low is None or high is None:
                raise BenchError(f"no corner in the {source} response at the {setting} setting")
            figures[f"fhp_{setting}_{source}_hz"] = low
            if setting == "low":
                figures[f"gain_{source}_db"] = measure.value_at(f_chan, gain, MIDBAND_HZ)
                figures[f"flp_{source}_khz"] = high / 1e3
        if setting == "low":
            _write_csv(folder / "gain_response.csv", "f_hz,model_db", f_chan, model_db)
    _write_csv(folder / "highpass_curve.csv", "vgate_v,fhp_hz", pr.vgate,
               model.highpass_hz(pr.conductance, network_low.p.cf))
    figures["fhp_low_formula_hz"] = model.highpass_hz(g_low, network_low.p.cf)
    figures["fhp_high_formula_hz"] = model.highpass_hz(g_high, network_high.p.cf)

    # CMRR over mismatch
    pmos_area = gate_area(cells["bear_ota"], PFET_LVT, "xp")
    nmos_area = gate_area(cells["bear_ota"], NFET, "xp")
    if pmos_area <= 0 or nmos_area <= 0:
        raise BenchError("no input pair devices on xp in bear_ota")
    cin_units = sum(c for a, b, w, l, c in array_mims if {a, b} == {"xp", "inp"})
    cf_units = sum(c for a, b, w, l, c in array_mims if {a, b} == {"xp", "outn"})
    unit_w, unit_l = next((w, l) for a, b, w, l, c in array_mims if {a, b} == {"xp", "inp"})
    etched = (unit_w + MIM_GROW_UM, unit_l + MIM_GROW_UM)
    spreads = model.Spreads(
        cin_rel=model.mim_sigma(K_MIM, *etched, cin_units),
        cf_rel=model.mim_sigma(K_MIM, *etched, cf_units),
        vt_pmos=model.vt_sigma(K_VT_PFET_LVT, pmos_area),
        vt_nmos=model.vt_sigma(K_VT_NFET, nmos_area),
        pr_log_g=model.vt_sigma(K_VT_PFET_LVT, PR_DEVICE[0] * PR_DEVICE[1]) * slope)
    kappa = ota_mismatch(folder, header, netlist, load_lines, iref)
    spreads = replace(spreads, ota_cm=complex(np.sqrt(np.mean(kappa.real ** 2)),
                                              np.sqrt(np.mean(kappa.imag ** 2))))
    ota_mains = ota_at(MAINS_HZ)
    gm = (ota_mains.a_dm / ota_mains.z_dm).real
    slope_ut = pair / (2.0 * gm)
    cmrr = model.cmrr_samples(MAINS_HZ, network_low, ota_mains, spreads, slope_ut,
                              CMRR_SAMPLES, CMRR_SEED)
    _write_csv(folder / "cmrr_samples.csv", "cmrr_db", cmrr)
    cmrr_high = model.cmrr_samples(MAINS_HZ, network_high, ota_mains, spreads, slope_ut,
                                   CMRR_SAMPLES, CMRR_SEED)

    _write_state(folder / "model_state.json", temp, fit, network_low, network_high, freq,
                 two_port, c_load)

    figures.update({
        "noise_error_pct": 100.0 * abs(model_uv - chan_uv) / chan_uv,
        "noise_model_uvrms": model_uv,
        "noise_transistor_uvrms": chan_uv,
        "noise_model_ota_uvrms": ota_uv,
        "noise_model_pr_uvrms": float(np.sqrt(max(model_uv ** 2 - ota_uv ** 2, 0.0))),
        "noise_error_ota_pct": 100.0 * abs(ota_uv - chan_uv) / chan_uv,
        "ota_white_nv": 1e9 * np.sqrt(fit.white),
        "ota_flicker_1hz_nv": 1e9 * np.sqrt(fit.flicker),
        "ota_flicker_exponent": fit.exponent,
        "noise_gain": model.noise_gain(network_low),
        "cin_pf": 1e12 * network_low.p.cin,
        "cf_ff": 1e15 * network_low.p.cf,
        "cp_ff": 1e15 * network_low.p.cp,
        "vgate_low_v": vgate_low,
        "vgate_high_v": vgate_high,
        "pr_low_tohm": 1e-12 / g_low,
        "cmrr_yield_pct": model.yield_pct(cmrr, CMRR_LIMIT_DB),
        "cmrr_model_least_db": float(cmrr.min()),
        "cmrr_model_median_db": float(np.median(cmrr)),
        "cmrr_high_model_least_db": float(cmrr_high.min()),
        "cmrr_high_model_median_db": float(np.median(cmrr_high)),
        "sigma_cin_pct": 100.0 * spreads.cin_rel,
        "sigma_cf_pct": 100.0 * spreads.cf_rel,
        "sigma_vt_pmos_mv": 1e3 * spreads.vt_pmos,
        "sigma_vt_nmos_mv": 1e3 * spreads.vt_nmos,
        "sigma_pr_log_g": spreads.pr_log_g,
        "sigma_ota_cm_ppm": 1e6 * abs(spreads.ota_cm),
        "pair_slope_ut_mv": 1e3 * slope_ut,
        "pair_current_ua": 1e6 * pair,
    })
    return figures


def ota_mismatch(folder, header, netlist, load_lines, iref):
    """The OTA block's differential input error per volt of input common mode, one value for
    each of OTA_MISMATCH_SAMPLES seeds of the PDK's mismatch."""
    header_text = Path(header).read_text()
    values = []
    for seed in range(1, OTA_MISMATCH_SAMPLES + 1):
        sample_header = folder / f"header_mismatch_{seed}.spice"
        sample_header.write_text(mismatch_header(header_text, seed))
        output = f"ota_mismatch_{seed}.txt"
        run_deck(folder, f"ota_mismatch_{seed}",
                 ota_deck(sample_header, netlist, load_lines, iref,
                          OTA_MISMATCH_CONTROL.format(output=output)))
        printed = read_print(folder, output)
        values.append(complex(printed["kappa_re"], printed["kappa_im"]))
    return np.array(values)


def _leads():
    """The fixture's electrode leads, read from it so that the model follows the testbench."""
    text = (ROOT / "benches" / "fixture.spice").read_text()
    values = {}
    for line in _logical_lines(text):
        words = line.split()
        if words[0].lower() in ("rlead_p", "rlead_n"):
            values[words[0].lower()] = _number(words[3])
    if len(values) != 2:
        raise BenchError("the fixture's leads rlead_p and rlead_n were not found")
    return values["rlead_p"], values["rlead_n"]


def _write_state(path, temp, fit, network_low, network_high, freq, two_port, c_load):
    """The fitted model, for records too long for CI (bear.spectra)."""
    def network(net):
        return {"p": vars(net.p), "n": vars(net.n), "cxx": net.cxx}
    state = {"temperature_c": temp, "noise_fit": vars(fit),
             "network_low": network(network_low), "network_high": network(network_high),
             "ota": {"frequency": list(freq), "c_load": c_load}}
    for name, values in two_port.items():
        state["ota"][name] = [[v.real, v.imag] for v in values]
    path.write_text(json.dumps(state, indent=1))


def _write_csv(path, header, *columns):
    rows = np.column_stack([np.real(c) for c in columns])
    np.savetxt(path, rows, delimiter=",", header=header, comments="", fmt="%.6g")


if __name__ == "__main__":
    try:
        result = main()
    except (BenchError, model.ModelError, measure.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
