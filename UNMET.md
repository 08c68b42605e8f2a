# Figures not yet met

The one list of figures the library does not meet yet. CI prints it on every run; no
release is cut while it holds a row. Each gate consults this list by key: a figure that
misses fails CI unless its row is here, and a listed figure that passes fails CI until its
row is removed (ucharge/unmet.py).

| key | figure | limit | measured | where |
|---|---|---|---|---|
| `eel_fall_transition` | Y/YB fall_transition of the EEL outputs, eel_buf and eel_in (return to zero, 80-20 %): the rail follows CK down only to about 1 V and PULSE finishes the fall in the wait quarter | phase_sdc max_transition 8.0 ns | eel_buf 8.76-10.18 ns tt, 8.77-10.17 ns ss; eel_in 8.85-10.23 ns tt, 8.87-10.24 ns ss (tables over CK transition 4.8-7.5 ns) | views/lib, block STA (max slew) |
| `eel_buf_sites_max` | eel_buf width in placement sites (spec.yaml targets; the kit's thick-oxide six-transistor and2_1 takes 7) | 7 sites | 9 sites (4.32 x 4.07 um, 17.58 um2) | cells: tests/test_12_area.py |
| `energy_ratio_eel_adiabatic_to_static` | EEL chain energy per stage and cycle, CK and PULSE both from adiabatic sources (net), over the static inv_3v3 chain's: routed, extracted rows of use case 1 (spec.yaml targets) | 0.75 at 25 MHz, 0.40 at 250 kHz (tt and ss) | tt 0.98 (25 MHz), 0.44 (250 kHz); ss 1.08, 0.42 | reports/energy.md, tests/test_sim_energy.py |
| `energy_ratio_eel_to_static` | the same with PULSE as it is driven: VDD x the charge a square driver's pull-up gives the PULSE nets (pins and four cells' worth of track per stage, about 11-15 fF) | 0.80 at 25 MHz, 0.45 at 250 kHz (tt and ss) | tt 3.76 (25 MHz), 3.20 (250 kHz); ss 4.46, 3.75 | reports/energy.md, tests/test_sim_energy.py |
| `residual_fmax_hz` | highest sweep frequency up to which every counted output of the routed EEL chain keeps the 50 mV wait residual (spec.yaml targets) | 50 MHz at tt and ss | tt 25 MHz (57.1 mV at 50 MHz); ss 2.5 MHz (60.3 mV at 25 MHz) | reports/energy.md, tests/test_sim_energy.py |
| `eel_chain_wait_residual` | wait residual of the counted stages of the routed EEL row (acceptance, 50 mV): every Y -> next A hop is routed on met1 under PULSE2; stage 2's runs under its own PULSE track, which couples PULSE2's fall into the floating rail after MNR lets go; stage 3's Y, not under its own track, also misses at ss (a lone eel_buf chain already reaches 48.5 mV at ss) | 50 mV at 25 MHz and 250 kHz, tt and ss | ss 25 MHz 60.3 mV (stage 2 Y), 55.9 mV (stage 3 Y); tt 25 MHz 44.8 mV; 250 kHz 18.8 mV tt, 21.6 mV ss | reports/energy.md, tests/test_sim_energy.py |
| `eel_in_row_wait_residual` | wait residual of eel_in's rails in the routed EEL row: they carry only stage 0's inputs and wire (4-6 fF, no 10 fF load), so PULSE3's fall leaves about twice the voltage (eel_in alone with 10 fF: 41.5 mV tt, 47.1 mV ss at 25 MHz) | 50 mV at 25 MHz and 250 kHz, tt and ss | tt 91.2 mV at 25 MHz (46.2 mV at 250 kHz); ss 101.8 mV at 25 MHz (44.2 mV at 250 kHz) | reports/energy.md, tests/test_sim_energy.py |
