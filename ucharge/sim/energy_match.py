"""Verilog match of the use case 1 rows (energy_bench): Icarus runs the block's own
structural Verilog (flow.block.verilog) over the cells' models (views/verilog) with the
bench's stimulus at the digital 50 % points: CKk rises at c*T + k*T/4 + T/8 and falls at
c*T + k*T/4 + 5T/8, PULSEk is high over the 50 % points of its edges in CKk's wait quarter,
D takes bit c at c*T + the bench's offset (bit 0 from the start). The testbench is an
event list written from Python. At the middle of every measured hold quarter of counted
stage s (static row: the middle of every measured cycle) it writes "c s Y YB" ("c s Y");
verilog_match.compare then holds the SPICE rails against it."""
import subprocess
from pathlib import Path

from ucharge.flow import block as blockdef
from ucharge.flow import energy_blocks as eb
from ucharge.sim import verilog_match

MODELS = verilog_match.MODELS


def events(b, st, offset_s: float) -> list:
    """[(time ps, order, Verilog statement)] of the stimulus and the samples."""
    clk, ps = st.clk, (lambda x: int(round(x * 1e12)))
    out, bits = [], st.bits()
    out.append((0, 1, f"d = 1'b{bits[0]};"))
    for c in range(1, st.cycles):
        out.append((ps(c * clk.period + offset_s), 1, f"d = 1'b{bits[c]};"))
    clocked = "YB" in b.insts[1].conns
    if clocked:
        pon, poff = clk.pulse_50_fracs
        for k in range(blockdef.PHASES):
            for c in range(st.cycles):
                out += [(ps(clk.ck_rise50(k, c)), 1, f"ck[{k}] = 1'b1;"),
                        (ps(clk.ck_fall50(k, c)), 1, f"ck[{k}] = 1'b0;")]
            for c in range(-1, st.cycles):
                w0, _ = clk.wait(k, c)
                if w0 >= 0:
                    out += [(ps(w0 + pon * clk.quarter), 1, f"pl[{k}] = 1'b1;"),
                            (ps(w0 + poff * clk.quarter), 1, f"pl[{k}] = 1'b0;")]
    r = eb.roles(b)
    for c in range(st.warmup, st.warmup + st.measured):
        for s, nets in enumerate(r["counted"]):
            if clocked:
                h0, h1 = clk.hold(s % blockdef.PHASES, c)
                out.append((ps((h0 + h1) / 2), 0,
                            f'$fdisplay(fd, "%0d %0d %b %b", {c}, {s}, dut.{nets[0]}, dut.{nets[1]});'))
            else:
                out.append((ps((c + 0.5) * clk.period), 0, f'$fdisplay(fd, "%0d %0d %b", {c}, {s}, dut.{nets[0]});'))
    return sorted(out)


def testbench(b, st, offset_s: float) -> str:
    conns = ", ".join([".D(d)"] + [f".CK{k}(ck[{k}]), .PULSE{k}(pl[{k}])" for k in range(blockdef.PHASES)])
    lines = ["`timescale 1ps/1ps", "module energy_tb;", "  reg d;", "  reg [3:0] ck, pl;", "  integer fd;",
             f"  {b.name} dut ({conns});", "  initial begin", "    d = 1'b0; ck = 4'b0; pl = 4'b0;",
             '    fd = $fopen("model.txt", "w");']
    now = 0
    for t, _, stmt in events(b, st, offset_s):
        if t > now:
            lines.append(f"    #{t - now};")
            now = t
        lines.append(f"    {stmt}")
    lines += ["    $fclose(fd);", "    $finish;", "  end", "endmodule"]
    return "\n".join(lines) + "\n"


def run(b, st, offset_s: float, rundir) -> dict:
    """Icarus on block `b`'s Verilog and its cells' models; {(cycle, stage): 0/1/None}."""
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    tb, blk, out = rundir / "energy_tb.v", rundir / f"{b.name}.v", rundir / "model.txt"
    tb.write_text(testbench(b, st, offset_s))
    blk.write_text("`timescale 1ps/1ps\n" + blockdef.verilog(b))
    models = [MODELS / f"{m}.v" for m in sorted({i.master for i in blockdef.logic_insts(b)})]
    for m in models:
        if not m.is_file():
            raise FileNotFoundError(f"no Verilog model {m}")
    if out.exists():
        out.unlink()
    with open(rundir / "icarus.log", "w") as log:
        subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(rundir / "tb.vvp"), str(tb), str(blk),
                        *map(str, models)], stdout=log, stderr=subprocess.STDOUT, check=False)
        subprocess.run(["vvp", "-n", str(rundir / "tb.vvp")], cwd=rundir, stdout=log,
                       stderr=subprocess.STDOUT, check=False)
    if not out.exists():
        raise RuntimeError(f"Icarus wrote no samples: see {rundir / 'icarus.log'}")
    return verilog_match.read_model(out)


def errors(b, wave: dict, model: dict, st, prefix: str) -> list:
    """verilog_match.compare on the row's counted stages."""
    return verilog_match.compare(wave, model, st, prefix, static="YB" not in b.insts[1].conns)
