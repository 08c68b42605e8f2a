"""Where the process kit and the project live; every kit-dependent step starts here.

A missing or unknown kit raises NoKit, whose message carries the word 'nokit'.
"""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# Run folders live under build/; a worker that runs beside another sets UCHARGE_BUILD to
# a folder of its own (build/<worker>) so that no two runs share one.
BUILD = Path(os.environ.get("UCHARGE_BUILD") or ROOT / "build").resolve()
KNOWN_KITS = ("sky130A",)


class NoKit(RuntimeError):
    pass


def kit_dir() -> Path:
    name = os.environ.get("PDK", "sky130A")
    if name not in KNOWN_KITS:
        raise NoKit(f"nokit: PDK={name!r} is not a kit this project knows ({KNOWN_KITS})")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NoKit("nokit: PDK_ROOT is not set")
    path = Path(root) / name
    if not (path / "libs.tech").is_dir():
        raise NoKit(f"nokit: {path} holds no sky130A kit (no libs.tech)")
    return path


def tech_file(rel: str) -> Path:
    """A file of the kit, relative to $PDK_ROOT/sky130A; missing means nokit."""
    path = kit_dir() / rel
    if not path.exists():
        raise NoKit(f"nokit: kit file {path} is missing")
    return path


def magicrc() -> Path:
    return tech_file("libs.tech/magic/sky130A.magicrc")


def klayout_deck() -> Path:
    return tech_file("libs.tech/klayout/drc/sky130A_mr.drc")


def netgen_setup() -> Path:
    return tech_file("libs.tech/netgen/sky130A_setup.tcl")


def spice_models() -> Path:
    from ucharge.spec import SPEC
    return tech_file(SPEC["process"]["models"])


def shown(path) -> str:
    """A path as reports print it: relative to the project when inside it."""
    p = Path(path).resolve()
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)


def cores() -> int:
    """The cores this process may run on (taskset's mask included): how many
    single-threaded simulations run side by side."""
    return len(os.sched_getaffinity(0))


def run_dir(*parts: str) -> Path:
    """A fresh per-worker run folder under build/ (emptied if it exists)."""
    import shutil
    path = BUILD.joinpath(*parts)
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path
