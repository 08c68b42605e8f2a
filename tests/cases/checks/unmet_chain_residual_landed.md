# UNMET.md's figure row for the routed EEL row's wait residual, as it stood before the
# specification's slow PULSE fall: one item missed, at ss 25 MHz.

| key | figure | limit | measured | where |
|---|---|---|---|---|
| `eel_chain_wait_residual` | wait residual of the counted stages of the routed EEL row | 50 mV at 25 MHz and 250 kHz, tt and ss | `ss 25 MHz` 60.3 mV (stage 2 Y) | reports/energy.md |
