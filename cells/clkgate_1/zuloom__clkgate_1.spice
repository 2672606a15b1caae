* zuloom__clkgate_1 -- latch-based clock gate, reference schematic (written
* apart from the layout, never derived from it; LVS compares the extracted
* layout with it).
*   CLK=0: the latch is transparent, Q follows GATE; GCLK=0.
*   CLK=1: Q holds the GATE it had when CLK rose; GCLK = Q.
*   So GCLK = CLK & (GATE latched while CLK is low).
* No device inverts CLK: CLK drives only the gates of the NAND and two
* latch devices, so with GATE=0 held no internal node toggles with CLK.
* Internal nodes:
*   X  = inverted GATE (the latch's data, so that its one stage is inverting)
*   Q  = the latch node (the stored GATE)
*   Y  = NAND2(CLK, Q) = inverted GCLK; while CLK is high Y = inverted Q, and
*        the latch takes that as its feedback (keeper of Q=1, and the write-0
*        path's enable)
*   N3 = node between the NAND's series nfets (CLK on top, at Y): high while
*        CLK is high and Q is 0, low whenever Q is 1; it enables the keeper of
*        Q=0, race-free on the CLK rising edge
*   M, N1, K = nodes inside series stacks
* Q's pull-up is VPWR-XPX1(X)-M-XPC(CLK)-Q (on only while CLK is low) in
* parallel with XPY(Y) (on only while CLK is high and Q=1); its pull-down is
* Q-XNY(Y)-N1-XNX1(X)-VGND (Y is high whenever CLK is low) in parallel with
* Q-XNC(CLK)-K-XNK(N3)-VGND (on only while CLK is high and Q=0).  The
* networks are complementary in every state: no ratioed write, no keeper
* fight.  Widths and lengths in um, as Magic's ext2spice writes them.
.subckt zuloom__clkgate_1 CLK GATE VGND VNB VPB VPWR GCLK
* GATE inverter, pull-down: X low while GATE is high.
XNG X GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* GATE inverter, pull-up: X high while GATE is low.
XPG X GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* Latch write-1, outer pfet: gate X, from VPWR to M (on while GATE is high).
XPX1 M X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* Latch write-1, clocked pfet: gate CLK, from M to Q; beside Q, so that with
* GATE=0 held M sits near |Vtp| and this CLK gate barely inverts its channel.
XPC Q CLK M VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* Keeper of Q=1: gate Y, from VPWR to Q; on only while CLK is high and Q=1
* (Y is high whenever CLK is low, so it never fights a write).
XPY Q Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* Latch write-0, feedback nfet: gate Y, from Q to N1; off while CLK is high
* and Q=1, so that GATE falling then cannot reach Q.
XNY Q Y N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* Latch write-0, data nfet: gate X, from N1 to VGND (on while GATE is low).
XNX1 N1 X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* Keeper of Q=0, clocked nfet: gate CLK, from Q to K (off while CLK is low,
* so that it never fights a write of 1).
XNC Q CLK K VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* Keeper of Q=0, enable: gate N3, from K to VGND.  N3 is already low when
* CLK rises on Q=1 (XNQ holds it there), so the keeper cannot pull Q down
* before Y has fallen.
XNK K N3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* NAND2(CLK, Q) pull-up on Q: Y high while Q is 0 (as wide as XPK only
* because the two share one diffusion height in the layout).
XPQ Y Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.87 l=0.15
* NAND2(CLK, Q) pull-up on CLK: Y rises when CLK falls (the GCLK fall path;
* 0.87, the widest the layout's band allows: Y carries the latch's two Y
* gates and a met1 run besides the output inverter: in an earlier layout,
* 0.64 (the kit's) made the GCLK fall 13 % slower than dlclkp_1's, 0.74 3 %).
XPK Y CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.87 l=0.15
* NAND2 pull-down, upper nfet: gate CLK, from Y to N3 (CLK beside the output:
* with Q=0, N3 charges to VPWR-Vt once and this gate's channel stays off;
* with Q=1, N3 is already low when CLK rises, which is the fast GCLK rise).
XNK2 Y CLK N3 VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
* NAND2 pull-down, lower nfet: gate Q, from N3 to VGND (both nfets 0.60:
* at 0.42, the kit's, an earlier layout's GCLK rise was 12 % slower than
* dlclkp_1's).
XNQ N3 Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
* Output inverter Y -> GCLK, pull-down (the kit dlclkp_1's 0.65).
XNO GCLK Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* Output inverter Y -> GCLK, pull-up (the kit dlclkp_1's 1.00).
XPO GCLK Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends zuloom__clkgate_1
