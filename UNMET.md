# Figures not yet met

The one list of figures the library does not meet yet. CI prints it on every run; no
release is cut while it holds a row. Each gate consults this list by key: a figure that
misses fails CI unless its row is here, and a listed figure that passes fails CI until its
row is removed (ucharge/unmet.py).

| key | figure | limit | measured | where |
|---|---|---|---|---|
| `eel_fall_transition` | Y/YB fall_transition of the EEL outputs, eel_buf and eel_in (return to zero, 80-20 %): the rail follows CK down only to about 1 V and PULSE finishes the fall in the wait quarter | phase_sdc max_transition 8.0 ns | eel_buf 8.76-10.18 ns tt, 8.77-10.17 ns ss; eel_in 8.85-10.23 ns tt, 8.87-10.24 ns ss (tables over CK transition 4.8-7.5 ns) | views/lib, block STA (max slew) |
| `eel_buf_sites_max` | eel_buf width in placement sites (spec.yaml targets; the kit's thick-oxide six-transistor and2_1 takes 7) | 7 sites | 9 sites (4.32 x 4.07 um, 17.58 um2) | cells: tests/test_12_area.py |
