# Four-stage chains

25 MHz trapezoidal power clocks at 3.3 V, PRBS7 (x^7+x^6+1, seed 0x5B, msb first), 10 fF on every output rail, 4 warm-up and 16 measured cycles; every chain of a corner in one ngspice process. The EEL and ECRL chains are fed by an ideal dual-rail source on the phase before CK0, the eel_in chain by a static level that changes in the middle of CK0's wait quarter (0.1 ns edges), the static chain by a static level that changes at the start of every cycle (the same edges; its supply VPWR is the 3.3 V DC source). Written by `python -m ucharge.sim.chain`.

Netlists:

- eel_buf: Magic-extracted from source with R and C (tt_025C_3v30: ngspice(), ss_100C_3v30: ngspice(hrhc))
- ecrl_buf: Magic-extracted from source with R and C (tt_025C_3v30: ngspice(), ss_100C_3v30: ngspice(hrhc))
- eel_in: Magic-extracted from source with R and C (tt_025C_3v30: ngspice(), ss_100C_3v30: ngspice(hrhc))
- inv_3v3: Magic-extracted from source with R and C (tt_025C_3v30: ngspice(), ss_100C_3v30: ngspice(hrhc))

## EEL chain: four eel_buf

Residual: max |V| over the last 10% of every measured wait quarter (gate <= 50 mV). Settled: max |V| while PULSE is high (from the plateau's start, so it also shows how fast MNR empties the rail). High level: min over the middle half of every hold quarter of the rail that is high.

| corner | stage | rail | residual mV | settled mV | high level V | gate |
|---|---|---|---|---|---|---|
| tt_025C_3v30 | 0 | Y | 28.89 | 25.72 | 3.300 | pass |
| tt_025C_3v30 | 0 | YB | 29.08 | 23.58 | 3.300 | pass |
| tt_025C_3v30 | 1 | Y | 30.26 | 25.32 | 3.300 | pass |
| tt_025C_3v30 | 1 | YB | 30.06 | 23.26 | 3.300 | pass |
| tt_025C_3v30 | 2 | Y | 30.68 | 25.40 | 3.300 | pass |
| tt_025C_3v30 | 2 | YB | 30.45 | 23.34 | 3.300 | pass |
| tt_025C_3v30 | 3 | Y | 29.00 | 18.80 | 3.300 | pass |
| tt_025C_3v30 | 3 | YB | 29.19 | 17.29 | 3.300 | pass |
| ss_100C_3v30 | 0 | Y | 31.61 | 91.03 | 3.300 | pass |
| ss_100C_3v30 | 0 | YB | 31.87 | 83.50 | 3.300 | pass |
| ss_100C_3v30 | 1 | Y | 33.78 | 90.99 | 3.300 | pass |
| ss_100C_3v30 | 1 | YB | 33.16 | 83.85 | 3.300 | pass |
| ss_100C_3v30 | 2 | Y | 34.42 | 91.31 | 3.300 | pass |
| ss_100C_3v30 | 2 | YB | 33.63 | 84.15 | 3.300 | pass |
| ss_100C_3v30 | 3 | Y | 31.42 | 67.21 | 3.300 | pass |
| ss_100C_3v30 | 3 | YB | 31.52 | 61.09 | 3.300 | pass |

Swing: the lowest high level. CK energy: net V*I of the CK sources over the measured cycles, per cycle and stage (the PULSE energy needs a finer step than this bench's; see the independent Liberty bench).

| corner | swing V | of VDD | CK energy fJ/cycle/stage |
|---|---|---|---|
| tt_025C_3v30 | 3.300 | 100.0% | 39.81 |
| ss_100C_3v30 | 3.300 | 100.0% | 44.19 |

Verilog match (logic value sign(Y-YB), valid if |Y-YB| >= VDD/2, at the middle of every hold quarter of every measured cycle, vs Icarus on `views/verilog/eel_buf.v`):

- tt_025C_3v30: match
- ss_100C_3v30: match

## ECRL chain: four ecrl_buf

Residual: max |V| over the last 10% of every measured wait quarter (reported, not gated). High level: min over the middle half of every hold quarter of the rail that is high; low level: max of the rail that is low there.

Swing gate (reduced swing): high level >= 0.95 VDD (3.135 V) and low level <= 0.05 VDD (0.165 V) on every stage and rail.

| corner | stage | rail | residual mV | high level V | low level mV | gate |
|---|---|---|---|---|---|---|
| tt_025C_3v30 | 0 | Y | 998.07 | 3.300 | 1.89 | pass |
| tt_025C_3v30 | 0 | YB | 996.60 | 3.300 | 2.55 | pass |
| tt_025C_3v30 | 1 | Y | 1206.75 | 3.300 | 1.60 | pass |
| tt_025C_3v30 | 1 | YB | 1204.13 | 3.300 | 2.10 | pass |
| tt_025C_3v30 | 2 | Y | 1206.29 | 3.300 | 1.91 | pass |
| tt_025C_3v30 | 2 | YB | 1205.16 | 3.300 | 2.30 | pass |
| tt_025C_3v30 | 3 | Y | 1206.06 | 3.300 | -0.40 | pass |
| tt_025C_3v30 | 3 | YB | 1202.46 | 3.300 | -0.41 | pass |
| ss_100C_3v30 | 0 | Y | 961.23 | 3.300 | 2.06 | pass |
| ss_100C_3v30 | 0 | YB | 959.61 | 3.300 | 3.21 | pass |
| ss_100C_3v30 | 1 | Y | 1156.52 | 3.300 | 1.89 | pass |
| ss_100C_3v30 | 1 | YB | 1154.10 | 3.300 | 2.70 | pass |
| ss_100C_3v30 | 2 | Y | 1157.31 | 3.300 | 2.27 | pass |
| ss_100C_3v30 | 2 | YB | 1156.69 | 3.300 | 2.88 | pass |
| ss_100C_3v30 | 3 | Y | 1155.37 | 3.300 | -0.87 | pass |
| ss_100C_3v30 | 3 | YB | 1153.23 | 3.300 | -0.90 | pass |

Swing: the lowest high level, and the highest low level. CK energy: net V*I of the CK sources over the measured cycles, per cycle and stage.

| corner | swing V | of VDD | low level mV | CK energy fJ/cycle/stage |
|---|---|---|---|---|
| tt_025C_3v30 | 3.300 | 100.0% | 2.55 | 42.57 |
| ss_100C_3v30 | 3.300 | 100.0% | 3.21 | 46.34 |

Verilog match (logic value sign(Y-YB), valid if |Y-YB| >= VDD/2, at the middle of every hold quarter of every measured cycle, vs Icarus on `views/verilog/ecrl_buf.v`):

- tt_025C_3v30: match
- ss_100C_3v30: match

## eel_in chain: eel_in, then three eel_buf

Residual: max |V| over the last 10% of every measured wait quarter (gate <= 50 mV). Settled: max |V| while PULSE is high (from the plateau's start, so it also shows how fast MNR empties the rail). High level: min over the middle half of every hold quarter of the rail that is high.

| corner | stage | rail | residual mV | settled mV | high level V | gate |
|---|---|---|---|---|---|---|
| tt_025C_3v30 | 0 | Y | 28.30 | 33.98 | 3.300 | pass |
| tt_025C_3v30 | 0 | YB | 29.08 | 31.73 | 3.300 | pass |
| tt_025C_3v30 | 1 | Y | 30.24 | 25.57 | 3.300 | pass |
| tt_025C_3v30 | 1 | YB | 30.00 | 23.51 | 3.300 | pass |
| tt_025C_3v30 | 2 | Y | 30.68 | 25.41 | 3.300 | pass |
| tt_025C_3v30 | 2 | YB | 30.45 | 23.36 | 3.300 | pass |
| tt_025C_3v30 | 3 | Y | 29.00 | 18.80 | 3.300 | pass |
| tt_025C_3v30 | 3 | YB | 29.19 | 17.29 | 3.300 | pass |
| ss_100C_3v30 | 0 | Y | 30.71 | 127.86 | 3.300 | pass |
| ss_100C_3v30 | 0 | YB | 32.06 | 121.61 | 3.300 | pass |
| ss_100C_3v30 | 1 | Y | 33.76 | 92.15 | 3.300 | pass |
| ss_100C_3v30 | 1 | YB | 33.08 | 85.05 | 3.300 | pass |
| ss_100C_3v30 | 2 | Y | 34.42 | 91.36 | 3.300 | pass |
| ss_100C_3v30 | 2 | YB | 33.63 | 84.21 | 3.300 | pass |
| ss_100C_3v30 | 3 | Y | 31.42 | 67.21 | 3.300 | pass |
| ss_100C_3v30 | 3 | YB | 31.52 | 61.09 | 3.300 | pass |

Swing: the lowest high level. CK energy: net V*I of the CK sources over the measured cycles, per cycle and stage (the PULSE energy needs a finer step than this bench's; see the independent Liberty bench).

| corner | swing V | of VDD | CK energy fJ/cycle/stage |
|---|---|---|---|
| tt_025C_3v30 | 3.300 | 100.0% | 40.30 |
| ss_100C_3v30 | 3.300 | 100.0% | 44.55 |

Verilog match (logic value sign(Y-YB), valid if |Y-YB| >= VDD/2, at the middle of every hold quarter of every measured cycle, vs Icarus on `views/verilog/eel_in.v`, `views/verilog/eel_buf.v`):

- tt_025C_3v30: match
- ss_100C_3v30: match

## Static chain: four inv_3v3

Levels of every output at the middle of every measured cycle: the lowest high and the highest low level.

| corner | stage | high level V | low level mV |
|---|---|---|---|
| tt_025C_3v30 | 0 | 3.300 | 0.00 |
| tt_025C_3v30 | 1 | 3.300 | 0.00 |
| tt_025C_3v30 | 2 | 3.300 | 0.00 |
| tt_025C_3v30 | 3 | 3.300 | 0.00 |
| ss_100C_3v30 | 0 | 3.300 | 0.00 |
| ss_100C_3v30 | 1 | 3.300 | 0.00 |
| ss_100C_3v30 | 2 | 3.300 | 0.00 |
| ss_100C_3v30 | 3 | 3.300 | 0.00 |

Verilog match (logic value of Y, valid if |Y - VDD/2| >= VDD/4, at the middle of every measured cycle, vs Icarus on `views/verilog/inv_3v3.v`):

- tt_025C_3v30: match
- ss_100C_3v30: match

Verdict: PASS
