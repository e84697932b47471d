import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def bench_script():
    """Loads benches/NAME.py as the module NAME_bench, since the script name clashes with packages."""

    def load(name):
        module_name = f"{name}_bench"
        spec = importlib.util.spec_from_file_location(module_name, ROOT / "benches" / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        sys.modules[module_name] = module
        spec.loader.exec_module(module)
        return module

    return load
