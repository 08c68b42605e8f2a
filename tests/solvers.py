"""The linear solver of every analysis an ngspice log reports ('KLU' or 'SPARSE'), by circuit."""
import re
from pathlib import Path

SOLVED = re.compile(r"^Using (KLU|SPARSE) [^\n]*as Direct Linear Solver", re.M)
CIRCUIT = re.compile(r"^Circuit: (.*)$", re.M)


def solvers(log) -> list:
    """[(circuit title, [solver of each analysis])] in the order the log has them."""
    text = Path(log).read_text()
    heads = list(CIRCUIT.finditer(text))
    return [(h.group(1).strip(), SOLVED.findall(text, h.end(), heads[k + 1].start() if k + 1 < len(heads) else len(text)))
            for k, h in enumerate(heads)]
