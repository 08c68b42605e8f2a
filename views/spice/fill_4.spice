* fill_4: 4-site fill. Rails, the eight power-clock tracks, wells and implants only: no
* devices, so the schematic is the two rails passing through.
.subckt fill_4 VGND VPWR
.ends fill_4
