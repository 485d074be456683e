# ------------------------------------------------------------------------------
# bench_modules.py  loads a bench's measurement script for the tests
# ------------------------------------------------------------------------------
import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]
VDD  = 1.2
NS   = 1e-9


def load(name):
    """The module benches/NAME.py, which is a script and not a package."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
