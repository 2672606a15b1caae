# zuloom__tgmux2_1 — transmission-gate 2:1 mux

The fabric's two-way selector: the LUT tree and the connection boxes pick one
of two signals under a configuration bit (or a LUT input) on S.  Transmission
gates do the picking, as in a pass-gate LUT, but neither data pin drives a
gate's diffusion and X is driven from the rails, so the cell is a
characterizable standard cell: its delays do not depend on what drives A0 and
A1.  It makes the inverted select itself.  It is held to the kit's
sky130_fd_sc_hd__mux2_1: at most 7 sites, A0→X and S→X no slower, S
capacitance no larger.

![layout of zuloom__tgmux2_1](tgmux2_1.png)

| pin | direction | function |
|---|---|---|
| A0 | input | data in, passed while S = 0 |
| A1 | input | data in, passed while S = 1 |
| S | input | select |
| X | output | X = S ? A1 : A0 |
| VPWR VGND VPB VNB | power | as in sky130_fd_sc_hd |

| S | A0 | A1 | X |
|---|---|---|---|
| 0 | 0 | x | 0 |
| 0 | 1 | x | 1 |
| 1 | x | 0 | 0 |
| 1 | x | 1 | 1 |

**Circuit** (12 transistors, [reference schematic](zuloom__tgmux2_1.spice)): a
select inverter makes SB from S (nfet_01v8 W 0.42, pfet_01v8_hvt W 0.42);
each data input has its own inverter (A0 → A0B, A1 → A1B; n 0.65, p 0.42); two
transmission gates (all four devices W 0.42) pass A0B while S = 0 or A1B while
S = 1 onto the node M; an output inverter (n 0.65, p 1.00, the kit mux2_1's
output sizes) drives X = !M from the rails.  All L 0.15.

*Why these stages.*  The other arrangement, the gates straight on the pins
into M and two inverters after them, puts the driver of A0 in series with the
gate that charges M: A0's pin then draws M's charge while selected and
little while not, a capacitance that moves with S and is partly reached
through the gate's resistance, which a Liberty pin capacitance cannot
state.  With input inverters A0 and A1 see only an inverter's gates,
whatever S is (the pin cap rows of the figures below), and every path to X
ends in the output inverter.  It is also one unbroken diffusion a row (its
graph has two odd nodes, SB and X, against six for the other arrangement,
which needs three diffusion islands).  At an ideal input the other
arrangement can be as fast or faster, but that speed is the ideal source
charging M through the gate, which a real driver of A0 does not give.

*Why these sizes.*  S drives the select inverter and one device of each
gate: four 0.42 gates, as the kit's S, so its capacitance stays under the
kit's (the S capacitance figure below).  A0→X rising has the least margin
against the kit's (A0B pulls M down through the gate): the input inverters' nfets are 0.65 (the
select inverter's 0.42) so that it stays no slower than the kit's (the A0->X
rise figure below).

**Size**: 9 sites, 4.14 × 2.72 um (views/zuloom.lef) — the kit mux2_1's size; the target of 7
sites is not met.  The two gates' halves cross (SB under S, S under SB) with
M's n-to-p strip between them, so one of the four halves is always shut in
by the others in poly and li1.  Here SB's half under S runs as a poly bar
under M's strip into the other gate's pfet, S's top halves are joined by a
poly bar under the VPWR rail, SB reaches its gates over met1 on the top
track, and S's shut-in half (the A1 gate's nfet) has its own poly contact
joined to S's pin over met1.  That contact, A0's contact centred on its gate
and the contacts that sit beside the 0.65 and 1.00 diffusions (0.19 to ndiff,
0.235 to pdiff) set a chain of li1 strips and clearances across the band
(A0 — A0B's jog — M's jog — the S contact — A1's nfet — A1's contact — the
output pfet); with the pins on their router tracks (S 0.69, A0 1.15, A1 2.99,
X 3.91) it ends at 4.08 um (the coordinates of the generator,
[tgmux2_1.tcl](tgmux2_1.tcl)).  8 sites (3.68 um) would need 0.4 um of it gone:
the track alignment of A1 and S gives back 0.38 only if their labels can
leave their contacts, which the neighbouring strips do not allow.

**Figures held** (definition): at most 7 sites (not met); A0→X and S→X rise
and fall delay no slower than sky130_fd_sc_hd__mux2_1, and S capacitance no
larger, both cells extracted from their layouts the same way (capacitance,
the kit's stress parameters) and simulated in the same run (the figures
below, from `make char CORNER=tt`, reports/char_tt.txt;
tests/cell_figures.test holds them).  S→X has two arcs, positive (A1 high,
A0 low: X follows S) and negative (A0 high, A1 low: X against S); each row
names its sense.

tgmux2_1 stores nothing: X is a function of A0, A1 and S, so the run-mode
retention gate, which checks that a cell holds its state while its inputs
move, does not apply to it (its definition says `stores no`).

**Source and views**: generator [tgmux2_1.tcl](tgmux2_1.tcl) (`zu::leaf tgmux2_1`),
functional model [zuloom__tgmux2_1.v](zuloom__tgmux2_1.v), function vectors
[tests/cases/tgmux2_1.vectors](../../tests/cases/tgmux2_1.vectors); library
views in [views/](../../views): `zuloom.lef`,
`zuloom__{tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95}.lib`, `zuloom.v`.

## Beside the kit

<!-- figures of tgmux2_1: written by zu::datasheet from reports/char_tt.txt; do not edit -->
Size: 9 sites, 4.14 x 2.72 um (views/zuloom.lef).

From reports/char_tt.txt, written by `make char CORNER=tt` (or `make views`): zuloom characterization, corner tt (model tt, 25 C, 1.80 V); both cells extracted from their layouts the same way (capacitance, kit stress parameters) and simulated in the same ngspice run.

| figure | zuloom__tgmux2_1 | sky130_fd_sc_hd__mux2_1 | unit |
|---|---:|---:|---|
| area | 11.26 | 11.26 | um2 |
| A0->X rise | 120.2 | 133.6 | ps |
| A0->X fall | 225.9 | 283.0 | ps |
| X rise transition (A0) | 49.9 | 56.1 | ps |
| X fall transition (A0) | 58.6 | 61.2 | ps |
| A1->X rise | 117.8 | 135.9 | ps |
| A1->X fall | 234.8 | 290.3 | ps |
| X rise transition (A1) | 49.7 | 56.0 | ps |
| X fall transition (A1) | 58.5 | 61.1 | ps |
| S->X rise (positive) | 108.9 | 141.4 | ps |
| S->X fall (positive) | 213.1 | 305.7 | ps |
| X rise transition (S (positive)) | 49.4 | 53.8 | ps |
| X fall transition (S (positive)) | 56.4 | 61.1 | ps |
| S->X rise (negative) | 184.8 | 208.3 | ps |
| S->X fall (negative) | 195.6 | 308.7 | ps |
| X rise transition (S (negative)) | 50.7 | 53.9 | ps |
| X fall transition (S (negative)) | 58.5 | 61.3 | ps |
| A0 rise edge: supply+A0+others | 21.87+3.26+0.14=25.27 | 18.69+3.35+0.99=23.03 | fJ |
| A0 fall edge: supply+A0+others | 14.94-2.48-0.14=12.32 | 15.55-2.47-0.98=12.10 | fJ |
| A1 rise edge: supply+A1+others | 19.91+3.45+1.86=25.22 | 18.86+4.21+1.29=24.36 | fJ |
| A1 fall edge: supply+A1+others | 17.55-2.58-1.86=13.11 | 15.70-2.86-1.29=11.55 | fJ |
| S rise edge: supply+S+others | 20.56+6.86+0.25=27.67 | 19.34+7.85+1.92=29.11 | fJ |
| S fall edge: supply+S+others | 17.94-4.72-0.25=12.97 | 25.59-5.28-1.91=18.39 | fJ |
| pin cap A0 rise/fall | 1.71/1.55 | 1.56/1.50 | fF |
| pin cap A1 rise/fall | 1.82/1.58 | 1.84/1.75 | fF |
| pin cap S rise/fall | 3.26/2.94 | 3.65/3.33 | fF |
| leakage mean (min..max) | 11.75 (3.02..20.44) | 6.65 (2.87..12.32) | pW |

Delays at input slew 0.0531 ns, load 0.0035 pF.

Calibration of the characterizer, our sky130_fd_sc_hd__mux2_1 against the kit's own Liberty: delays, transitions and pin capacitances together: median |err| 4.4 %, worst 29.4 % over 790 numbers.

Models and calibration of each corner, from reports/char_tt.txt, char_ss.txt, char_ff.txt (`make char CORNER=<corner>`, or `make views` for every corner):

| corner | models | calibration: every peer's delays and transitions, median \|err\| |
|---|---|---:|
| tt | libs.tech/combined section tt for every figure | 3.2 % |
| ss | libs.tech/combined section ss for constraints, power, capacitance and leakage; delays and transitions are libs.tech/combined tt times libs.tech/ngspice ss over tt, point by point, all at 100 C and 1.60 V | 4.7 % |
| ff | libs.tech/combined section ff for constraints, power, capacitance and leakage; delays and transitions are libs.tech/combined tt times libs.tech/ngspice ff over tt, point by point, all at -40 C and 1.95 V | 3.8 % |
<!-- end of figures -->
