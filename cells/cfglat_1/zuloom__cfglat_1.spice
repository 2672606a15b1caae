* zuloom__cfglat_1 -- configuration latch, hand schematic (written by hand,
* never derived from the layout; LVS compares the extracted layout with it).
*   WL=1: Q follows D.  WL=0: Q holds.  RESET_B=0: Q=0 whatever WL and D.
* Internal node names: WLB = inverted WL, A = storage node (input of the
* NAND), XB = NAND2(A, RESET_B) = inverted Q, M = node between the NAND's
* series nfets.  Widths and lengths in um, as Magic's ext2spice writes them.
.subckt zuloom__cfglat_1 D RESET_B WL VGND VNB VPB VPWR Q
* WL inverter: makes WLB for the transmission gates.
XN1 WLB WL VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 WLB WL VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* Write transmission gate D<->A: on while WL=1 (n gate WL, p gate WLB).
XNW D WL A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPW D WLB A VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* NAND2(A, RESET_B) -> XB; series nfets XB-(A)-M-(RESET_B)-VGND.
XNA XB A M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNR M RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA XB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPR XB RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* Output inverter XB -> Q (drives the pin; wider than the internal devices,
* as far as the row allows without widening the cell).
XNQ Q XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.48 l=0.15
XPQ Q XB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
* Feedback transmission gate Q<->A: on while WL=0 (n gate WLB, p gate WL),
* closing the loop A -> XB -> Q -> A that holds the bit.
XNF Q WLB A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPF Q WL A VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends zuloom__cfglat_1
