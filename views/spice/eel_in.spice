* eel_in: input driver, hand-written schematic. A static 3.3 V CMOS level D (stable around
* the rise of CK) into eel_buf's core: cross-coupled PMOS MP1/MP2 on the power clock CK,
* pull-downs MN1 (D -> YB) and MN2 (DB -> Y) to VGND, MNR1/MNR2 returning Y/YB to CK while
* PULSE is high. Y = D while CK holds; both rails 0 V in wait.
* DB, MN2's gate, comes from a static CMOS inverter MPI/MNI on VPWR/VGND (PMOS body VPB,
* NMOS body VNB; a tap cell ties the bodies to the rails).
* Inverter sizes (um): MNI 0.42/0.5 shares the core's n strip (its only width), MPI 1.0/0.5
* puts the switching point near VDD/2 (about the hole/electron mobility ratio); both equal
* inv_3v3. Its load is one 0.42/0.5 gate and some wire, a few fF, which it drives in well
* under a nanosecond, far inside the quarter period D must be stable before CK rises, and
* the input D presents two gates, a load any static cell of the library can drive.
.subckt eel_in D CK PULSE Y YB VGND VNB VPB VPWR
XMPI DB D VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
XMNI DB D VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP1 YB Y CK VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
XMP2 Y YB CK VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
XMN1 YB D VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMN2 Y DB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMNR1 Y PULSE CK VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMNR2 YB PULSE CK VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ends eel_in
