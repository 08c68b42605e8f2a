# eel_buf sizing

Re-run everything below with one command (about 3 minutes, two ngspice processes):

    PYTHONPATH=. .venv/bin/python -m ucharge.sim.sizing

It writes parameterised copies of `views/spice/eel_buf.spice` under `build/sim/sizing/`,
puts each in its own four-stage chain (the Use case 1 bench of `ucharge/sim/chain.py`:
25 MHz, PRBS7, 10 fF per rail, 4 warm-up + 16 measured cycles), runs all chains of a
corner in one ngspice process, both corners in parallel, and rewrites the table between
the markers below. All devices have L = 0.5 um (thick-oxide minimum).

## From the paper to SKY130 at 3.3 V

The paper (0.8 um CMOS, 1.5 V) uses PMOS 10/0.8, MN1/MN2 5/0.8 and MNR1/MNR2 2/0.8 um
with 10 fF on each output. Those widths are not a target in themselves; what they buy is:

1. **The rail tracks the ramp.** During evaluate and recover the high rail follows CK
   through one PMOS; the conduction loss is about (R_p C / T_ramp) C V^2, so R_p C must be
   small against the 10 ns ramp (25 MHz). The node is dominated by the 10 fF load.
2. **MN wins at the start of evaluate.** MN1 (gate at VDD, the previous stage holds)
   must pull YB down while MP1 (gate at Y = 0) already conducts from the rising CK;
   the pull-down needs a lower resistance than the PMOS.
3. **MNR empties the rail in wait.** The rail left at about |Vtp| after recover must
   reach CK's 0 V within the PULSE plateau (0.3 of a quarter, 3 ns at 25 MHz: spec.yaml's
   10 % guard and 10 % rise before it, its slow 40 % fall and 10 % guard after it).

With SKY130 g5v0d10v5 at 3.3 V (R_on table below): R_p of a 1.0 um PMOS is about
7.5 kohm, so R_p C for roughly 12 fF is about 0.1 ns, 1% of the ramp; a 0.65 um NMOS is
about 3.6 kohm, half the PMOS, so condition 2 holds with margin; MNR's R C is about
50 ps against a 3 ns plateau, so condition 3 holds by well over an order of magnitude. The
paper's widths scaled to L = 0.5 (6.25 / 3.1 / 1.25 um) would not fit the row and buy
nothing: the load, not the devices, sets the node. The row (4.07 um) allows
W_p <= 1.0 um and W_n <= 0.65 um, and MN and MNR share one diffusion strip, so
W_nr = W_n. 0.65 um is also the narrowest strip that takes two contacts side by side on
each terminal with the relaxed rules (2 x 0.17 licon + 0.19 space + 2 x 0.06 enclosure).

## Sweep

Residual: max |V| over the last 10% of every measured wait quarter, worst stage and
rail (gate 50 mV). Settled: max |V| over the PULSE-high plateau (it includes the end of
the discharge at the plateau's start). Swing: lowest high level reached in mid-hold.
Energy: net V*I integral of the CK (PULSE) sources over the measured cycles, per cycle
and stage. Off-row points show trends only. The PULSE energy is a small net of large
exchanges and depends on the step: at the 12.5 ps used here it reads a few percent high
(first point, tt, measured under the earlier 10 % PULSE edges: 0.441 fJ; 0.422 fJ at 5 ps),
alike for every point, so the ranking holds.

<!-- sweep: begin -->
| corner | R_on N W=0.42 kohm | R_on N W=0.65 kohm | R_on P W=0.5 kohm | R_on P W=1.0 kohm |
|---|---|---|---|---|
| tt_025C_3v30 | 5.33 | 3.53 | 14.76 | 7.41 |
| ss_100C_3v30 | 7.51 | 4.89 | 19.57 | 9.48 |

| corner | W_p | W_n | W_nr | row | residual mV (worst) | settled mV | swing V | CK fJ/cycle/stage | PULSE fJ/cycle/stage |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_3v30 | 1.0 | 0.65 | 0.65 | yes | 39.8 | 7.1 | 3.300 | 34.23 | 0.414 |
| tt_025C_3v30 | 1.0 | 0.55 | 0.55 | yes | 34.9 | 7.5 | 3.300 | 33.34 | 0.360 |
| tt_025C_3v30 | 1.0 | 0.42 | 0.42 | yes, **schematic** | 28.3 | 9.7 | 3.300 | 32.21 | 0.290 |
| tt_025C_3v30 | 0.75 | 0.65 | 0.65 | yes | 40.1 | 7.1 | 3.300 | 36.61 | 0.476 |
| tt_025C_3v30 | 0.75 | 0.42 | 0.42 | yes | 28.5 | 9.7 | 3.300 | 34.41 | 0.337 |
| tt_025C_3v30 | 0.5 | 0.42 | 0.42 | yes | 28.7 | 9.8 | 3.300 | 38.98 | 0.392 |
| tt_025C_3v30 | 1.0 | 0.65 | 0.42 | off-row | 28.4 | 10.7 | 3.300 | 33.37 | 0.293 |
| tt_025C_3v30 | 2.0 | 1.0 | 1.0 | off-row | 54.1 | 6.8 | 3.300 | 33.62 | 0.442 |
| ss_100C_3v30 | 1.0 | 0.65 | 0.65 | yes | 41.2 | 12.0 | 3.300 | 35.30 | 0.436 |
| ss_100C_3v30 | 1.0 | 0.55 | 0.55 | yes | 36.6 | 15.6 | 3.300 | 34.41 | 0.382 |
| ss_100C_3v30 | 1.0 | 0.42 | 0.42 | yes, **schematic** | 30.3 | 29.4 | 3.300 | 33.28 | 0.310 |
| ss_100C_3v30 | 0.75 | 0.65 | 0.65 | yes | 41.4 | 12.0 | 3.300 | 38.49 | 0.505 |
| ss_100C_3v30 | 0.75 | 0.42 | 0.42 | yes | 30.5 | 30.3 | 3.300 | 36.23 | 0.364 |
| ss_100C_3v30 | 0.5 | 0.42 | 0.42 | yes | 30.7 | 32.5 | 3.300 | 42.33 | 0.432 |
| ss_100C_3v30 | 1.0 | 0.65 | 0.42 | off-row | 30.6 | 33.1 | 3.300 | 34.44 | 0.315 |
| ss_100C_3v30 | 2.0 | 1.0 | 1.0 | off-row | 54.5 | 9.4 | 3.300 | 33.88 | 0.426 |
<!-- sweep: end -->

## What the sweep says

- **W_p:** CK energy falls as W_p grows (0.5 -> 0.75 -> 1.0 um); doubling beyond the row
  gains little. W_p = 1.0 um, the row maximum, is the lowest-energy choice in the row.
- **W_n = W_nr:** a narrower strip costs less CK and PULSE energy (less gate load on the
  previous stage, smaller junctions) and the swing stays full and the logic correct at
  both corners down to 0.42 um.
- **Residual:** it is set by W_nr alone (the off-row point W_n = 0.65, W_nr = 0.42 has the
  residual of W_n = W_nr = 0.42) and grows with it: when PULSE falls, MNR's channel
  charge and gate-drain overlap push the rail that is floating in wait (the one whose
  pull-down input is low) negative, and nothing restores it before the next evaluate.
  The settled figure is the max over the whole PULSE plateau, its start included while
  MNR still empties the rail; at 0.65 um it is 7-12 mV, well under the residual, so the
  residual is injection after PULSE falls, not incomplete discharge.

## The chosen point

The schematic (its row is marked in the table) uses **W_p = 1.0 um** and
**W_n = W_nr = 0.42 um** (L = 0.5 um):

- W_p = 1.0 um is the row maximum and the lowest-energy PMOS in the row.
- W_n = W_nr = 0.42 um, the narrowest device in the sweep, gives the lowest residual
  in the row (28.3 mV tt, 30.3 mV ss against 50 mV) and the lowest CK and PULSE energy,
  with full swing and correct logic at both corners (conditions 2 and 3 above still
  hold: R_on of 0.42 um NMOS is below the 1.0 um PMOS's at both corners). Its cost is one
  contact per MN/MNR terminal: a 0.42 um strip has no room for two (the spec asks for two
  only where a terminal has room).
- With the specification's slow PULSE fall the wider points meet the residual on the
  schematic too: W_n = W_nr = 0.65 um (two contacts per terminal) reads 39.8 mV tt and
  41.2 mV ss, 0.55 um 34.9 / 36.6 mV. They cost more CK and PULSE energy and keep a
  third of the margin or less; under the PULSE edges of an earlier draft (10 % of a
  quarter each way) 0.65 um failed at both corners (54.5 mV tt, 58.8 mV ss), and this
  point was chosen then. Keeping W_n = 0.65 with W_nr = 0.42 reads like 0.42 um, but
  needs a notched strip that the row template does not have.

The margin is 19.7 mV at ss on the schematic and less on the Magic-extracted layout
(`python -m ucharge.sim.chain --extracted`, reports/chain.md: 34.4 mV worst at ss when
this was written), because the layout adds wiring coupling from PULSE to the rails, which
couples the same PULSE fall onto the floating rail; routed rows add more (reports/energy.md).
Keeping the PULSE wire away from Y and YB (or shielding it) is part of the sizing.
