"""A committed report held to the text the tests' own run of its command gives
(ucharge.committed.stale, the rule by which `make all` writes it anew): the committed file
stands; and the run's text with its largest figure moved just past the tolerance on each
side, doubled or halved fails naming that line and both figures alone, while moved just
inside it stands."""
from ucharge import committed

PAST = (1.02, 0.98, 2.0, 0.5)
INSIDE = (1.005, 0.995)


def largest(text: str) -> tuple:
    """(line number, match) of the largest decimal figure of `text`."""
    found = [(abs(float(m.group(0))), n, m) for n, line in enumerate(text.splitlines(), 1)
             for m in committed.FIGURE.finditer(line) if committed._unit(m.group(0))]
    assert found, "the run's text holds no decimal figure"
    _, n, m = max(found, key=lambda f: f[0])
    return n, m


def moved(text: str, n: int, m, factor: float) -> tuple:
    """(`text` with figure `m` of line `n` times `factor` at its printed precision, the new figure)."""
    tok = m.group(0)
    mantissa, _, exp = tok.lower().partition("e")
    places = len(mantissa.split(".")[1])
    new = f"{float(tok) * factor:.{places}e}" if exp else f"{float(tok) * factor:.{places}f}"
    lines = text.splitlines(keepends=True)
    lines[n - 1] = lines[n - 1][:m.start()] + new + lines[n - 1][m.end():]
    return "".join(lines), new


def assert_held(path, text: str):
    """The committed file at `path` is this run's `text` within the tolerance, and the
    check names a figure moved past it."""
    found = committed.stale(path, text)
    assert found == [], "committed report differs from this run's text:\n" + "\n".join(found)
    n, m = largest(text)
    for factor in PAST:
        bad, new = moved(text, n, m, factor)
        found = committed.differences(bad, text)
        want = f"line {n}: committed {new}, this run {m.group(0)} (beyond 1%)"
        assert found == [want], (factor, found)
    for factor in INSIDE:
        assert committed.differences(moved(text, n, m, factor)[0], text) == [], factor
