# Figures not yet met

The one list of figures the library does not meet yet. CI prints it on every run; no
release is cut while it holds a row. Each gate consults this list by key: a figure that
misses fails CI unless its row is here, and a listed figure that passes fails CI until its
row is removed (ucharge/unmet.py).

| key | figure | limit | measured | where |
|---|---|---|---|---|
| `eel_fall_transition` | eel_buf Y/YB fall_transition (return to zero, 80-20 %): the rail follows CK down only to about 1 V and PULSE finishes the fall in the wait quarter | phase_sdc max_transition 8.0 ns | 8.76-9.39 ns tt, 8.77-9.39 ns ss | views/lib, block STA (max slew) |
| `eel_buf_sites_max` | eel_buf width in placement sites (spec.yaml targets; the kit's thick-oxide six-transistor and2_1 takes 7) | 7 sites | 9 sites (4.32 x 4.07 um, 17.58 um2) | cells: tests/test_12_area.py |
