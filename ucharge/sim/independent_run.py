"""Independent bench, part 2: its own ngspice runner. One ngspice process per corner in
pipe mode: each deck (one circuit, its models) is loaded once, the next deck becoming the
current circuit; the bench sends transients, alters and wrdata commands and reads each
result file itself. Every reply is appended to the corner's log and scanned; a singular
matrix, a too-small time step, an error or a failed operating point (gmin or source
stepping) fails the run. An ngspice that ends before answering a batch of commands raises
NgspiceError whether it ended before or after the batch was written. One that stays alive
and never answers is waited for: the runner has no time limit."""
import re
import subprocess
from pathlib import Path

import numpy as np

FATAL = re.compile(r"singular matrix|timestep too small|\berror\b|stepping failed|"
                   r"op(erating point)? failed|simulation\(s\) aborted|solution failed", re.I)


class NgspiceError(RuntimeError):
    pass


def problems(text: str) -> list:
    """Lines of an ngspice log that fail the run."""
    return [line.strip() for line in text.splitlines() if FATAL.search(line)]


class Ngspice:
    """with Ngspice(deck, log) as ng: ng.send([...]); one process, one circuit."""

    def __init__(self, deck: Path, log: Path):
        self.deck, self.log_path, self.n = Path(deck).resolve(), Path(log), 0
        self.log = open(self.log_path, "w")
        self.proc = subprocess.Popen(["ngspice", "-p", "-n"], cwd=self.deck.parent, text=True,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, bufsize=1)
        try:
            # numdgt 15: times apart by ngspice's smallest steps after a breakpoint (1e-20 s
            # late in an 8 us run) are written apart, so the file's time rises
            self.send(["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
                       f"source {self.deck.name}"])
        except NgspiceError:
            self.close()
            raise

    def load(self, deck: Path):
        """Load another deck; its circuit becomes the current one."""
        self.deck = Path(deck).resolve()
        self.send([f"source {self.deck}"])

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def close(self):
        """Ask ngspice to quit and wait for it; a process already gone is not an error here
        (send() has said why it ended)."""
        if self.proc.poll() is None:
            self._write("quit\n")
        for pipe in (self.proc.stdin, self.proc.stdout):
            try:
                pipe.close()
            except OSError:                 # unsent commands left for a process that ended
                pass
        self.proc.wait()
        self.log.close()

    def _write(self, text) -> bool:
        """Write to ngspice's input; False when no process reads it any more."""
        try:
            self.proc.stdin.write(text)
            self.proc.stdin.flush()
            return True
        except OSError:                     # EPIPE (or EINVAL): ngspice has ended
            return False

    def _ended(self, commands, reply) -> NgspiceError:
        """The error for an ngspice that ended before answering `commands`: what it printed
        is logged, and its fatal lines (else its last line) quoted."""
        reply.append(self.proc.stdout.read())
        text = "".join(reply)
        self.log.write(text)
        self.log.flush()
        lines = text.strip().splitlines()
        said = ("; ".join(problems(text)[:3]) or (f"its last line {lines[-1].strip()!r}" if lines
                                                  else "it printed nothing"))
        return NgspiceError(f"ngspice ended (exit {self.proc.wait()}) during {commands[-1]!r}: "
                            f"{said} (see {self.log_path})")

    def send(self, commands) -> str:
        """Run commands; return ngspice's reply (also logged). Raises on a fatal line or
        when ngspice ends before answering."""
        self.n += 1
        mark = f"@@reply{self.n}"
        # Whether ngspice has already ended when the commands are written is a matter of
        # timing; either way it has not answered, and the error is the same.
        if not self._write("".join(c + "\n" for c in commands) + f"echo {mark}\n"):
            raise self._ended(commands, [])
        reply = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                raise self._ended(commands, reply)
            if line.strip() == mark:
                break
            reply.append(line)
        text = "".join(reply)
        self.log.write(text)
        self.log.flush()
        bad = problems(text)
        if bad:
            raise NgspiceError(f"ngspice: {'; '.join(bad[:3])} (see {self.log_path})")
        return text

    def tran(self, step: float, stop: float, out: Path, vectors) -> dict:
        """One transient (maximum step `step`), its `vectors` written to `out` and read."""
        out = Path(out).resolve()
        if out.exists():
            out.unlink()
        self.send([f"tran {step:.6g} {stop:.12g} 0 {step:.6g}", f"wrdata {out} " + " ".join(vectors)])
        return read(out, vectors)


def read(path: Path, vectors) -> dict:
    """{vector: array, 'time': array} from a wrdata file (one time column, named columns)."""
    if not Path(path).exists():
        raise NgspiceError(f"ngspice wrote no {path}")
    with open(path) as fh:
        header = fh.readline().split()
    if [h.lower() for h in header] != ["time"] + [v.lower() for v in vectors]:
        raise NgspiceError(f"{path}: columns {header[:4]}... are not the requested vectors")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise NgspiceError(f"{path}: no usable simulation points")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise NgspiceError(f"{path}: time does not rise")
    out = {"time": data[:, 0]}
    out.update({v: data[:, k + 1] for k, v in enumerate(vectors)})
    return out
