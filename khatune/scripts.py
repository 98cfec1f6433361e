import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load(name, path):
    """A script of the project as a module; layout/ and benches/ both hold a ring.py."""
    if name in sys.modules:
        return sys.modules[name]
    found = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(found)
    sys.modules[name] = module
    found.loader.exec_module(module)
    return module


def ring_bench():
    """benches/ring.py, whose decks and segments other benches reuse."""
    return load("ringbench", ROOT / "benches" / "ring.py")
