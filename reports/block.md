# Routed block uc1_block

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
