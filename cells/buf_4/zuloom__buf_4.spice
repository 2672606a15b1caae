* zuloom__buf_4 -- buffer, drive 4, reference schematic (written apart from
* the layout, never derived from it; LVS compares the extracted layout with
* it).
*   X = A: an input inverter A -> AN, then an output inverter AN -> X of four
*   parallel fingers (each finger its own device: netgen merges parallel
*   devices before it compares).
* Internal node: AN = inverted A (the output inverter's gate).  Widths and
* lengths in um, as Magic's ext2spice writes them.  First stage as the kit's
* sky130_fd_sc_hd__buf_4 (n 0.65 / p 1.00); output fingers a little narrower
* than its 0.65 / 1.00 (n 4 x 0.63, p 4 x 0.98: they load AN less, so that
* A->X is faster than the kit's at the report point; see README); all L 0.15.
.subckt zuloom__buf_4 A VGND VNB VPB VPWR X
* Input inverter, pull-down: AN low while A is high.
XN0 AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* Input inverter, pull-up: AN high while A is low.
XP0 AN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* Output inverter, pull-down finger 1 of 4 (shares VGND with XN0).
XN1 X AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
* Output inverter, pull-down finger 2 of 4.
XN2 X AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
* Output inverter, pull-down finger 3 of 4.
XN3 X AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
* Output inverter, pull-down finger 4 of 4.
XN4 X AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
* Output inverter, pull-up finger 1 of 4 (shares VPWR with XP0).
XP1 X AN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.98 l=0.15
* Output inverter, pull-up finger 2 of 4.
XP2 X AN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.98 l=0.15
* Output inverter, pull-up finger 3 of 4.
XP3 X AN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.98 l=0.15
* Output inverter, pull-up finger 4 of 4.
XP4 X AN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.98 l=0.15
.ends zuloom__buf_4
