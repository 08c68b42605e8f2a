"""The linear solver of every analysis an ngspice log reports ('KLU' or 'SPARSE'), by circuit."""
import re
from pathlib import Path

SOLVED = re.compile(r"^Using (KLU|SPARSE) [^\n]*as Direct Linear Solver", re.M)
CIRCUIT = re.compile(r"^Circuit: (.*)$", re.M)


def solvers(log) -> list:
    """[(circuit title, [solver of each analysis])] in the order the log has them."""
    text = Path(log).read_text()
    heads = list(CIRCUIT.finditer(text))
    ends = [h.start() for h in heads[1:]] + [len(text)]
    return [(h.group(1).strip(), SOLVED.findall(text, h.end(), end)) for h, end in zip(heads, ends)]
