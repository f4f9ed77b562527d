"""Deck text for the logic co-simulated through d_cosim, with its bridges and kit buffers."""
import json
from pathlib import Path

from .corners import ROOT

BUILD = ROOT / "build" / "rtl"
LIBRARY = BUILD / "cpll_cosim.so"
CELLS = ["BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]
# digital inverter between the logic and its dac_bridge, taken out of the logic's own delay
INVERTER_DELAY = 1e-12


def bits(name, width):
    return [f"{name}{i}" for i in range(width - 1, -1, -1)]


# bit names of each vector, most significant first
BLOCK_CONFIG = [*bits("band", 3), *bits("trim", 4), "preset", "hold", "cal", "kick"]
PUMP_TRIMS = [*bits("pumptrim_i", 10), *bits("pumptrim_p", 10)]
VECTORS = {
    "div_in": ["div1", "rstb", *bits("n_int", 5), *bits("frac", 20), "dsm_en", "dwa_en", "swap_en", "calsign_i",
               "calsign_p"],
    "config_in": BLOCK_CONFIG + PUMP_TRIMS,
    "sel_out": bits("sel", 32),
    "code_out": [*bits("ratio", 5), "swap", *BLOCK_CONFIG],
    "pumptrim_out": PUMP_TRIMS,
}
WIDTHS = {"n_int": 5, "frac": 20, "band": 3, "trim": 4, "pumptrim_i": 10, "pumptrim_p": 10}
# the pump trims default to their reset value 0, the least up current
DEFAULTS = {"dsm_en": 1, "dwa_en": 1, "swap_en": 1, "band": 0, "trim": 0, "preset": 0, "hold": 0, "cal": 0, "kick": 0,
            "pumptrim_i": 0, "pumptrim_p": 0, "calsign_i": 0, "calsign_p": 0}
REQUIRED = ("div1", "rstb", "n_int", "frac")


class CosimError(ValueError):
    pass


def port_order(library=LIBRARY):
    """Input and output bit names in the order that the built library takes and gives them."""
    path = Path(library).with_name(Path(library).stem + ".ports.json")
    if not Path(library).exists() or not path.exists():
        raise CosimError(f"{library} or {path} is missing; build it with python -m cpll.build_rtl")
    ports = json.loads(path.read_text())
    order = {}
    for side in ("inputs", "outputs"):
        bits = []
        for name, msb, lsb in ports[side]:
            if name not in VECTORS or len(VECTORS[name]) != msb - lsb + 1:
                raise CosimError(f"port {name}[{msb}:{lsb}] does not match the wrapper")
            bits += VECTORS[name]
        order[side] = bits
    return order["inputs"], order["outputs"]


def input_bits(inputs):
    """Every input bit as 0, 1 or the name of an analog net."""
    missing = [name for name in REQUIRED if name not in inputs]
    if missing:
        raise CosimError(f"inputs {missing} are not given")
    bits = {}
    for name, value in {**DEFAULTS, **inputs}.items():
        width = WIDTHS.get(name, 1)
        if isinstance(value, str):
            if width != 1:
                raise CosimError(f"{name} is a bus: give an integer")
            bits[name] = value
            continue
        value = int(value)
        if not 0 <= value < 1 << width:
            raise CosimError(f"{name} = {value} does not fit {width} bits")
        if width == 1:
            bits[name] = value
        else:
            bits.update({f"{name}{i}": (value >> i) & 1 for i in range(width)})
    known = set(VECTORS["div_in"] + VECTORS["config_in"])
    unknown = set(bits) - known
    if unknown:
        raise CosimError(f"unknown inputs {sorted(unknown)}")
    return bits


def logic_instance(inputs, nets=None, library=LIBRARY, name="logic", vdd="vdd", vss="vss",
                   delay=50e-12, bridge=10e-12, edge=10e-12):
    """The d_cosim instance of the div-domain logic with its bridges and output buffers.

    inputs maps n_int, frac, band, trim, pumptrim_i and pumptrim_p to integers, and div1, rstb, dsm_en,
    dwa_en, swap_en, preset, hold, cal, kick, calsign_i and calsign_p to 0, 1 or an analog net. nets maps
    output bits (sel31, ratio4, swap, band2, cal, pumptrim_i9 ...) to analog nets, by default nets of the
    same name. delay is the logic's own output delay, and
    the transient's step limit must stay below it. bridge is the adc_bridge delay and edge the
    dac_bridge rise and fall. The deck must include spice.stdcells(CELLS, folder, schematic=True).
    """
    library = Path(library).resolve()
    in_order, out_order = port_order(library)
    bits = input_bits(inputs)
    nets = {bit: bit for bit in out_order} | dict(nets or {})
    unknown = set(nets) - set(out_order)
    if unknown:
        raise CosimError(f"unknown outputs {sorted(unknown)}")

    analog = sorted({value for value in bits.values() if isinstance(value, str)})
    digital = {net: f"{name}_d_{net}" for net in analog}
    constant = {0: f"{name}_zero", 1: f"{name}_one"}
    in_nodes = [digital[bits[bit]] if isinstance(bits[bit], str) else constant[bits[bit]]
                for bit in in_order]
    out_nodes = [f"{name}_q_{bit}" for bit in out_order]
    driven = [f"{name}_v_{bit}" for bit in out_order]

    lines = [
        f"* {name}: div-domain logic in d_cosim",
        f".model {name}_adc adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={bridge:g} "
        f"fall_delay={bridge:g})",
        f".model {name}_dac dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1e-15 "
        f"t_rise={edge:g} t_fall={edge:g})",
        f".model {name}_inv d_inverter(rise_delay={INVERTER_DELAY:g} fall_delay={INVERTER_DELAY:g} "
        f"input_load=1e-15)",
        f".model {name}_pullup d_pullup(load=1e-15)",
        f".model {name}_pulldown d_pulldown(load=1e-15)",
        f'.model {name}_cosim d_cosim(simulation="{library}" delay={delay - INVERTER_DELAY:g})',
        f"a{name}_one {constant[1]} {name}_pullup",
        f"a{name}_zero {constant[0]} {name}_pulldown",
    ]
    if analog:
        lines.append(f"a{name}_adc [{' '.join(analog)}] [{' '.join(digital[n] for n in analog)}] {name}_adc")
    lines.append(f"a{name} [{' '.join(in_nodes)}] [{' '.join(out_nodes)}] {name}_cosim")

    # each output reaches its block through a kit inverter, so the block sees a real edge, and an
    # inverter costs a third of a buffer's devices in the closed-loop run. the bit is inverted in the
    # digital domain, because dac_bridge ramps only from out_low up to out_high: with the levels swapped
    # its output stepped in zero time, and the loop deck stopped on those steps
    inverted = [f"{name}_n_{bit}" for bit in out_order]
    for node, flipped in zip(out_nodes, inverted):
        lines.append(f"a{name}_inv_{node.removeprefix(name + '_q_')} {node} {flipped} {name}_inv")
    lines.append(f"a{name}_dac [{' '.join(inverted)}] [{' '.join(driven)}] {name}_dac")
    for bit, node in zip(out_order, driven):
        lines.append(f"x{name}_{bit} {vss} {vdd} {node} {nets[bit]} INVx1_ASAP7_75t_R")
    return "\n".join(lines) + "\n"
