# Cell sign-off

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
