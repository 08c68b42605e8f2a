* ecrl_buf: ECRL dual-rail buffer (the reference EEL is compared with), hand-written schematic.
* Cross-coupled PMOS MP1/MP2 with sources on the power clock CK, bodies on the n-well VPB;
* NMOS pull-downs MN1 (A -> YB) and MN2 (AB -> Y) to VGND. No MNR1/MNR2 and no PULSE: in
* wait the low rail is left near |Vtp| (reduced swing). Y = A while CK holds.
* VPWR is the row's n-well bias rail passing through; it reaches VPB through a tap cell.
* Sizes (um) equal eel_buf's MP and MN, so the two compare device for device.
.subckt ecrl_buf A AB CK Y YB VGND VNB VPB VPWR
XMP1 YB Y CK VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
XMP2 Y YB CK VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
XMN1 YB A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMN2 Y AB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ends ecrl_buf
