"""A bench or design script loaded as a module, for its tests."""

import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load(name, folder="benches", alias=None):
    alias = alias or name
    spec = importlib.util.spec_from_file_location(alias, ROOT / folder / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[alias] = module
    spec.loader.exec_module(module)
    return module
