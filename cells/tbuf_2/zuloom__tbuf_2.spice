* zuloom__tbuf_2 -- configuration-enabled tri-state driver, drive 2,
* reference schematic (written apart from the layout, never derived from
* it; LVS compares the extracted layout with it).
*   Z = A while EN = 1; Z floats while EN = 0.
* Internal nodes: AB = inverted A (the output devices' data gate), ENB =
* inverted EN (the pull-up's enable gate), N = the node between the
* pull-down's enable nfets and its data nfets, P = the same between the
* pull-up's enable pfets and its data pfets.  Each half of the output is a
* stack of an enable pair (on the rail) and a data pair (on Z), two fingers
* each, at the kit ebufn_2's widths (n 2 x 0.65 over 2 x 0.65, p 2 x 0.94
* over 2 x 1.00).  Widths and lengths in um, as Magic's ext2spice writes
* them; all L 0.15.
.subckt zuloom__tbuf_2 A EN VGND VNB VPB VPWR Z
* A inverter, pull-down: AB low while A is high (wider than the kit's 0.42:
* AB drives the four data gates, 3.3 um of gate).
XAN AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* A inverter, pull-up: AB high while A is low (1.00 against the kit's 0.64).
XAP AB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* EN inverter, pull-down: ENB low while EN is high (as the kit's).
XEN ENB EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* EN inverter, pull-up: ENB high while EN is low (as the kit's).
XEP ENB EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* Pull-down enable, finger 1: N to VGND while EN is high.
XNE1 N EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* Pull-down enable, finger 2 (shares VGND with finger 1).
XNE2 N EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* Pull-down data, finger 1: Z to N while AB is high (A low).
XNA1 Z AB N VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* Pull-down data, finger 2 (shares Z with finger 1).
XNA2 Z AB N VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* Pull-up enable, finger 1: P to VPWR while ENB is low (EN high).
XPE1 P ENB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
* Pull-up enable, finger 2 (shares VPWR with finger 1).
XPE2 P ENB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
* Pull-up data, finger 1: Z to P while AB is low (A high).
XPA1 Z AB P VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* Pull-up data, finger 2 (shares Z with finger 1).
XPA2 Z AB P VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends zuloom__tbuf_2
