import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CIRCUITS = ROOT / "circuits"
LIMITS = ROOT / "signoff" / "cpll.limits.toml"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# crossings of the ranges that the signoff corners leave out, run outside CI: slow and cold, and fast
# and hot at the low supply, each with the passives at its process's factor
CROSSINGS = {
    "ss_cold": dict(process="ss", vdd=0.665, temp=0, params={"rfactor": 1.2, "cfactor": 1.2}),
    "ff_hot_low": dict(process="ff", vdd=0.665, temp=105, params={"rfactor": 0.8, "cfactor": 0.8}),
}


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)

    @property
    def rfactor(self):
        return self.params.get("rfactor", 1.0)

    @property
    def cfactor(self):
        return self.params.get("cfactor", 1.0)


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {c["name"]: Corner(c["name"], c["process"], c["vdd"], c["temp"], dict(c.get("params", {})))
            for c in table["corner"]}


def crossing_corners():
    return {name: Corner(name, entry["process"], entry["vdd"], entry["temp"], dict(entry["params"]))
            for name, entry in CROSSINGS.items()}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root)


def wire_settings():
    return sorted(path.stem.removeprefix("wires_") for path in CIRCUITS.glob("wires_*.inc"))


def wires_file(setting=None):
    """The wire load file of CPLL_WIRES (single unless set), as signoff's [vars] wires picks it."""
    setting = setting or os.environ.get("CPLL_WIRES") or "single"
    if setting not in wire_settings():
        raise KeyError(f"unknown wire setting {setting!r}, not one of {', '.join(wire_settings())}")
    return CIRCUITS / f"wires_{setting}.inc"


def header_text(corner, seed=1):
    """The lines that signoff writes into its header, for runs outside signoff."""
    model = pdk_root() / "asap7" / "models" / "ngspice" / MODELS[corner.process]
    lines = [f"* {corner.name}", f".include {model}", f".option seed={seed}",
             f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    lines += [f".param {key}={value}" for key, value in corner.params.items()]
    lines.append(f".include {wires_file()}")
    return "\n".join(lines) + "\n"


def current():
    """The corner of this run: signoff's environment, else CPLL_CORNER (a signoff corner or a crossing), else tt."""
    name = os.environ.get("SIGNOFF_CORNER")
    table = corners()
    if not name:
        name = os.environ.get("CPLL_CORNER", "tt")
        table.update(crossing_corners())
    if name not in table:
        raise KeyError(f"unknown corner {name!r}")
    return table[name]
