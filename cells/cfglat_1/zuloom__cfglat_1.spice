* zuloom__cfglat_1 -- configuration latch, reference schematic (written apart
* from the layout, never derived from it; LVS compares the extracted layout
* with it).
*   WL=1: Q follows D.  WL=0: Q holds.  RESET_B=0: Q=0 whatever WL and D.
* Internal node names: WLB = inverted WL, A = storage node (input of the
* NAND), XB = NAND2(A, RESET_B) = inverted Q, M = node between the NAND's
* series nfets.  Widths and lengths in um, as Magic's ext2spice writes them.
.subckt zuloom__cfglat_1 D RESET_B WL VGND VNB VPB VPWR Q
* WL inverter, pull-down: WLB low while WL is high.
XN1 WLB WL VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* WL inverter, pull-up: WLB high while WL is low.
XP1 WLB WL VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* Write transmission gate D<->A, n half: on while WL=1 (passes a strong 0).
XNW D WL A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* Write transmission gate D<->A, p half: on while WLB=0 (passes a strong 1).
XPW D WLB A VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* NAND2 pull-down, upper series nfet: gate A, from XB to M.
XNA XB A M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* NAND2 pull-down, lower series nfet: gate RESET_B, from M to VGND (as wide
* as the output inverter's nfet: it shares that device's diffusion notch).
XNR M RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.48 l=0.15
* NAND2 pull-up on A: XB high while the stored bit is 0.
XPA XB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* NAND2 pull-up on RESET_B: XB high (so Q low) while RESET_B=0, whatever A
* (as wide as the output inverter's pfet, sharing its notch).
XPR XB RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
* Output inverter XB -> Q, pull-down (drives the pin; a little wider than
* the internal devices, as far as the row's height allows).
XNQ Q XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.48 l=0.15
* Output inverter XB -> Q, pull-up (likewise).
XPQ Q XB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
* Feedback transmission gate Q<->A, n half: on while WLB=1 (WL=0), closing
* the loop A -> XB -> Q -> A that holds the bit; off while writing, so the
* write never fights it.
XNF Q WLB A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* Feedback transmission gate Q<->A, p half: on while WL=0.
XPF Q WL A VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends zuloom__cfglat_1
