* inv_3v3: static CMOS inverter on the 3.3 V supply VPWR, hand-written schematic.
* PMOS body on the n-well VPB, NMOS body on VNB; a tap cell ties them to VPWR and VGND.
* Sizes (um) equal eel_buf's MP and MN (the energy report's static reference).
.subckt inv_3v3 A Y VGND VNB VPB VPWR
XMP Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
XMN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ends inv_3v3
