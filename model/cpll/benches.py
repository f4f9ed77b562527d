import importlib.util
from pathlib import Path

FOLDER = Path(__file__).resolve().parents[2] / "benches"


def load(name):
    """A bench script as a module, for its runs and helpers. Each call loads it afresh."""
    path = FOLDER / f"{name}.py"
    if not path.is_file():
        raise FileNotFoundError(f"no bench {name} in {FOLDER}")
    spec = importlib.util.spec_from_file_location(f"{name}_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
