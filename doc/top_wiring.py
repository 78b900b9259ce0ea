"""Top-level wiring capacitance of bear_channel: the flat extraction of the top cell less the
extractions of its leaves, net by net, for the floorplan note.

Run after `signoff extract signoff/bear_channel.toml` and `signoff extract
signoff/bear_core.toml` (which write build/extracted/*.spice). Prints a Markdown table.
"""

import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bear import model_bench  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted"
CHANNEL = ROOT / "spice" / "bear_channel.spice"
PAIRS = [("inp", "inn"), ("xp", "xn"), ("outp", "outn")]
SINGLE = ["vgate", "vres", "vbp", "vbn", "vcm_ref", "vsink"]
AGGRESSORS = ["inp", "inn", "outp", "outn", "vdd", "vgate", "vbp", "vbn", "vcm_ref", "vsink",
              "hp_sel", "settle"]

# bear_channel ties the loop-break ports of its core to their nets
CORE_PORTS = {"xp_gate": "xp", "xn_gate": "xn", "vsink_gate": "vsink"}


def couplings(cell):
    """Fixed capacitors of a cell by pair of nets, in F."""
    fixed, _ = model_bench.capacitors(cell)
    return {frozenset(pair): farads for pair, farads in fixed.items()}


def flat_name(core_net, core_ports):
    if core_net in core_ports:
        return CORE_PORTS.get(core_net, core_net)
    return "xcore_" + core_net


def main():
    channel_text = CHANNEL.read_text()
    core = model_bench.subcircuits(channel_text)["bear_channel_core"]
    core_ports = core["ports"]
    flat_text = (EXTRACTED / "bear_channel.spice").read_text()
    flat = model_bench.subcircuits(flat_text)["bear_channel"]
    total = couplings(flat)

    leaves = defaultdict(float)
    for words in core["lines"]:
        if not words[0].lower().startswith("x"):
            continue
        instance, nets, cell_name = words[0], words[1:-1], words[-1]
        path = EXTRACTED / f"{cell_name}.spice"
        if not path.exists():
            sys.exit(f"{path} is missing: run signoff extract signoff/bear_core.toml first")
        cell = model_bench.subcircuits(path.read_text())[cell_name]
        mapping = {port: flat_name(net, core_ports) for port, net in zip(cell["ports"], nets)}
        for pair, farads in couplings(cell).items():
            names = [mapping.get(n, f"xcore_{instance}_{n}") for n in pair]
            leaves[frozenset(names)] += farads

    def wiring(a, b=None):
        """Top-level capacitance between a and b, or from a to everything."""
        if b is not None:
            key = frozenset((a, b))
            return total.get(key, 0.0) - leaves.get(key, 0.0)
        return sum(total[k] - leaves.get(k, 0.0) for k in total if a in k) \
            - sum(leaves[k] for k in leaves if a in k and k not in total)

    print("| net | top-level wiring, fF | to vss, fF | to its partner, fF |")
    print("|---|---|---|---|")
    for a, b in PAIRS:
        for net in (a, b):
            other = b if net == a else a
            print(f"| {net} | {wiring(net) * 1e15:.2f} | {wiring(net, 'vss') * 1e15:.2f} "
                  f"| {wiring(net, other) * 1e15:.2f} |")
    for net in SINGLE:
        flat_net = flat_name(net, core_ports)
        print(f"| {net} | {wiring(flat_net) * 1e15:.2f} | {wiring(flat_net, 'vss') * 1e15:.2f} | |")

    print()
    print("| aggressor | to xp, fF | to xn, fF |")
    print("|---|---|---|")
    for net in AGGRESSORS:
        flat_net = flat_name(net, core_ports)
        print(f"| {net} | {wiring(flat_net, 'xp') * 1e15:.2f} | {wiring(flat_net, 'xn') * 1e15:.2f} |")


if __name__ == "__main__":
    main()
