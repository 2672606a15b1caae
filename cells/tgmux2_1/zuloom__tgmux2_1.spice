* zuloom__tgmux2_1 -- transmission-gate 2:1 mux with its own select
* inverter, reference schematic (written apart from the layout, never
* derived from it; LVS compares the extracted layout with it).
*   X = S ? A1 : A0: each data input is inverted (A0B, A1B), one of the two
*   transmission gates passes its inverted input onto M, and an output
*   inverter drives X = !M from the rails.
* Internal nodes: SB = inverted S (the select inverter's output), A0B and
* A1B = inverted A0 and A1, M = the node the transmission gates share (the
* output inverter's gate).  Widths and lengths in um, as Magic's ext2spice
* writes them; all L 0.15.
* Sizes (see README): the select inverter and all four transmission-gate
* devices at the floor W 0.42, so that S drives no more gate than the kit
* mux2_1's four 0.42 gates; the input inverters' nfets 0.65 (they pull M
* down through the gates, the slower of the two ways), their pfets 0.42; the
* output inverter as the kit mux2_1's (n 0.65, p 1.00).
.subckt zuloom__tgmux2_1 A0 A1 S VGND VNB VPB VPWR X
* Select inverter, pull-down: SB low while S is high.
XSN SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* Select inverter, pull-up: SB high while S is low.
XSP SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* A0 input inverter, pull-down: A0B low while A0 is high.
XA0N A0B A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* A0 input inverter, pull-up: A0B high while A0 is low.
XA0P A0B A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* A0 transmission gate, n half: A0B onto M while SB is high (S=0).
XT0N A0B SB M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* A0 transmission gate, p half: A0B onto M while S is low.
XT0P A0B S M VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* A1 transmission gate, n half: A1B onto M while S is high.
XT1N A1B S M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* A1 transmission gate, p half: A1B onto M while SB is low (S=1).
XT1P A1B SB M VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* A1 input inverter, pull-down: A1B low while A1 is high.
XA1N A1B A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* A1 input inverter, pull-up: A1B high while A1 is low.
XA1P A1B A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* Output inverter M -> X, pull-down (as the kit mux2_1's output nfet).
XON X M VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* Output inverter M -> X, pull-up (as the kit mux2_1's output pfet).
XOP X M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends zuloom__tgmux2_1
