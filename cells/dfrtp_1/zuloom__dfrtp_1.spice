* zuloom__dfrtp_1 -- D flip-flop with asynchronous active-low reset,
* reference schematic (written apart from the layout, never derived from it;
* LVS compares the extracted layout with it).
*   CLK rising: Q takes D.  RESET_B=0: Q=0 at once, whatever CLK does.
* A master-slave pair of static latches, clocked by two inverters of CLK so
* that the CLK pin sees one minimum inverter (its capacitance no larger than
* the kit dfrtp_1's, whose CLK inverter has a 0.64 um pfet).
* Internal nodes:
*   CKN = inverted CLK, CKP = CKN inverted again (CLK's phase, buffered)
*   M   = master node: follows D while CLK is low (TG1 on), held while high
*   MB  = NAND2(M, RESET_B): the master's output, inverted D; 1 in reset
*   S   = slave node: follows MB while CLK is high (TG2 on), held while low
*   Q   = inverted S = D as taken at the last rising edge; 0 in reset
*   MFP, MFN, SFP, SFN, SFR, MN = nodes inside series stacks
* Reset reaches Q on both clock phases: with CLK high through the master's
* NAND (MB=1) and TG2; with CLK low through the slave's clocked NAND (S=1).
* Widths and lengths in um, as Magic's ext2spice writes them.
.subckt zuloom__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
* Clock inverter 1, CLK -> CKN: the only load on the CLK pin (minimum size).
XN1 CKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 CKN CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* Clock inverter 2, CKN -> CKP.
XN2 CKP CKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 CKP CKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* TG1, D <-> M, on while CLK is low (n gate CKN, p gate CKP).
XNT1 D CKN M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT1 D CKP M VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* Master NAND2(M, RESET_B) -> MB, series nfets M on top (at MB).  0.55 um:
* MB drives the slave node through TG2 on the CLK->Q path.
XNMA MB M MN VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XNMR MN RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XPMA MB M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XPMR MB RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
* Master feedback: a clocked inverter MB -> M, on while CLK is high
* (p: VPWR-[MB]-MFP-[CKN]-M; n: M-[CKP]-MFN-[MB]-VGND).
XPF1 MFP MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPF1C M CKN MFP VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNF1C M CKP MFN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNF1 MFN MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* TG2, MB <-> S, on while CLK is high (n gate CKP, p gate CKN).
XNT2 MB CKP S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT2 MB CKN S VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* Output inverter S -> Q, the kit dfrtp_1's output widths.
XNQ Q S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPQ Q S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* Slave feedback: a clocked NAND2(Q, RESET_B) -> S, on while CLK is low
* (p: VPWR-[Q]-SFP and VPWR-[RESET_B]-SFP in parallel, SFP-[CKP]-S;
* n: S-[CKN]-SFN-[Q]-SFR-[RESET_B]-VGND).
XPF2Q SFP Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPF2R SFP RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPF2C S CKP SFP VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNF2C S CKN SFN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNF2Q SFN Q SFR VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNF2R SFR RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends zuloom__dfrtp_1
