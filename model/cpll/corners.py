import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CIRCUITS = ROOT / "circuits"
LIMITS = ROOT / "signoff" / "cpll.limits.toml"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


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
    """The corner of this run: signoff's environment, else CPLL_CORNER, else tt."""
    name = os.environ.get("SIGNOFF_CORNER") or os.environ.get("CPLL_CORNER", "tt")
    table = corners()
    if name not in table:
        raise KeyError(f"unknown corner {name!r}")
    return table[name]
