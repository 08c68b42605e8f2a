# ucharge-macro report

Produced by `make all`; the figures not yet met are in UNMET.md.

## Cell sign-off

DRC error counts (Magic drc(full), kit KLayout deck with feol/beol/offgrid) on tap|cell|tap and on a 3-row abutment array; netgen LVS against the hand schematic and the tap strip test. Fill cells (no logic): the row tap|fill_k|eel_buf|fill_k|tap against tap|eel_buf|tap (LVS) and its rails and eight tracks one net each end to end (ucharge/signoff/fillrow.py).

| cell | sites | area (um2) | Magic strip/array | KLayout strip/array | LVS | tap strip | without taps |
|---|---|---|---|---|---|---|---|
| eel_buf | 9 | 17.5824 | 0/0 | 0/0 | match | match | circuits differ (must be circuits differ) |
| ecrl_buf | 6 | 11.7216 | 0/0 | 0/0 | match | match | circuits differ (must be circuits differ) |
| eel_in | 11 | 21.4896 | 0/0 | 0/0 | match | match | circuits differ (must be circuits differ) |
| inv_3v3 | 4 | 7.8144 | 0/0 | 0/0 | match | match | circuits differ (must be circuits differ) |
| fill_1 | 1 | 1.9536 | 0/0 | 0/0 | row match | broken nets none | - |
| fill_2 | 2 | 3.9072 | 0/0 | 0/0 | row match | broken nets none | - |
| fill_4 | 4 | 7.8144 | 0/0 | 0/0 | row match | broken nets none | - |

## Four-stage chain after extraction

25 MHz trapezoidal power clocks at 3.3 V, PRBS7 (x^7+x^6+1, seed 0x5B, msb first), 10 fF on every output rail, 4 warm-up and 16 measured cycles; every chain of a corner in one ngspice process. The EEL and ECRL chains are fed by an ideal dual-rail source on the phase before CK0, the eel_in chain by a static level that changes in the middle of CK0's wait quarter (0.1 ns edges), the static chain by a static level that changes at the start of every cycle (the same edges; its supply VPWR is the 3.3 V DC source). Written by `python -m ucharge.sim.chain`.

Netlists:

- eel_buf: Magic-extracted from source with R and C (tt_025C_3v30: ngspice(), ss_100C_3v30: ngspice(hrhc))
- ecrl_buf: Magic-extracted from source with R and C (tt_025C_3v30: ngspice(), ss_100C_3v30: ngspice(hrhc))
- eel_in: Magic-extracted from source with R and C (tt_025C_3v30: ngspice(), ss_100C_3v30: ngspice(hrhc))
- inv_3v3: Magic-extracted from source with R and C (tt_025C_3v30: ngspice(), ss_100C_3v30: ngspice(hrhc))

### EEL chain: four eel_buf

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

### ECRL chain: four ecrl_buf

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

### eel_in chain: eel_in, then three eel_buf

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

### Static chain: four inv_3v3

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

## Liberty

From views/lib (power-clocked cells: tables indexed by CK transition and load; inv_3v3: input transition and load; ranges over the table).

| corner | cell | arc | delay (ns) | transition (ns) |
|---|---|---|---|---|
| tt_025C_3v30 | eel_buf | CK -> Y rising_edge rise | 0.795 - 1.824 | 1.919 - 3.786 |
| tt_025C_3v30 | eel_buf | CK -> Y falling_edge fall | 0.151 - 0.533 | 8.762 - 10.184 |
| tt_025C_3v30 | eel_buf | CK -> YB rising_edge rise | 0.781 - 1.816 | 1.912 - 3.784 |
| tt_025C_3v30 | eel_buf | CK -> YB falling_edge fall | 0.147 - 0.524 | 8.763 - 10.182 |
| tt_025C_3v30 | ecrl_buf | CK -> Y rising_edge rise | 0.951 - 2.008 | 1.658 - 3.362 |
| tt_025C_3v30 | ecrl_buf | CK -> Y falling_edge fall | 0.145 - 0.529 | 3.529 - 5.768 |
| tt_025C_3v30 | ecrl_buf | CK -> YB rising_edge rise | 0.939 - 2.007 | 1.651 - 3.373 |
| tt_025C_3v30 | ecrl_buf | CK -> YB falling_edge fall | 0.143 - 0.526 | 3.524 - 5.766 |
| tt_025C_3v30 | eel_in | CK -> Y rising_edge rise | 0.789 - 1.820 | 1.919 - 3.789 |
| tt_025C_3v30 | eel_in | CK -> Y falling_edge fall | 0.259 - 0.683 | 8.855 - 10.232 |
| tt_025C_3v30 | eel_in | CK -> YB rising_edge rise | 0.779 - 1.815 | 1.912 - 3.786 |
| tt_025C_3v30 | eel_in | CK -> YB falling_edge fall | 0.255 - 0.679 | 8.853 - 10.232 |
| tt_025C_3v30 | inv_3v3 | A -> Y combinational rise | 0.058 - 1.143 | 0.042 - 1.100 |
| tt_025C_3v30 | inv_3v3 | A -> Y combinational fall | 0.056 - 1.044 | 0.037 - 1.009 |
| ss_100C_3v30 | eel_buf | CK -> Y rising_edge rise | 0.904 - 2.027 | 1.982 - 3.826 |
| ss_100C_3v30 | eel_buf | CK -> Y falling_edge fall | 0.206 - 0.668 | 8.775 - 10.173 |
| ss_100C_3v30 | eel_buf | CK -> YB rising_edge rise | 0.887 - 2.016 | 1.971 - 3.824 |
| ss_100C_3v30 | eel_buf | CK -> YB falling_edge fall | 0.199 - 0.655 | 8.777 - 10.172 |
| ss_100C_3v30 | ecrl_buf | CK -> Y rising_edge rise | 1.036 - 2.258 | 1.683 - 3.434 |
| ss_100C_3v30 | ecrl_buf | CK -> Y falling_edge fall | 0.196 - 0.661 | 3.671 - 5.730 |
| ss_100C_3v30 | ecrl_buf | CK -> YB rising_edge rise | 1.023 - 2.255 | 1.677 - 3.447 |
| ss_100C_3v30 | ecrl_buf | CK -> YB falling_edge fall | 0.193 - 0.657 | 3.666 - 5.733 |
| ss_100C_3v30 | eel_in | CK -> Y rising_edge rise | 0.894 - 2.020 | 1.982 - 3.833 |
| ss_100C_3v30 | eel_in | CK -> Y falling_edge fall | 0.324 - 0.827 | 8.874 - 10.236 |
| ss_100C_3v30 | eel_in | CK -> YB rising_edge rise | 0.884 - 2.014 | 1.971 - 3.826 |
| ss_100C_3v30 | eel_in | CK -> YB falling_edge fall | 0.319 - 0.822 | 8.872 - 10.236 |
| ss_100C_3v30 | inv_3v3 | A -> Y combinational rise | 0.072 - 1.300 | 0.057 - 1.346 |
| ss_100C_3v30 | inv_3v3 | A -> Y combinational fall | 0.076 - 1.295 | 0.054 - 1.300 |

| corner | cell | pin | figure | value |
|---|---|---|---|---|
| tt_025C_3v30 | eel_buf | CK | capacitance | 9.80 fF |
| tt_025C_3v30 | eel_buf | CK | rise_power (energy) | 37.9 - 37.9 fJ |
| tt_025C_3v30 | eel_buf | CK | fall_power (energy) | 0 - 0 fJ |
| tt_025C_3v30 | eel_buf | A | setup_rising rise_constraint | -1.523 ns |
| tt_025C_3v30 | eel_buf | A | hold_rising fall_constraint | -1.616 ns |
| tt_025C_3v30 | eel_buf | A | capacitance | 1.52 fF |
| tt_025C_3v30 | eel_buf | AB | setup_rising rise_constraint | -1.401 ns |
| tt_025C_3v30 | eel_buf | AB | hold_rising fall_constraint | -1.572 ns |
| tt_025C_3v30 | eel_buf | AB | capacitance | 1.53 fF |
| tt_025C_3v30 | eel_buf | PULSE | capacitance | 4.73 fF |
| tt_025C_3v30 | eel_buf | PULSE | rise_power (energy) | 0.212 - 0.212 fJ |
| tt_025C_3v30 | eel_buf | PULSE | fall_power (energy) | 0 - 0 fJ |
| tt_025C_3v30 | ecrl_buf | CK | capacitance | 8.57 fF |
| tt_025C_3v30 | ecrl_buf | CK | rise_power (energy) | 47.3 - 47.3 fJ |
| tt_025C_3v30 | ecrl_buf | CK | fall_power (energy) | 0 - 0 fJ |
| tt_025C_3v30 | ecrl_buf | A | setup_rising rise_constraint | -1.440 ns |
| tt_025C_3v30 | ecrl_buf | A | hold_rising fall_constraint | -1.699 ns |
| tt_025C_3v30 | ecrl_buf | A | capacitance | 1.54 fF |
| tt_025C_3v30 | ecrl_buf | AB | setup_rising rise_constraint | -1.460 ns |
| tt_025C_3v30 | ecrl_buf | AB | hold_rising fall_constraint | -1.743 ns |
| tt_025C_3v30 | ecrl_buf | AB | capacitance | 1.52 fF |
| tt_025C_3v30 | eel_in | CK | capacitance | 10.11 fF |
| tt_025C_3v30 | eel_in | CK | rise_power (energy) | 40.3 - 40.3 fJ |
| tt_025C_3v30 | eel_in | CK | fall_power (energy) | 0 - 0 fJ |
| tt_025C_3v30 | eel_in | D | setup_rising rise_constraint | 0.381 ns |
| tt_025C_3v30 | eel_in | D | setup_rising fall_constraint | 0.464 ns |
| tt_025C_3v30 | eel_in | D | hold_rising rise_constraint | 9.941 ns |
| tt_025C_3v30 | eel_in | D | hold_rising fall_constraint | 9.883 ns |
| tt_025C_3v30 | eel_in | D | capacitance | 5.93 fF |
| tt_025C_3v30 | eel_in | D | rise_power (energy) | -8.87 - -8.87 fJ |
| tt_025C_3v30 | eel_in | D | fall_power (energy) | 39.9 - 39.9 fJ |
| tt_025C_3v30 | eel_in | PULSE | capacitance | 5.21 fF |
| tt_025C_3v30 | eel_in | PULSE | rise_power (energy) | 0.669 - 0.669 fJ |
| tt_025C_3v30 | eel_in | PULSE | fall_power (energy) | 0 - 0 fJ |
| tt_025C_3v30 | eel_in | - | cell_leakage_power | 5.91 pW |
| tt_025C_3v30 | inv_3v3 | A | capacitance | 3.84 fF |
| tt_025C_3v30 | inv_3v3 | A | rise_power (energy) | -6.9 - 16.1 fJ |
| tt_025C_3v30 | inv_3v3 | A | fall_power (energy) | 35.9 - 61.3 fJ |
| tt_025C_3v30 | inv_3v3 | - | cell_leakage_power | 5.91 pW |
| ss_100C_3v30 | eel_buf | CK | capacitance | 12.30 fF |
| ss_100C_3v30 | eel_buf | CK | rise_power (energy) | 41.8 - 41.8 fJ |
| ss_100C_3v30 | eel_buf | CK | fall_power (energy) | 0 - 0 fJ |
| ss_100C_3v30 | eel_buf | A | setup_rising rise_constraint | -1.206 ns |
| ss_100C_3v30 | eel_buf | A | hold_rising fall_constraint | -1.362 ns |
| ss_100C_3v30 | eel_buf | A | capacitance | 1.72 fF |
| ss_100C_3v30 | eel_buf | AB | setup_rising rise_constraint | -1.060 ns |
| ss_100C_3v30 | eel_buf | AB | hold_rising fall_constraint | -1.299 ns |
| ss_100C_3v30 | eel_buf | AB | capacitance | 1.73 fF |
| ss_100C_3v30 | eel_buf | PULSE | capacitance | 6.03 fF |
| ss_100C_3v30 | eel_buf | PULSE | rise_power (energy) | 0.267 - 0.267 fJ |
| ss_100C_3v30 | eel_buf | PULSE | fall_power (energy) | 0 - 0 fJ |
| ss_100C_3v30 | ecrl_buf | CK | capacitance | 9.61 fF |
| ss_100C_3v30 | ecrl_buf | CK | rise_power (energy) | 46 - 46 fJ |
| ss_100C_3v30 | ecrl_buf | CK | fall_power (energy) | 0 - 0 fJ |
| ss_100C_3v30 | ecrl_buf | A | setup_rising rise_constraint | -1.133 ns |
| ss_100C_3v30 | ecrl_buf | A | hold_rising fall_constraint | -1.440 ns |
| ss_100C_3v30 | ecrl_buf | A | capacitance | 1.66 fF |
| ss_100C_3v30 | ecrl_buf | AB | setup_rising rise_constraint | -1.157 ns |
| ss_100C_3v30 | ecrl_buf | AB | hold_rising fall_constraint | -1.514 ns |
| ss_100C_3v30 | ecrl_buf | AB | capacitance | 1.67 fF |
| ss_100C_3v30 | eel_in | CK | capacitance | 12.64 fF |
| ss_100C_3v30 | eel_in | CK | rise_power (energy) | 43.7 - 43.7 fJ |
| ss_100C_3v30 | eel_in | CK | fall_power (energy) | 0 - 0 fJ |
| ss_100C_3v30 | eel_in | D | setup_rising rise_constraint | 0.498 ns |
| ss_100C_3v30 | eel_in | D | setup_rising fall_constraint | 0.615 ns |
| ss_100C_3v30 | eel_in | D | hold_rising rise_constraint | 9.922 ns |
| ss_100C_3v30 | eel_in | D | hold_rising fall_constraint | 9.844 ns |
| ss_100C_3v30 | eel_in | D | capacitance | 6.74 fF |
| ss_100C_3v30 | eel_in | D | rise_power (energy) | -9.45 - -9.45 fJ |
| ss_100C_3v30 | eel_in | D | fall_power (energy) | 43.1 - 43.1 fJ |
| ss_100C_3v30 | eel_in | PULSE | capacitance | 6.47 fF |
| ss_100C_3v30 | eel_in | PULSE | rise_power (energy) | 0.772 - 0.772 fJ |
| ss_100C_3v30 | eel_in | PULSE | fall_power (energy) | 0 - 0 fJ |
| ss_100C_3v30 | eel_in | - | cell_leakage_power | 72.8 pW |
| ss_100C_3v30 | inv_3v3 | A | capacitance | 4.23 fF |
| ss_100C_3v30 | inv_3v3 | A | rise_power (energy) | -7.29 - 8.97 fJ |
| ss_100C_3v30 | inv_3v3 | A | fall_power (energy) | 39.8 - 57.3 fJ |
| ss_100C_3v30 | inv_3v3 | - | cell_leakage_power | 72.8 pW |

## Independent re-simulation

Written by `python -m ucharge.sim.independent` (ucharge/sim/independent*.py: its own decks, ngspice runner, stimulus and measurement). Shared with characterisation: the Magic-extracted eel_buf, ecrl_buf, eel_in and inv_3v3 at each corner's RC (each cell's CK0/PULSE0 tracks tied to its CK/PULSE, the other tracks to 0 V) and spec.yaml (models, temperature, supply, clocking, loads, the interface block's maximum transition); the conditions the Liberty header states (eel_in's 0.1 ns D edge, ecrl_buf's rails at 0 V at the start, the leakage states) are the bench's own constants. Re-simulated: every table point, constraint, capacitance, internal power, leakage state, maximum load, function and timing sense of eel_buf, ecrl_buf, eel_in and inv_3v3 (inv_3v3 with a 2 ps time step; leakage with a minimum conductance of 1e-18 S, as ngspice's default 1e-12 S across each reverse-biased junction adds 10.9 pW per junction at 3.3 V). Tolerance: max(5%, 2 ps) for delays and transitions, max(2%, 2 ps) for setup and hold, max(5%, 0.01 fF, fJ or pW) for capacitances, energies and leakage; operating conditions, thresholds, fanout load, table indices and areas (against the built GDS boundary and the LEF SIZE) to six digits; pins and supply pins against the LEF. Anything else in the file is a finding.

Entries not re-simulated: none.

`views/lib/ucharge__tt_025C_3v30.lib` (sha256_967a09f96b295898): every entry within tolerance
`views/lib/ucharge__ss_100C_3v30.lib` (sha256_8d5cef5f6b44cf75): every entry within tolerance

Every entry: reports/independent.md.

## Routed block

Cells: 3 ecrl_buf, 4 eel_buf, 1 eel_in, 1 fill_1, 1 fill_2, 1 fill_4, 1 inv_3v3, 4 tap; block input D through inv_3v3 into eel_in on CK0, then eel_buf and ecrl_buf stages on CK1, CK2, ... (two rounds of the four phases); one row, 40.32 x 5.55 um die; scripted gap-free placement; power clocks and rails pre-routed as special nets; data nets routed by OpenROAD (layers li1-met4).

| figure | value |
| --- | --- |
| signal nets | 18 (unrouted: 0) |
| wire length | 114.3 um (li1 9.8, met1 41.8, met2 25.5, met3 34.9, met4 2.2) |
| vias | 71 (L1M1_XX 41, M1M2_XX 17, M2M3_XX 11, M3M4_XX 2) |
| detailed-router violations | 0 |
| phase rule | clean |
| Magic DRC (full) on merged GDS | 0 |
| KLayout DRC (kit deck) on merged GDS | 0 |
| LVS (netgen, flat) | match |
| STA tt_025C_3v30 (nom RC) | worst setup 7.404 ns, worst hold 11.658 ns, 17 endpoints; largest load 9.45 fF (PULSE1), largest fanout 2 (PULSE1); no violation; worst fall (return-to-zero) transition 9.44 ns > max_transition (UNMET.md block_fall_transition) |
| STA ss_100C_3v30 (max RC) | worst setup 7.212 ns, worst hold 11.430 ns, 17 endpoints; largest load 12.05 fF (PULSE1), largest fanout 2 (PULSE1); no violation; worst fall (return-to-zero) transition 9.47 ns > max_transition (UNMET.md block_fall_transition) |

## Use case 1 energy

Written by `python -m ucharge.sim.energy_bench` (`make all`, step `energy`); SPEC.md "Definitions: Energy" defines every figure. The CSV beside it is `reports/energy.csv`.

### Chains, data, loads, netlists

- eel: `uc1_eel_chain`, one row of 28.80 um: tap | eel_in (CK3) | eel_buf (CK0) | eel_buf (CK1) | eel_buf (CK2) | eel_buf (CK3) | eel_buf (CK0) | tap.
- ecrl: `uc1_ecrl_chain`, one row of 21.60 um: tap | eel_in (CK3) | ecrl_buf (CK0) | ecrl_buf (CK1) | ecrl_buf (CK2) | ecrl_buf (CK3) | ecrl_buf (CK0) | tap.
- static: `uc1_static_chain`, one row of 13.44 um: tap | inv_3v3 | inv_3v3 | inv_3v3 | inv_3v3 | inv_3v3 | inv_3v3 | tap.

- Sizing (W/L um): eel_buf MP1 p 1.0/0.5, MP2 p 1.0/0.5, MN1 n 0.42/0.5, MN2 n 0.42/0.5, MNR1 n 0.42/0.5, MNR2 n 0.42/0.5; ecrl_buf is eel_buf without MNR1/MNR2; the static reference inv_3v3 MP p 1.0/0.5, MN n 0.42/0.5, the inverter whose PMOS and NMOS are eel_buf's MP and MN.
- Data: PRBS7 (x^7+x^6+1, seed 0x5b, msb first) on the block input D, a static level with 100 ps edges at every frequency: bit c from c*T + 2.5*T/4 in the power-clocked rows (the middle of CK3's wait quarter, before eel_in evaluates), from c*T in the static row. Bits 0-19: 10110111101100011010. 4 warm-up and 16 measured cycles; counted stage s carries bit c-1 in cycle c.
- Loads: 10 fF from every counted output rail (y0..y3, yb0..yb3) and the dummy's (y4, yb4) to VGND; the driver's rails (yd, ybd) carry only stage 0's inputs and their wire.
- Sources: CK0..3 trapezoids of equal quarters (evaluate, hold, recover, wait), CK(k+1) a quarter after CK(k); PULSE(k) in CK(k)'s wait quarter (10% guard, 10% rise, 40% fall of a quarter, then low to the quarter's end); VPWR 3.3 V DC. The static row's eight tracks are tied to 0 V.
- Netlists: each routed block's merged GDS extracted whole by Magic, flat, with R and C at the corner's extract style (flow.energy_blocks; no floating node, every clock pin on its track), in the bench's run folder (build/energy/ for `python -m ucharge.sim.energy_bench`):
  - eel tt: `blocks/eel/pex/tt_025C_3v30/uc1_eel_chain.pex.spice` (38 devices, 549 R, 476 C, 166.2 fF)
  - eel ss: `blocks/eel/pex/ss_100C_3v30/uc1_eel_chain.pex.spice` (38 devices, 549 R, 476 C, 216.4 fF)
  - ecrl tt: `blocks/ecrl/pex/tt_025C_3v30/uc1_ecrl_chain.pex.spice` (28 devices, 409 R, 395 C, 128.3 fF)
  - ecrl ss: `blocks/ecrl/pex/ss_100C_3v30/uc1_ecrl_chain.pex.spice` (28 devices, 409 R, 395 C, 168.7 fF)
  - static tt: `blocks/static/pex/tt_025C_3v30/uc1_static_chain.pex.spice` (12 devices, 219 R, 210 C, 56.5 fF)
  - static ss: `blocks/static/pex/ss_100C_3v30/uc1_static_chain.pex.spice` (12 devices, 219 R, 210 C, 69.4 fF)
- eel_in alone (`e_driver_fj`): its one-cell extraction with R and C on its own CK3, PULSE3 and VPWR sources, D as in the rows, 10 fF on each rail; e_driver = CK + PULSE (both net) + VPWR per cycle.
- Sessions: per corner one single-threaded ngspice process runs the acceptance benches (the three rows and eel_in alone at 25 MHz, then at 250 kHz): one circuit, so the models are loaded once, and one transient per frequency, every PWL source set to the next frequency's waveform by `alter` between them and each run's source samples checked against it; one more per corner runs the sweep (EEL and static rows, eel_in alone) the same way at 2.5 MHz, 50 MHz, 100 MHz; the step check runs at tt in one process per acceptance frequency. Gear integration (the trapezoidal rule rings in the sources' currents after D's edges); maximum step a quarter / 400; D's edges carry a breakpoint every 6.25 ps through the edge and 3 edge lengths after it (the same waveform).

### How the energies are counted

In a routed row every cell of phase k hangs on the one CK(k) and PULSE(k) track, and every cell on the one VPWR rail, so a row's energy cannot be split by cell: **every figure per stage is the row's sources' total over the measured cycles, divided by the cycles and by the cells on those sources** (6 in the EEL row: eel_in, four counted stages, the dummy; 6 in the ECRL row; 6 inverters in the static row). So the driver's and the dummy's energy is spread over the six, as in both kinds of row alike.

- e_clock: net integral of V*I of the four CK sources over each source's measured cycles (from its evaluate start of cycle 4 to that of cycle 20); charge returned counts back.
- e_pulse: the same for the four PULSE sources (PULSE driven by an adiabatic trapezoid source).
- e_pulse_square: VDD times the charge the PULSE sources push out while a CMOS square driver's pull-up would drive them, from the start of each rise to the start of each fall (returned charge not counted). Charge a PULSE source delivers at 0 V while a neighbouring track falls would come from VGND through a driver's pull-down and costs VDD nothing; counted over whole cycles it would add the figure in the "whole cycle" column below.
- e_dc: net integral of V*I of VPWR: the static row's whole energy, over [3.75 T, 19.75 T] (D's 16 measured edges at c*T and the chain's answer inside); in the power-clocked rows (n-well bias and eel_in's inner inverter) over [4 T, 20 T]. Not in the ratios (SPEC.md: adiabatic energy is clock plus PULSE).
- At a breakpoint of any source ngspice's sample is the current just before its jump: the step that starts there is integrated with its end value (energy.integral_corners).

### Energy per stage and cycle (fJ)

| chain | corner | frequency | clock | PULSE net | PULSE square | PULSE square, whole cycle | VPWR | eel_in alone | residual mV | Verilog mismatches |
|---|---|---|---|---|---|---|---|---|---|---|
| eel | tt | 250 kHz | 16.90 | 2.91 | 127.34 | 168.31 | 1.84 | 30.63 | 19.4 | 0 |
| eel | tt | 2.5 MHz | 22.14 | 2.98 | 127.37 | 168.25 | 1.72 | 35.56 | 24.4 | 0 |
| eel | tt | 25 MHz | 39.98 | 3.31 | 127.49 | 167.61 | 1.71 | 51.20 | 34.6 | 0 |
| eel | tt | 50 MHz | 53.63 | 3.54 | 127.51 | 167.56 | 1.71 | 62.82 | 37.9 | 0 |
| eel | tt | 100 MHz | 76.82 | 3.82 | 127.54 | 167.73 | 1.71 | 82.25 | 46.9 | 0 |
| eel | ss | 250 kHz | 17.00 | 3.63 | 163.96 | 216.28 | 2.01 | 31.03 | 18.1 | 0 |
| eel | ss | 2.5 MHz | 22.68 | 3.72 | 163.96 | 216.20 | 1.87 | 36.24 | 25.5 | 0 |
| eel | ss | 25 MHz | 46.36 | 4.17 | 164.12 | 215.48 | 1.86 | 55.60 | 41.3 | 0 |
| eel | ss | 50 MHz | 65.42 | 4.46 | 164.15 | 215.52 | 1.86 | 70.58 | 50.7 | 0 |
| eel | ss | 100 MHz | 97.99 | 4.81 | 164.19 | 215.89 | 1.86 | 95.98 | 64.4 | 0 |
| ecrl | tt | 250 kHz | 31.78 | 2.27 | 76.53 | 103.44 | 1.90 | 30.63 | 1034.8 | 0 |
| ecrl | tt | 25 MHz | 36.02 | 2.36 | 76.55 | 103.16 | 1.79 | 51.20 | 1208.3 | 0 |
| ecrl | ss | 250 kHz | 19.05 | 2.72 | 99.55 | 132.60 | 2.12 | 31.03 | 952.0 | 0 |
| ecrl | ss | 25 MHz | 42.81 | 2.87 | 99.61 | 132.15 | 1.98 | 55.60 | 1161.2 | 0 |
| static | tt | 250 kHz |  |  |  |  | 45.45 |  |  | 0 |
| static | tt | 2.5 MHz |  |  |  |  | 45.38 |  |  | 0 |
| static | tt | 25 MHz |  |  |  |  | 44.96 |  |  | 0 |
| static | tt | 50 MHz |  |  |  |  | 44.93 |  |  | 0 |
| static | tt | 100 MHz |  |  |  |  | 44.93 |  |  | 0 |
| static | ss | 250 kHz |  |  |  |  | 48.57 |  |  | 0 |
| static | ss | 2.5 MHz |  |  |  |  | 48.32 |  |  | 0 |
| static | ss | 25 MHz |  |  |  |  | 47.66 |  |  | 0 |
| static | ss | 50 MHz |  |  |  |  | 47.64 |  |  | 0 |
| static | ss | 100 MHz |  |  |  |  | 47.64 |  |  | 0 |

### Ratios to the static chain

Per stage and cycle at the same corner, frequency, data and loads; the static chain's energy is its e_dc. ECRL's row has eel_in on PULSE3, so its PULSE sources are driven too.

| corner | frequency | EEL adiabatic (clock + PULSE, both net) | EEL with PULSE as driven (clock + PULSE square) | ECRL (clock + PULSE, both net) | EEL clock only |
|---|---|---|---|---|---|
| tt | 25 MHz | 0.96 | 3.72 | 0.85 | 0.89 |
| tt | 250 kHz | 0.44 | 3.17 | 0.75 | 0.37 |
| ss | 25 MHz | 1.06 | 4.42 | 0.96 | 0.97 |
| ss | 250 kHz | 0.42 | 3.73 | 0.45 | 0.35 |

Targets (spec.yaml `targets`): EEL adiabatic / static at most 0.75 at 25 MHz, 0.4 at 250 kHz; EEL with PULSE as driven / static at most 0.8 at 25 MHz, 0.45 at 250 kHz.

- `energy_ratio_eel_adiabatic_to_static`: missed (UNMET.md): `tt 25 MHz` 0.9628 missed; `tt 250 kHz` 0.4359 missed; `ss 25 MHz` 1.06 missed; `ss 250 kHz` 0.4247 missed
- `energy_ratio_eel_to_static`: missed (UNMET.md): `tt 25 MHz` 3.724 missed; `tt 250 kHz` 3.174 missed; `ss 25 MHz` 4.416 missed; `ss 250 kHz` 3.726 missed
- `residual_fmax_hz`: missed (UNMET.md): `tt` 100 MHz; `ss` 25 MHz missed
- `eel_chain_wait_residual`: met: `tt 25 MHz` 34.59 mV (stage 2 YB); `tt 250 kHz` 19.41 mV (stage 2 YB); `ss 25 MHz` 41.26 mV (stage 2 Y); `ss 250 kHz` 18.06 mV (stage 2 Y)
- `eel_in_row_wait_residual`: missed (UNMET.md): `tt 25 MHz` 74.05 mV (driver Y) missed; `tt 250 kHz` 41.85 mV (driver Y); `ss 25 MHz` 79.36 mV (driver Y) missed; `ss 250 kHz` 38.96 mV (driver Y)

### Crossover frequencies

Where an EEL curve crosses the static chain's over the sweep (interpolated in log f between sweep points); "none" where it does not cross between 250 kHz and 100 MHz.

| corner | curve | crosses static at | below static at |
|---|---|---|---|
| tt | EEL clock only | 32.2 MHz | 250 kHz, 2.5 MHz, 25 MHz |
| tt | EEL adiabatic (clock + PULSE net) | 27.2 MHz | 250 kHz, 2.5 MHz, 25 MHz |
| tt | EEL clock + PULSE square | none | none |
| ss | EEL clock only | 26.2 MHz | 250 kHz, 2.5 MHz, 25 MHz |
| ss | EEL adiabatic (clock + PULSE net) | 19.1 MHz | 250 kHz, 2.5 MHz |
| ss | EEL clock + PULSE square | none | none |

Energy per stage and cycle over the sweep (fJ):

| corner | frequency | EEL clock | EEL adiabatic | EEL clock + PULSE square | static | EEL residual mV (stages) | eel_in residual mV (row) |
|---|---|---|---|---|---|---|---|
| tt | 250 kHz | 16.90 | 19.81 | 144.24 | 45.45 | 19.4 | 41.9 |
| tt | 2.5 MHz | 22.14 | 25.12 | 149.51 | 45.38 | 24.4 | 54.3 |
| tt | 25 MHz | 39.98 | 43.29 | 167.47 | 44.96 | 34.6 | 74.1 |
| tt | 50 MHz | 53.63 | 57.17 | 181.14 | 44.93 | 37.9 | 85.0 |
| tt | 100 MHz | 76.82 | 80.65 | 204.36 | 44.93 | 46.9 | 100.1 |
| ss | 250 kHz | 17.00 | 20.63 | 180.95 | 48.57 | 18.1 | 39.0 |
| ss | 2.5 MHz | 22.68 | 26.40 | 186.64 | 48.32 | 25.5 | 53.9 |
| ss | 25 MHz | 46.36 | 50.53 | 210.48 | 47.66 | 41.3 | 79.4 |
| ss | 50 MHz | 65.42 | 69.88 | 229.58 | 47.64 | 50.7 | 93.6 |
| ss | 100 MHz | 97.99 | 102.80 | 262.18 | 47.64 | 64.4 | 113.3 |

### Per source (fJ per cycle, the row's totals)

The eight tracks couple, so energy moves between the CK and PULSE sources and from stage to stage: a single source's figure depends on its neighbours (CK3 and PULSE3 also carry eel_in, CK0 and PULSE0 the dummy). Only the sums above are compared.

| chain | corner | frequency | CK0 | CK1 | CK2 | CK3 | PULSE0 | PULSE1 | PULSE2 | PULSE3 | PULSE0 fC | PULSE1 fC | PULSE2 fC | PULSE3 fC | VPWR |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| eel | tt | 250 kHz | -5.77 | 24.57 | 21.33 | 61.28 | -0.47 | -0.45 | 0.30 | 18.06 | 49.5 | 54.9 | 56.2 | 70.9 | 11.01 |
| eel | tt | 25 MHz | 41.47 | 52.71 | 49.52 | 96.18 | 0.20 | 0.00 | 0.76 | 18.92 | 49.6 | 55.0 | 56.3 | 71.0 | 10.26 |
| eel | ss | 250 kHz | -13.22 | 26.61 | 21.23 | 67.37 | -0.42 | -0.70 | 0.97 | 21.92 | 62.5 | 70.3 | 74.7 | 90.7 | 12.08 |
| eel | ss | 25 MHz | 44.98 | 62.37 | 57.33 | 113.51 | 0.35 | -0.13 | 1.64 | 23.15 | 62.4 | 70.3 | 74.8 | 90.9 | 11.15 |
| ecrl | tt | 250 kHz | 42.11 | 39.17 | 40.53 | 68.84 | -0.62 | 0.05 | 0.47 | 13.73 | 23.3 | 34.1 | 34.2 | 47.6 | 11.38 |
| ecrl | tt | 25 MHz | 52.52 | 44.68 | 39.72 | 79.21 | -0.55 | 0.05 | 0.47 | 14.16 | 23.3 | 34.0 | 34.2 | 47.6 | 10.75 |
| ecrl | ss | 250 kHz | 0.92 | 27.52 | 24.07 | 61.81 | -1.32 | 0.09 | 1.05 | 16.51 | 31.1 | 44.8 | 44.9 | 60.1 | 12.72 |
| ecrl | ss | 25 MHz | 56.59 | 55.54 | 47.56 | 97.14 | -1.14 | 0.10 | 1.07 | 17.17 | 31.1 | 44.8 | 44.9 | 60.2 | 11.86 |

eel_in alone (fJ per cycle):

| corner | frequency | CK | PULSE net | PULSE square | VPWR | e_driver |
|---|---|---|---|---|---|---|
| tt | 250 kHz | 20.04 | 0.20 | 64.01 | 10.39 | 30.63 |
| tt | 2.5 MHz | 25.00 | 0.32 | 64.07 | 10.24 | 35.56 |
| tt | 25 MHz | 40.29 | 0.68 | 64.13 | 10.23 | 51.20 |
| tt | 50 MHz | 51.68 | 0.91 | 64.16 | 10.23 | 62.82 |
| tt | 100 MHz | 70.90 | 1.13 | 64.19 | 10.22 | 82.25 |
| ss | 250 kHz | 19.35 | 0.20 | 79.93 | 11.48 | 31.03 |
| ss | 2.5 MHz | 24.75 | 0.34 | 80.00 | 11.14 | 36.24 |
| ss | 25 MHz | 43.70 | 0.79 | 80.07 | 11.11 | 55.60 |
| ss | 50 MHz | 58.45 | 1.02 | 80.10 | 11.11 | 70.58 |
| ss | 100 MHz | 83.66 | 1.22 | 80.15 | 11.10 | 95.98 |

### Wait residual

Max |V| over the last 10 % of every measured wait quarter (after PULSE has fallen), mV. The gate is 50 mV on the counted EEL stages (CSV `residual_mv`); the driver's rails in the row are gated apart (eel_in_row_wait_residual); the dummy is reported; ECRL is reported, not gated (its rails float near |Vtp| in wait).

| chain | corner | frequency | driver yd/ybd Y / YB | stage 0 Y / YB | stage 1 Y / YB | stage 2 Y / YB | stage 3 Y / YB | dummy Y / YB |
|---|---|---|---|---|---|---|---|---|
| eel | tt | 25 MHz | 74.1 / 58.6 | 26.5 / 17.3 | 27.1 / 25.8 | 31.3 / 34.6 | 31.7 / 23.7 | 25.9 / 26.6 |
| eel | tt | 250 kHz | 41.9 / 33.0 | 12.9 / 7.7 | 13.3 / 12.9 | 15.7 / 19.4 | 16.1 / 11.5 | 13.1 / 13.5 |
| eel | ss | 25 MHz | 79.4 / 62.0 | 29.2 / 19.1 | 30.0 / 28.5 | 41.3 / 36.0 | 39.8 / 24.6 | 28.0 / 28.6 |
| eel | ss | 250 kHz | 39.0 / 30.6 | 11.9 / 6.9 | 12.4 / 12.3 | 18.1 / 17.5 | 17.8 / 10.2 | 12.1 / 12.4 |
| ecrl | tt | 25 MHz | 62.2 / 57.8 | 987.1 / 993.3 | 1202.8 / 1206.7 | 1204.5 / 1183.6 | 1208.3 / 1204.3 | 1207.8 / 1208.6 |
| ecrl | tt | 250 kHz | 34.1 / 31.9 | 827.1 / 840.2 | 1030.0 / 1031.1 | 1031.5 / 1005.9 | 1034.8 / 1028.6 | 1036.6 / 1037.5 |
| ecrl | ss | 25 MHz | 59.9 / 57.0 | 944.9 / 949.9 | 1145.9 / 1161.2 | 1153.2 / 1135.8 | 1160.3 / 1155.5 | 1157.9 / 1162.5 |
| ecrl | ss | 250 kHz | 27.8 / 26.2 | 781.8 / 805.1 | 939.3 / 950.4 | 945.9 / 921.8 | 952.0 / 943.8 | 951.5 / 956.6 |

- Residual fmax at tt (every counted EEL output within 50 mV at every sweep frequency up to it): 100 MHz (target 50 MHz).
- Residual fmax at ss (every counted EEL output within 50 mV at every sweep frequency up to it): 25 MHz (target 50 MHz).
- Worst counted output at tt 25 MHz: stage 2 YB, 34.6 mV.
- Worst counted output at tt 250 kHz: stage 2 YB, 19.4 mV.
- Worst counted output at ss 25 MHz: stage 2 Y, 41.3 mV.
- Worst counted output at ss 250 kHz: stage 2 Y, 18.1 mV.
- Routed wires under a PULSE track (met1 at a track's height, routed.def): y0 under PULSE2 1.92 um; y1 under PULSE2 1.92 um; y2 under PULSE2 1.92 um; y3 under PULSE2 1.92 um; yd under PULSE2 2.88 um. Under its own stage's PULSE track: y2 (s2 on PULSE2: 1.92 um): PULSE's fall couples into that floating rail after MNR has let go.
- eel_in's rails in the row carry stage 0's inputs and their wire (yd 4.01 fF, ybd 5.79 fF of extracted wiring at tt), not the bench's 10 fF, so the same charge from PULSE3's fall leaves a larger voltage. eel_in alone with 10 fF per rail: tt 25 MHz 28.4 mV, tt 250 kHz 14.5 mV, ss 25 MHz 30.5 mV, ss 250 kHz 13.4 mV.

### Physical cross-checks

PULSE square energy against the capacitance the PULSE sources charge (fF, whole row; at 25 MHz): the cells' PULSE pins (Liberty, which holds each cell's pin wiring, its own track segment and the MNR gates) plus the tracks' wiring beyond them (each phase's track runs over the whole row, so over every cell of the other phases, the taps and the via drops); equally, the block's extracted PULSE wiring plus the MNR gates (Liberty less the pin wiring of the cell's own extraction). Expected = VDD^2 x total / cells. Tolerance 10%.

| chain | corner | cells on PULSE | pins (Liberty) | tracks' wiring | total | extracted PULSE wiring | MNR gates | expected fJ | e_pulse_square fJ | off |
|---|---|---|---|---|---|---|---|---|---|---|
| eel | tt | 6 | 28.85 | 39.94 | 68.79 | 60.57 | 8.21 | 124.85 | 127.49 | +2.1 % |
| eel | ss | 6 | 36.60 | 52.01 | 88.61 | 80.55 | 8.06 | 160.83 | 164.12 | +2.0 % |
| ecrl | tt | 1 | 5.21 | 35.93 | 41.14 | 39.73 | 1.42 | 74.68 | 76.55 | +2.5 % |
| ecrl | ss | 1 | 6.47 | 47.09 | 53.56 | 52.17 | 1.39 | 97.22 | 99.61 | +2.5 % |

Static chain against C x VDD^2 x rising edges of its switched nodes (C: the extracted net, the bench's load, the gate part of the inverter it drives, less the driving inverter's own Y wiring), plus each inverter's Liberty internal energy per input edge (its own output charge and crowbar; -6.900 fJ A rising, 35.949 fJ A falling at 0.1 ns at tt), per stage and cycle. Tolerance 10%. C x VDD^2 of the whole nets alone (the driving inverter's Y wiring kept in) leaves out each inverter's drain junctions, its gate-drain overlap and its crowbar, which the extracted netlist holds as devices, not capacitors: e_dc is above it by more than the tolerance, so the gate counts the Liberty internal energy instead of the driver's own wiring.

| corner | frequency | C x VDD^2, whole nets | e_dc over it | C x VDD^2 less own Y wiring | internal | expected | e_dc | off |
|---|---|---|---|---|---|---|---|---|
| tt | 25 MHz | 38.62 | +16.4 % | 36.23 | 8.17 | 44.40 | 44.96 | +1.3 % |
| tt | 250 kHz | 38.62 | +17.7 % | 36.23 | 8.17 | 44.40 | 45.45 | +2.4 % |
| ss | 25 MHz | 40.81 | +16.8 % | 37.82 | 9.18 | 47.00 | 47.66 | +1.4 % |
| ss | 250 kHz | 40.81 | +19.0 % | 37.82 | 9.18 | 47.00 | 48.57 | +3.3 % |

Nodes at tt (fF): yd 4.32 x 5 rises; y0 14.33 x 4 rises; y1 14.33 x 5 rises; y2 14.32 x 4 rises; y3 14.28 x 5 rises; y4 10.03 x 4 rises.

EEL clock energy per stage and cycle (fJ; the slower clock must cost less):

| corner | at 250 kHz | at 25 MHz |
|---|---|---|
| tt | 16.90 | 39.98 |
| ss | 17.00 | 46.36 |

### Time step

Every CSV figure at tt with half the maximum step (a quarter / 800) in a process of its own: the largest move is 0.45 % (limit 1%).

| chain | frequency | figure | step | half step | moved |
|---|---|---|---|---|---|
| ecrl | 250 kHz | e_clock_fj | 31.775 | 31.888 | 0.35 % |
| ecrl | 250 kHz | e_pulse_fj | 2.271 | 2.271 | 0.04 % |
| ecrl | 250 kHz | e_pulse_square_fj | 76.527 | 76.524 | 0.00 % |
| ecrl | 250 kHz | e_dc_fj | 1.896 | 1.903 | 0.38 % |
| ecrl | 250 kHz | e_driver_fj | 30.632 | 30.642 | 0.03 % |
| ecrl | 250 kHz | residual_mv | 1034.780 | 1034.782 | 0.00 % |
| ecrl | 25 MHz | e_clock_fj | 36.021 | 36.043 | 0.06 % |
| ecrl | 25 MHz | e_pulse_fj | 2.355 | 2.355 | 0.00 % |
| ecrl | 25 MHz | e_pulse_square_fj | 76.546 | 76.545 | 0.00 % |
| ecrl | 25 MHz | e_dc_fj | 1.792 | 1.791 | 0.04 % |
| ecrl | 25 MHz | e_driver_fj | 51.198 | 51.216 | 0.03 % |
| ecrl | 25 MHz | residual_mv | 1208.258 | 1208.260 | 0.00 % |
| eel | 250 kHz | e_clock_fj | 16.902 | 16.932 | 0.18 % |
| eel | 250 kHz | e_pulse_fj | 2.907 | 2.907 | 0.01 % |
| eel | 250 kHz | e_pulse_square_fj | 127.336 | 127.336 | 0.00 % |
| eel | 250 kHz | e_dc_fj | 1.836 | 1.828 | 0.45 % |
| eel | 250 kHz | e_driver_fj | 30.632 | 30.642 | 0.03 % |
| eel | 250 kHz | residual_mv | 19.407 | 19.416 | 0.04 % |
| eel | 25 MHz | e_clock_fj | 39.979 | 40.002 | 0.06 % |
| eel | 25 MHz | e_pulse_fj | 3.314 | 3.315 | 0.01 % |
| eel | 25 MHz | e_pulse_square_fj | 127.489 | 127.483 | 0.00 % |
| eel | 25 MHz | e_dc_fj | 1.710 | 1.709 | 0.05 % |
| eel | 25 MHz | e_driver_fj | 51.198 | 51.216 | 0.03 % |
| eel | 25 MHz | residual_mv | 34.594 | 34.597 | 0.01 % |
| static | 250 kHz | e_dc_fj | 45.446 | 45.439 | 0.02 % |
| static | 25 MHz | e_dc_fj | 44.964 | 44.934 | 0.07 % |

### Pictures

`make all` draws into build/report/: `eel_cycle.png` (one measured cycle of the EEL row at tt 25 MHz: CK0..3, PULSE0..3, Y/YB of every stage, the 50 mV band in wait), `ecrl_vs_eel.png` (the ECRL row's rails beside EEL's), `energy_vs_frequency.png` (also docs/img/, drawn from the sweep's curves as committed in `reports/energy_sweep.csv`), `residual_vs_frequency.png`.

## Independent energy check

Written by `python -m ucharge.sim.energy_check` (ucharge/sim/energy_check*.py). A bench written apart from the energy bench: it shares with it only the extracted netlists (the three routed chains extracted whole by `flow.energy_blocks`, eel_in's one-cell extraction by `signoff.lvs.extract_cell`) and spec.yaml. Its own deck (the corner's model section, temperature and supply), its own stimulus (clocks, PULSE, D and its own PRBS7 reading: the seed's seven bits msb first, then b[i] = b[i-7] XOR b[i-6]), its own ngspice runner (one single-threaded process per corner and frequency, every reply scanned for a singular matrix, a too-small time step, an error or a failed operating point) and its own measurement: every energy and charge is integrated inside ngspice (a B source of -V*I, max(-V*I, 0) or max(-I, 0) per source into 1 F, its integrand 0 at the operating point so that leakage is integrated too) and read at the window's ends.

Bench: one run per corner and frequency, every row of energy.csv: the EEL, ECRL and static chains at 25 MHz and 250 kHz (spec.yaml `frequencies_hz`), the EEL and static chains also at 2.5 MHz, 50 MHz, 100 MHz (`sweep_hz`). Period T, quarter Q = T/4; CK(k) evaluates from c T + k Q; 4 warm-up and 16 measured cycles: each CK(k) and PULSE(k) source over its own whole cycles [4 T + k Q, 20 T + k Q], VPWR over [4 T, 20 T] (D's edges 4..19); 10 fF on every rail of the counted stages and the dummy; D with 100 ps edges, bit c centred at c T + 2.5 Q (power-clocked rows) or rising from c T (static row, its eight tracks at 0 V); maximum time step Q / 1024 (9.77 ps at 25 MHz; a run with a step below 1 fs is a finding), trapezoidal integration. Figures per counted stage and cycle are the row's totals divided by 16 cycles and 6 cells (driver, four counted stages, dummy). e_pulse_square: VDD times the charge the PULSE sources push out (returned charge not counted) while a square driver's pull-up would drive them, from the start of each measured PULSE's rise to the start of its fall; outside that a CMOS driver's pull-down holds the net and gives from ground, not from VDD, the charge the tracks' coupling pulls out (the whole-cycle charge is shown beside, in the details). e_driver: eel_in's one-cell extraction alone on its own CK3, PULSE3 and VPWR sources (the other tracks at 0 V, 10 fF on each rail), the net energy of the three per cycle. Residual: max |V| over the last 10 % of every wait quarter of the measured cycles (PULSE has fallen), both rails of the four counted stages (the driver's and the dummy's in the details). Function: at every mid-hold of the measured cycles the counted stages' sign(Y-YB), with |Y-YB| >= VDD/2, equals the bit expected from the PRBS7 and the stage's latency (static: Y against VDD/2 at mid-cycle, inverted on odd stages).

Tolerance: energies within max(3%, 0.1 fJ), the residual within max(3%, 0.5 mV), function errors exactly; an empty cell must be empty in both. Halving the maximum step (Q / 2048, tt, every frequency) moves no figure by more than 0.2 % (the power-clocked rows' e_dc at 250 kHz, 0.004 fJ) and no residual by 0.01 mV. The floors serve the near-zero figures (e_dc of the power-clocked rows, e_pulse), which halving the step moves by 0.004 fJ or less; 0.1 fJ is under 0.6 % of a stage's clock energy at any frequency, 0.5 mV 1 % of the 50 mV residual limit.

Checked: `reports/energy.csv` (sha256_33267880c6b9369f). Every entry within tolerance.

## Gates

Each gate of the suite, its limit, the cases just past the limit on each side (the
outer one must fail, the inner one pass), the damaged copies it must catch, and the reason
each is caught (what the test asserts). Written beside the tests it names, not by a
command; every row is a test file under `tests/`.

| gate (test) | limit | just past / just inside | damaged copies | caught because |
|---|---|---|---|---|
| spec copy (test_01_spec) | byte-identical to ../shared/spec/spec.yaml | - | missing shared copy | the assertion names the missing path |
| rule table (test_02_rules) | every rule has kit and relaxed columns, relaxed >= kit, 5 nm grid | - | missing column, relaxed below kit, unknown layer, not a number, off grid | RuleTableError names the rule and the fault |
| words (test_06_words) | no file of the checkout says that a person did the work (SPEC.md, Definitions: Words): no finding of `ucharge/words.py` KINDS in its prose | each phrase of tests/cases/words/flagged.txt found as its kind and words; each near miss of clean.txt (V*I, I(VPWR), a time such as 1 us, MY, Web, four, the hand-written schematics) passes; identifiers and one-word strings pass | one phrase planted in one file of each kind read (Markdown, Python comment, docstring and f-string message, Tcl, Ruby, shell, Makefile, YAML, SPICE, Liberty, CSV) in a copy of the checkout; an untracked file; a missing file; no git checkout | the file, line, words and kind, the only finding |
| DRC, Magic drc(full) and KLayout deck (test_10_drc) | 0 error items on tap\|cell\|tap and the abutment array | met1 gap 5 nm under the kit rule fails, at the kit rule passes | one-error reports; missing report, fast style, no items section, malformed item | rule id per item: Magic `met1.2`, KLayout `m1.2`, and no other rule |
| relaxed-rule report (test_relaxed) | nothing drawn below the relaxed column | each kind 5 nm under relaxed listed, at relaxed not listed | gate-flush extension; unknown layer; report that did not run every rule | listed under its rule with its value |
| contacts per terminal (test_15_contacts) | at least min(spec.yaml template.contacts_per_terminal_min, room) cuts on every terminal (SPEC.md, Design rules); room by the relaxed column | drawn diff, tap, poly, li1/met1 and met1/met2 terminals and terminals bounded by a gate, n or p diffusion or another net's li1: one cut where two just fit fails alone (the rest passing), 5 nm shorter passes; two cuts pass; one cut where three fit fails, two pass | generator copies drawing one licon per tap tie, per eel_buf/eel_in p column, per input gate, on the PULSE bar, per inv_3v3 n terminal, one PULSE mcon, rail mcons every other site; the inputs of case c-contacts-room with their README's verdicts | the cell, the terminal's kind, net and box, its cuts and the cuts that fit |
| LVS, netgen (test_11_lvs) | "Circuits match uniquely." and no "Property errors were found."; each cell instantiated in the pin order of its Verilog and LEF | every device's W and L x1.011 / x0.989 fail, x1.009 / x0.991 pass (the kit setup's 1 %); the files of case c-lvs-tol with their README's verdicts | only contact removed, A/AB labels swapped, MNR1 drain cut, hvi removed (01v8), nsdm removed, Y renamed, strip without taps; every pair of ports swapped in a view's .subckt line (cell LVS, tap strip) | netgen's kind: circuits differ (first four, strip), property errors naming the device and property (W/L), pin mismatch (renamed); a port swap: pin mismatch or circuits differ with both ports named |
| XOR against the kit (test_xor) | no library cell equal to a kit cell on diff, poly and met1 (SPEC.md, CI check 7); li1 compared and its XOR area reported | diff, poly or met1 nicked by a 10 nm square passes | renamed kit cell in four orientations, moved copy, uncompared layers changed; li1 alone changed (nicked, a square outside the box, removed); the inputs of case c-xor-kit-copy with their README's verdicts | flagged with the kit cell's name and orientation |
| wait residual (test_sim_measure, test_sim_chain, test_sim_energy) | 50 mV | +51 / -51 mV fail, +49 / -49 mV pass, over the whole wait and over the early or late part of its last 10 %; the chains' residual and the routed rows' read the same files; a bump just before the last 10 % is no residual | - | the stage, rail and value over the limit |
| ECRL swing (test_sim_measure, test_sim_chain) | high rail >= 0.95 VDD, low rail <= 0.05 VDD over the middle half of every hold quarter | 3.134 V / 166 mV fail, 3.136 V / 164 mV pass, over the whole quarter and over the early or late part of the window; the files of case c-window-extremes with their README's verdicts | - | the stage, rail, side and level |
| settled level, reported (test_sim_measure) | max \|V\| over every PULSE plateau | -80 / +80 mV over the early or late part of the plateau read 80 mV; case c-window-extremes (its late bump lies in PULSE's fall: 0 mV) | - | the stage, rail and value |
| Verilog match (test_sim_verilog, test_sim_chain) | sign(Y-YB) with \|Y-YB\| >= VDD/2 at mid-hold | 1.7 V difference passes, 1.6 V fails | wrong bit in the model or the samples; model state not dual-rail | the (cycle, stage) of each mismatch |
| ngspice run (test_sim_session) | no singular matrix, timestep too small, error or failed operating point | - | each such log line; empty log; result file with no points, NaN or misnamed columns | SimError quotes the line |
| decks (test_sim_decks) | .lib section, .temp and supply of the corner | supply 3.2 / 3.4 V fail, 3.3 V passes | ss deck loading tt, ss deck at 25 C, clock above supply, no .lib | the differing condition |
| extraction (test_sim_extract) | R and C in every pex netlist, ss capacitance > tt | - | - | counts and totals |
| LEF (test_lef) | equals the regenerated view; pins on GDS pin shapes | one coordinate 5 nm off fails, unchanged copy passes | pin A moved by 5 nm and by a site | "differs from the regenerated view" and the pin named |
| Liberty regeneration (test_liberty_regen, test_liberty) | time max(1 %, 0.5 ps), other 1 % | times x1.011 / x0.989 fail, x1.009 / x0.991 pass; 0.6 ps fails, 0.4 ps passes; capacitance +1.1 / -1.1 % fail, +0.9 / -0.9 % pass | delay halved, index changed, setup_falling, pin removed | the entry path |
| independent bench (test_sim_independent, test_sim_arc_limit) | arcs max(5 %, 2 ps), constraints max(2 %, 2 ps), others max(5 %, 0.01 fF/fJ) | arc x1.051 / x0.949 fail, x1.049 / x0.951 pass; 2 ps floor +-2.1 ps fails, 1.9 ps passes | every entry of its type: factor 2 both ways, rise/fall swapped, sense swapped, min for max, setup/hold swapped, unknown entry | the finding names the entry; damages that change nothing beyond tolerance are listed in reports/independent.md |
| independent energy check (test_sim_energy_check) | every entry of every row of energy.csv (each chain at each frequency spec.yaml asks for, tt and ss) within max(3 %, 0.1 fJ), a residual max(3 %, 0.5 mV), function errors exactly | at every corner and frequency one entry 1.01 tolerances above or below fails alone, 0.99 stands (where the 3 % governs and where the 0.1 fJ floor does) | every entry of every row: figure doubled, clock and PULSE swapped, gross for net, 5 or 7 cells for 6, tt reported as ss; a row missing, unknown or repeated; columns, an empty cell; the case c-energy-check-250k (EEL tt 250 kHz clock energy and residual doubled); a steady current from time 0 integrated | the finding names the entry (chain, corner, frequency, column) |
| SDC read-back (test_sdc) | every figure equals spec.yaml phase_sdc | each figure just off fails: 0.001 ns, 0.0002 pF, one fanout, a port delay on another clock | clock missing | the figure's name |
| corner/RC pairs (test_sdc_corners) | equal to spec.yaml corners and rc | - | one pair off per kind, corner missing | the corner and key |
| phase rule (test_phase) | every gate on CK(k) fed from CK(k-1) or an input declared for k-1 | - | gate on the wrong phase, input for the wrong phase, undeclared input, PULSE on another phase, undriven input, output for another phase | the instance, its pin and both phases |
| routed block (test_block) | router, Magic and KLayout DRC 0, LVS match | - | schematic with one gate on another phase; every pair of ports on different row nets swapped in one cell's .subckt line | circuits differ, net mismatches exactly CK1, PULSE1, CK2, PULSE2; a port swap names the nets of both pins of an instance (a rail pair: the block's outputs, or a match where an even count of instances cancels) |
| STA (test_sta_gate, test_block) | slack >= 0, rise transition <= 8 ns, load <= 0.05 pF, fanout <= 4 | slack -0.001 ns fails, 0 passes; transition +0.001 ns fails; load +1e-6 pF fails, at the limit passes; fanout 5 fails, 4 passes | missing section, missing pin, untimed endpoint, OpenSTA limit looser than spec.yaml | the pin and figure; fall transition through UNMET.md |
| tools that did nothing (test_04_silent_tools) | every wrapper raises | - | magic, klayout, netgen, ngspice, openroad, sta, iverilog/vvp replaced by a silent exit 0; each ngspice wrapper started 100 times on case c-silent-ngspice and 20 times on each stand-in that ends early (an error and exit 1, a line that is no failure and exit 0, unanswered after reading, reading its input to the end), the pipe runner also writing to an ngspice already ended | the wrapper's reason (no report, printed nothing, no samples; ngspice ended, its exit status and last words), never another exception |
| unknown kit (test_03_nokit) | every kit-dependent entry point | - | PDK=nokit, PDK_ROOT without sky130A | NoKit with the word nokit |
| unmet list (test_00_unmet, test_12_area, test_liberty_limits, test_sta_gate, test_sim_energy) | a miss is excused only at the items its row names, each within 1 % (a time max(1 %, 0.5 ps)) of the value stated | a named item 1.01 % above or below its value fails, 0.99 % passes; one item just past its limit while the rest pass fails, naming it (every corner and frequency of the residuals and ratios, every stage and rail of a residual, each corner of fmax and of the block's fall) | a miss at an item the row does not name, a named item that passes or that the gate does not measure, a listed figure met everywhere, a malformed measured column, a malformed or twice-listed row; the sets of case c-unmet-items (`new_miss`, `worse_listed` fail, `landed` passes) | UnmetError names the key, the item and what the row would read |
| deliverables (test_00_deliverables) | every key of spec.yaml `deliverables` built and proven (ucharge/deliverables.py) or on UNMET.md, never both | - | an unbuilt key left off the list, a built key listed, an unknown key listed, a proof naming a test that does not exist, a cell without its LEF or its Liberty entry | the key and what it lacks |
| committed reports a run remakes (test_05_committed, tests/held.py in test_14_signoff, test_sim_chain, test_sim_independent, test_sim_energy, test_sim_energy_check, test_block; test_13_readme) | the committed file stands unless a word, a line or a count differs or a figure differs by more than 1 % of the larger plus one unit of its last printed digit; the files of one command are written together; a report made from a committed file names its digest; in CI every report a command writes is held by that rule to the text of the tests' own run of the command, and the README's ratio table to reports/energy.md | 200.000 -> 202.030 / 197.990 written, -> 201.990 / 198.030 stand; 0.42 -> 0.44 written, -> 0.43 stands; 98 -> 99 written, 187 -> 188 stands; one figure of twenty moved 1.2 % up or down, the rest by their last digit; against each run's text, its largest figure moved 2 % up or down fails, 0.5 % stands | each committed report with every figure moved by its last digit (stands) and its largest moved 2 % (written); the same figure doubled or halved against the run; a word, line or count changed; one file of two past; a missing file; the files of case c-stale-chain-report (a residual halved, a CK energy doubled) against the chain run; a README ratio moved by one unit; REPORT.md and liberty.md equal to what ucharge.report writes from the committed files, a line planted in or the loss of each report it gathers showing in it | the report, the line and both figures, or the words, named |
| stage runner (test_00_stages) | every stage has a test file, every file a stage; a stage runs only once every earlier stage has passed (pytest exit 0, nothing skipped, xfailed or xpassed) | planted stages that pytest runs: one failed test among passing ones in the first, each middle and the last stage; every stage passing runs all five | stage without a file, file in no stage; in the middle stage a collection error, a crash mid-run, exit 4 after a passing summary, one test skipped, xfailed or xpassed, a file with no test | the stage or file named; each later stage listed as not run with the stage that stopped it and proven unrun (no marker file), the failing stage's counts and reason, exit 1 |
