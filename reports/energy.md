# Use case 1: energy of the routed chains

Written by `python -m ucharge.sim.energy_bench` (`make all`, step `energy`); SPEC.md "Definitions: Energy" defines every figure. The CSV beside it is `reports/energy.csv`.

## Chains, data, loads, netlists

- eel: `uc1_eel_chain`, one row of 28.80 um: tap | eel_in (CK3) | eel_buf (CK0) | eel_buf (CK1) | eel_buf (CK2) | eel_buf (CK3) | eel_buf (CK0) | tap.
- ecrl: `uc1_ecrl_chain`, one row of 21.60 um: tap | eel_in (CK3) | ecrl_buf (CK0) | ecrl_buf (CK1) | ecrl_buf (CK2) | ecrl_buf (CK3) | ecrl_buf (CK0) | tap.
- static: `uc1_static_chain`, one row of 13.44 um: tap | inv_3v3 | inv_3v3 | inv_3v3 | inv_3v3 | inv_3v3 | inv_3v3 | tap.

- Sizing (W/L um): eel_buf MP1 p 1.0/0.5, MP2 p 1.0/0.5, MN1 n 0.42/0.5, MN2 n 0.42/0.5, MNR1 n 0.42/0.5, MNR2 n 0.42/0.5; ecrl_buf is eel_buf without MNR1/MNR2; the static reference inv_3v3 MP p 1.0/0.5, MN n 0.42/0.5, the inverter whose PMOS and NMOS are eel_buf's MP and MN.
- Data: PRBS7 (x^7+x^6+1, seed 0x5b, msb first) on the block input D, a static level with 100 ps edges at every frequency: bit c from c*T + 2.5*T/4 in the power-clocked rows (the middle of CK3's wait quarter, before eel_in evaluates), from c*T in the static row. Bits 0-19: 10110111101100011010. 4 warm-up and 16 measured cycles; counted stage s carries bit c-1 in cycle c.
- Loads: 10 fF from every counted output rail (y0..y3, yb0..yb3) and the dummy's (y4, yb4) to VGND; the driver's rails (yd, ybd) carry only stage 0's inputs and their wire.
- Sources: CK0..3 trapezoids of equal quarters (evaluate, hold, recover, wait), CK(k+1) a quarter after CK(k); PULSE(k) in CK(k)'s wait quarter (10 % guard, 10 % edges); VPWR 3.3 V DC. The static row's eight tracks are tied to 0 V.
- Netlists: each routed block's merged GDS extracted whole by Magic, flat, with R and C at the corner's extract style (flow.energy_blocks; no floating node, every clock pin on its track):
  - eel tt: `energy/blocks/eel/pex/tt_025C_3v30/uc1_eel_chain.pex.spice` (38 devices, 549 R, 476 C, 166.2 fF)
  - eel ss: `energy/blocks/eel/pex/ss_100C_3v30/uc1_eel_chain.pex.spice` (38 devices, 549 R, 476 C, 216.4 fF)
  - ecrl tt: `energy/blocks/ecrl/pex/tt_025C_3v30/uc1_ecrl_chain.pex.spice` (28 devices, 409 R, 395 C, 128.3 fF)
  - ecrl ss: `energy/blocks/ecrl/pex/ss_100C_3v30/uc1_ecrl_chain.pex.spice` (28 devices, 409 R, 395 C, 168.7 fF)
  - static tt: `energy/blocks/static/pex/tt_025C_3v30/uc1_static_chain.pex.spice` (12 devices, 219 R, 210 C, 56.5 fF)
  - static ss: `energy/blocks/static/pex/ss_100C_3v30/uc1_static_chain.pex.spice` (12 devices, 219 R, 210 C, 69.4 fF)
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
| eel | tt | 250 kHz | 16.19 | 3.65 | 129.02 | 171.59 | 1.84 | 30.70 | 18.8 | 0 |
| eel | tt | 2.5 MHz | 21.51 | 3.73 | 129.04 | 171.56 | 1.72 | 35.70 | 25.2 | 0 |
| eel | tt | 25 MHz | 39.99 | 4.02 | 129.09 | 171.52 | 1.71 | 51.94 | 44.8 | 0 |
| eel | tt | 50 MHz | 54.27 | 4.22 | 129.10 | 171.47 | 1.71 | 64.15 | 57.1 | 0 |
| eel | tt | 100 MHz | 78.17 | 4.52 | 129.15 | 171.31 | 1.71 | 84.41 | 70.7 | 0 |
| eel | ss | 250 kHz | 16.08 | 4.55 | 166.03 | 220.70 | 2.01 | 31.11 | 21.6 | 0 |
| eel | ss | 2.5 MHz | 21.91 | 4.64 | 166.01 | 220.66 | 1.87 | 36.42 | 31.8 | 0 |
| eel | ss | 25 MHz | 46.55 | 5.02 | 166.05 | 220.65 | 1.86 | 56.63 | 60.3 | 0 |
| eel | ss | 50 MHz | 66.38 | 5.28 | 166.10 | 220.59 | 1.86 | 72.34 | 75.7 | 0 |
| eel | ss | 100 MHz | 99.47 | 5.72 | 166.17 | 220.55 | 1.86 | 98.44 | 90.7 | 0 |
| ecrl | tt | 250 kHz | 31.39 | 2.84 | 77.82 | 104.79 | 1.90 | 30.70 | 1033.5 | 0 |
| ecrl | tt | 25 MHz | 35.54 | 2.91 | 77.81 | 104.68 | 1.79 | 51.94 | 1207.0 | 0 |
| ecrl | ss | 250 kHz | 18.62 | 3.37 | 101.13 | 134.35 | 2.12 | 31.11 | 949.3 | 0 |
| ecrl | ss | 25 MHz | 42.35 | 3.48 | 101.13 | 134.18 | 1.98 | 56.63 | 1157.7 | 0 |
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
| tt | 25 MHz | 0.98 | 3.76 | 0.86 | 0.89 |
| tt | 250 kHz | 0.44 | 3.20 | 0.75 | 0.36 |
| ss | 25 MHz | 1.08 | 4.46 | 0.96 | 0.98 |
| ss | 250 kHz | 0.42 | 3.75 | 0.45 | 0.33 |

Targets (spec.yaml `targets`): EEL adiabatic / static at most 0.75 at 25 MHz, 0.4 at 250 kHz; EEL with PULSE as driven / static at most 0.8 at 25 MHz, 0.45 at 250 kHz.

- `energy_ratio_eel_adiabatic_to_static`: missed (UNMET.md): tt 25 MHz 0.98; tt 250 kHz 0.44; ss 25 MHz 1.08; ss 250 kHz 0.42
- `energy_ratio_eel_to_static`: missed (UNMET.md): tt 25 MHz 3.76; tt 250 kHz 3.20; ss 25 MHz 4.46; ss 250 kHz 3.75
- `residual_fmax_hz`: missed (UNMET.md): tt 25 MHz; ss 2.5 MHz
- `eel_chain_wait_residual`: missed (UNMET.md): tt 25 MHz 44.8 mV; tt 250 kHz 18.8 mV; ss 25 MHz 60.3 mV; ss 250 kHz 21.6 mV
- `eel_in_row_wait_residual`: missed (UNMET.md): tt 25 MHz 91.2 mV; tt 250 kHz 46.2 mV; ss 25 MHz 101.8 mV; ss 250 kHz 44.2 mV

## Crossover frequencies

Where an EEL curve crosses the static chain's over the sweep (interpolated in log f between sweep points); "none" where it does not cross between 250 kHz and 100 MHz.

| corner | curve | crosses static at | below static at |
|---|---|---|---|
| tt | EEL clock only | 31.8 MHz | 250 kHz, 2.5 MHz, 25 MHz |
| tt | EEL adiabatic (clock + PULSE net) | 26.2 MHz | 250 kHz, 2.5 MHz, 25 MHz |
| tt | EEL clock + PULSE square | none | none |
| ss | EEL clock only | 26 MHz | 250 kHz, 2.5 MHz, 25 MHz |
| ss | EEL adiabatic (clock + PULSE net) | 17.6 MHz | 250 kHz, 2.5 MHz |
| ss | EEL clock + PULSE square | none | none |

Energy per stage and cycle over the sweep (fJ):

| corner | frequency | EEL clock | EEL adiabatic | EEL clock + PULSE square | static | EEL residual mV (stages) | eel_in residual mV (row) |
|---|---|---|---|---|---|---|---|
| tt | 250 kHz | 16.19 | 19.85 | 145.21 | 45.45 | 18.8 | 46.2 |
| tt | 2.5 MHz | 21.51 | 25.24 | 150.55 | 45.38 | 25.2 | 60.4 |
| tt | 25 MHz | 39.99 | 44.00 | 169.07 | 44.96 | 44.8 | 91.2 |
| tt | 50 MHz | 54.27 | 58.48 | 183.36 | 44.93 | 57.1 | 110.3 |
| tt | 100 MHz | 78.17 | 82.68 | 207.31 | 44.93 | 70.7 | 138.0 |
| ss | 250 kHz | 16.08 | 20.63 | 182.11 | 48.57 | 21.6 | 44.2 |
| ss | 2.5 MHz | 21.91 | 26.54 | 187.92 | 48.32 | 31.8 | 61.7 |
| ss | 25 MHz | 46.55 | 51.57 | 212.60 | 47.66 | 60.3 | 101.8 |
| ss | 50 MHz | 66.38 | 71.66 | 232.48 | 47.64 | 75.7 | 126.7 |
| ss | 100 MHz | 99.47 | 105.19 | 265.64 | 47.64 | 90.7 | 158.3 |

## Per source (fJ per cycle, the row's totals)

The eight tracks couple, so energy moves between the CK and PULSE sources and from stage to stage: a single source's figure depends on its neighbours (CK3 and PULSE3 also carry eel_in, CK0 and PULSE0 the dummy). Only the sums above are compared.

| chain | corner | frequency | CK0 | CK1 | CK2 | CK3 | PULSE0 | PULSE1 | PULSE2 | PULSE3 | PULSE0 fC | PULSE1 fC | PULSE2 fC | PULSE3 fC | VPWR |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| eel | tt | 250 kHz | -10.41 | 24.82 | 21.49 | 61.26 | -0.63 | -0.60 | 0.27 | 22.87 | 49.5 | 54.9 | 56.2 | 73.9 | 11.01 |
| eel | tt | 25 MHz | 38.40 | 53.75 | 50.44 | 97.32 | -0.00 | -0.21 | 0.64 | 23.67 | 49.6 | 55.0 | 56.3 | 73.9 | 10.26 |
| eel | ss | 250 kHz | -18.91 | 27.02 | 21.44 | 66.94 | -0.57 | -0.93 | 1.04 | 27.74 | 62.4 | 70.3 | 74.9 | 94.3 | 12.08 |
| eel | ss | 25 MHz | 41.52 | 63.90 | 58.82 | 115.05 | 0.15 | -0.43 | 1.54 | 28.87 | 62.4 | 70.3 | 74.9 | 94.3 | 11.16 |
| ecrl | tt | 250 kHz | 39.21 | 39.40 | 40.76 | 68.99 | -0.81 | -0.01 | 0.48 | 17.36 | 23.3 | 34.1 | 34.2 | 49.9 | 11.39 |
| ecrl | tt | 25 MHz | 48.93 | 44.74 | 39.94 | 79.65 | -0.79 | -0.02 | 0.47 | 17.79 | 23.3 | 34.1 | 34.2 | 49.9 | 10.75 |
| ecrl | ss | 250 kHz | -2.86 | 28.09 | 24.46 | 62.05 | -1.71 | -0.04 | 1.12 | 20.85 | 31.1 | 44.8 | 45.0 | 62.9 | 12.73 |
| ecrl | ss | 25 MHz | 52.47 | 55.68 | 48.02 | 97.94 | -1.68 | -0.03 | 1.08 | 21.51 | 31.1 | 44.8 | 45.0 | 62.9 | 11.87 |

eel_in alone (fJ per cycle):

| corner | frequency | CK | PULSE net | PULSE square | VPWR | e_driver |
|---|---|---|---|---|---|---|
| tt | 250 kHz | 20.10 | 0.20 | 64.25 | 10.39 | 30.70 |
| tt | 2.5 MHz | 25.14 | 0.32 | 64.31 | 10.24 | 35.70 |
| tt | 25 MHz | 41.02 | 0.69 | 64.37 | 10.23 | 51.94 |
| tt | 50 MHz | 53.00 | 0.93 | 64.40 | 10.23 | 64.15 |
| tt | 100 MHz | 73.03 | 1.16 | 64.43 | 10.22 | 84.41 |
| ss | 250 kHz | 19.43 | 0.20 | 80.13 | 11.48 | 31.11 |
| ss | 2.5 MHz | 24.94 | 0.34 | 80.20 | 11.14 | 36.42 |
| ss | 25 MHz | 44.71 | 0.81 | 80.28 | 11.11 | 56.63 |
| ss | 50 MHz | 60.18 | 1.04 | 80.31 | 11.11 | 72.34 |
| ss | 100 MHz | 86.08 | 1.26 | 80.35 | 11.10 | 98.44 |

## Wait residual

Max |V| over the last 10 % of every measured wait quarter (after PULSE has fallen), mV. The gate is 50 mV on the counted EEL stages (CSV `residual_mv`); the driver's rails in the row are gated apart (eel_in_row_wait_residual); the dummy is reported; ECRL is reported, not gated (its rails float near |Vtp| in wait).

| chain | corner | frequency | driver yd/ybd Y / YB | stage 0 Y / YB | stage 1 Y / YB | stage 2 Y / YB | stage 3 Y / YB | dummy Y / YB |
|---|---|---|---|---|---|---|---|---|
| eel | tt | 25 MHz | 91.2 / 70.1 | 37.9 / 32.8 | 39.9 / 36.3 | 44.8 / 41.6 | 44.0 / 36.3 | 39.5 / 40.0 |
| eel | tt | 250 kHz | 46.2 / 34.5 | 14.9 / 12.4 | 15.9 / 14.5 | 18.2 / 18.8 | 18.2 / 14.1 | 16.0 / 16.3 |
| eel | ss | 25 MHz | 101.8 / 74.8 | 42.6 / 36.5 | 46.0 / 41.1 | 60.3 / 45.7 | 55.9 / 40.5 | 44.8 / 45.3 |
| eel | ss | 250 kHz | 44.2 / 32.0 | 14.3 / 11.6 | 15.6 / 14.1 | 21.6 / 17.6 | 20.4 / 13.3 | 15.4 / 15.7 |
| ecrl | tt | 25 MHz | 79.7 / 71.2 | 987.2 / 991.9 | 1200.0 / 1204.8 | 1202.5 / 1181.3 | 1207.0 / 1201.8 | 1207.6 / 1208.6 |
| ecrl | tt | 250 kHz | 39.0 / 34.5 | 826.9 / 838.4 | 1027.2 / 1029.4 | 1029.5 / 1003.4 | 1033.5 / 1025.9 | 1036.4 / 1037.4 |
| ecrl | ss | 25 MHz | 82.0 / 74.4 | 944.8 / 947.1 | 1140.2 / 1157.6 | 1149.2 / 1131.2 | 1157.7 / 1150.9 | 1157.5 / 1162.4 |
| ecrl | ss | 250 kHz | 33.2 / 29.6 | 780.6 / 799.5 | 933.8 / 947.2 | 942.1 / 916.8 | 949.3 / 939.2 | 951.1 / 956.5 |

- Residual fmax at tt (every counted EEL output within 50 mV at every sweep frequency up to it): 25 MHz (target 50 MHz).
- Residual fmax at ss (every counted EEL output within 50 mV at every sweep frequency up to it): 2.5 MHz (target 50 MHz).
- Worst counted output at tt 25 MHz: stage 2 Y, 44.8 mV.
- Worst counted output at tt 250 kHz: stage 2 YB, 18.8 mV.
- Worst counted output at ss 25 MHz: stage 2 Y, 60.3 mV.
- Worst counted output at ss 250 kHz: stage 2 Y, 21.6 mV.
- Routed wires under a PULSE track (met1 at a track's height, routed.def): y0 under PULSE2 1.92 um; y1 under PULSE2 1.92 um; y2 under PULSE2 1.92 um; y3 under PULSE2 1.92 um; yd under PULSE2 2.88 um. Under its own stage's PULSE track: y2 (s2 on PULSE2: 1.92 um): PULSE's fall couples into that floating rail after MNR has let go.
- eel_in's rails in the row carry stage 0's inputs and their wire (yd 4.01 fF, ybd 5.79 fF of extracted wiring at tt), not the bench's 10 fF, so the same charge from PULSE3's fall leaves a larger voltage. eel_in alone with 10 fF per rail: tt 25 MHz 41.5 mV, tt 250 kHz 17.1 mV, ss 25 MHz 47.1 mV, ss 250 kHz 16.5 mV.

## Physical cross-checks

PULSE square energy against the capacitance the PULSE sources charge (fF, whole row; at 25 MHz): the cells' PULSE pins (Liberty, which holds each cell's pin wiring, its own track segment and the MNR gates) plus the tracks' wiring beyond them (each phase's track runs over the whole row, so over every cell of the other phases, the taps and the via drops); equally, the block's extracted PULSE wiring plus the MNR gates (Liberty less the pin wiring of the cell's own extraction). Expected = VDD^2 x total / cells. Tolerance 10%.

| chain | corner | cells on PULSE | pins (Liberty) | tracks' wiring | total | extracted PULSE wiring | MNR gates | expected fJ | e_pulse_square fJ | off |
|---|---|---|---|---|---|---|---|---|---|---|
| eel | tt | 6 | 28.85 | 39.94 | 68.79 | 60.57 | 8.21 | 124.85 | 129.09 | +3.4 % |
| eel | ss | 6 | 36.60 | 52.01 | 88.61 | 80.55 | 8.06 | 160.83 | 166.05 | +3.3 % |
| ecrl | tt | 1 | 5.21 | 35.93 | 41.14 | 39.73 | 1.42 | 74.68 | 77.81 | +4.2 % |
| ecrl | ss | 1 | 6.47 | 47.09 | 53.56 | 52.17 | 1.39 | 97.22 | 101.13 | +4.0 % |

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
| tt | 16.19 | 39.99 |
| ss | 16.08 | 46.55 |

## Time step

Every CSV figure at tt with half the maximum step (a quarter / 800) in a process of its own: the largest move is 0.43 % (limit 1%).

| chain | frequency | figure | step | half step | moved |
|---|---|---|---|---|---|
| ecrl | 250 kHz | e_clock_fj | 31.393 | 31.504 | 0.35 % |
| ecrl | 250 kHz | e_pulse_fj | 2.837 | 2.836 | 0.03 % |
| ecrl | 250 kHz | e_pulse_square_fj | 77.822 | 77.818 | 0.00 % |
| ecrl | 250 kHz | e_dc_fj | 1.898 | 1.904 | 0.35 % |
| ecrl | 250 kHz | e_driver_fj | 30.699 | 30.713 | 0.05 % |
| ecrl | 250 kHz | residual_mv | 1033.495 | 1033.497 | 0.00 % |
| ecrl | 25 MHz | e_clock_fj | 35.543 | 35.566 | 0.06 % |
| ecrl | 25 MHz | e_pulse_fj | 2.907 | 2.908 | 0.00 % |
| ecrl | 25 MHz | e_pulse_square_fj | 77.813 | 77.812 | 0.00 % |
| ecrl | 25 MHz | e_dc_fj | 1.792 | 1.791 | 0.02 % |
| ecrl | 25 MHz | e_driver_fj | 51.942 | 51.962 | 0.04 % |
| ecrl | 25 MHz | residual_mv | 1206.980 | 1206.981 | 0.00 % |
| eel | 250 kHz | e_clock_fj | 16.193 | 16.224 | 0.19 % |
| eel | 250 kHz | e_pulse_fj | 3.652 | 3.652 | 0.00 % |
| eel | 250 kHz | e_pulse_square_fj | 129.017 | 129.016 | 0.00 % |
| eel | 250 kHz | e_dc_fj | 1.835 | 1.828 | 0.38 % |
| eel | 250 kHz | e_driver_fj | 30.699 | 30.713 | 0.05 % |
| eel | 250 kHz | residual_mv | 18.782 | 18.863 | 0.43 % |
| eel | 25 MHz | e_clock_fj | 39.986 | 40.010 | 0.06 % |
| eel | 25 MHz | e_pulse_fj | 4.017 | 4.019 | 0.05 % |
| eel | 25 MHz | e_pulse_square_fj | 129.086 | 129.080 | 0.00 % |
| eel | 25 MHz | e_dc_fj | 1.710 | 1.709 | 0.02 % |
| eel | 25 MHz | e_driver_fj | 51.942 | 51.962 | 0.04 % |
| eel | 25 MHz | residual_mv | 44.790 | 44.807 | 0.04 % |
| static | 250 kHz | e_dc_fj | 45.446 | 45.439 | 0.02 % |
| static | 25 MHz | e_dc_fj | 44.964 | 44.934 | 0.07 % |

## Pictures

`make all` draws into build/report/: `eel_cycle.png` (one measured cycle of the EEL row at tt 25 MHz: CK0..3, PULSE0..3, Y/YB of every stage, the 50 mV band in wait), `ecrl_vs_eel.png` (the ECRL row's rails beside EEL's), `energy_vs_frequency.png` (also docs/img/, drawn from the sweep's curves as committed in `reports/energy_sweep.csv`), `residual_vs_frequency.png`.
