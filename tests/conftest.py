"""Shared fixtures: the library built once per session and signed off once (the sign-off
command's records), and one run folder per test."""
import re
import shutil

import pytest

from ucharge.kit import BUILD


@pytest.fixture(scope="session")
def cells():
    from ucharge.cells.library import build
    out = BUILD / "tests" / "cells"
    if out.exists():
        shutil.rmtree(out)
    return build(out)


@pytest.fixture(scope="session")
def signoff(cells):
    """{cell: its sign-off record}, as `python -m ucharge.signoff.run` makes them."""
    from ucharge.signoff.run import records
    out = BUILD / "tests" / "signoff"
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    return {r["cell"]: r for r in records(cells, out)}


@pytest.fixture
def rundir(request):
    """build/tests/<test name>/, emptied: never shared between tests or workers."""
    name = re.sub(r"[^A-Za-z0-9_.-]", "_", request.node.nodeid.split("::", 1)[-1])
    path = BUILD / "tests" / request.module.__name__ / name
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path
