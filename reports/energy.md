# Use case 1: energy of the routed chains

Written by `python -m ucharge.sim.energy_bench` (`make all`, step `energy`); SPEC.md "Definitions: Energy" defines every figure. The CSV beside it is `reports/energy.csv`.

## Chains, data, loads, netlists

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

## How the energies are counted

In a routed row every cell of phase k hangs on the one CK(k) and PULSE(k) track, and every cell on the one VPWR rail, so a row's energy cannot be split by cell: **every figure per stage is the row's sources' total over the measured cycles, divided by the cycles and by the cells on those sources** (6 in the EEL row: eel_in, four counted stages, the dummy; 6 in the ECRL row; 6 inverters in the static row). So the driver's and the dummy's energy is spread over the six, as in both kinds of row alike.

- e_clock: net integral of V*I of the four CK sources over each source's measured cycles (from its evaluate start of cycle 4 to that of cycle 20); charge returned counts back.
- e_pulse: the same for the four PULSE sources (PULSE driven by an adiabatic trapezoid source).
- e_pulse_square: VDD times the charge the PULSE sources push out while a CMOS square driver's pull-up would drive them, from the start of each rise to the start of each fall (returned charge not counted). Charge a PULSE source delivers at 0 V while a neighbouring track falls would come from VGND through a driver's pull-down and costs VDD nothing; counted over whole cycles it would add the figure in the "whole cycle" column below.
- e_dc: net integral of V*I of VPWR: the static row's whole energy, over [3.75 T, 19.75 T] (D's 16 measured edges at c*T and the chain's answer inside); in the power-clocked rows (n-well bias and eel_in's inner inverter) over [4 T, 20 T]. Not in the ratios (SPEC.md: adiabatic energy is clock plus PULSE).
- At a breakpoint of any source ngspice's sample is the current just before its jump: the step that starts there is integrated with its end value (energy.integral_corners).

## Energy per stage and cycle (fJ)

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

## Ratios to the static chain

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

## Crossover frequencies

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

## Per source (fJ per cycle, the row's totals)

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

## Wait residual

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

## Physical cross-checks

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

## Time step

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

## Pictures

`make all` draws into build/report/: `eel_cycle.png` (one measured cycle of the EEL row at tt 25 MHz: CK0..3, PULSE0..3, Y/YB of every stage, the 50 mV band in wait), `ecrl_vs_eel.png` (the ECRL row's rails beside EEL's), `energy_vs_frequency.png` (also docs/img/, drawn from the sweep's curves as committed in `reports/energy_sweep.csv`), `residual_vs_frequency.png`.
