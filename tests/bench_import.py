# ============================================================================================
# bench_import.py: a bench script imported as signoff would run it
# ============================================================================================
import importlib.util
import sys
from contextlib import contextmanager
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@contextmanager
def bench_module(folder, name, script):
    """The bench script under `script` (relative to the project) as module `name`, with the
    SIGNOFF_* settings of a run in `folder` at the made-up corner nokit."""
    env = dict(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_VDD="0.7", SIGNOFF_CORNER="nokit")
    before = set(sys.modules)
    with pytest.MonkeyPatch.context() as mp:
        for k, v in env.items():
            mp.setenv(k, v)
        mp.setattr(sys, "path", list(sys.path))
        spec = importlib.util.spec_from_file_location(name, ROOT / script)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        yield module
    for added in set(sys.modules) - before:
        del sys.modules[added]
