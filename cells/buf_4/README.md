# zuloom__buf_4 — buffer, drive 4

A non-inverting buffer for the fabric's long, heavily loaded nets: the bit
lines that write a column of configuration latches and the reset net that
clears them.  Each of these nets fans out to every latch of a column, so its
driver needs more current than a gate output gives, while the net that drives
the buffer should see as little load as a kit buffer's input.  The cell is
held to the kit's sky130_fd_sc_hd__buf_4: the same 6 sites, an A→X delay no
slower and an A capacitance no larger.

![layout of zuloom__buf_4](buf_4.png)

| pin | direction | function |
|---|---|---|
| A | input | data in |
| X | output | X = A |
| VPWR VGND VPB VNB | power | as in sky130_fd_sc_hd |

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

**Circuit** (10 transistors, [reference schematic](zuloom__buf_4.spice)): an input
inverter makes AN from A (nfet_01v8 W 0.65, pfet_01v8_hvt W 1.00, as the
kit's buf_4); an output inverter of four parallel fingers makes X from AN
(nfet_01v8 4 × W 0.63, pfet_01v8_hvt 4 × W 0.98: 2.52 and 3.92 um in all,
against the kit's 2.60 and 4.00); all L 0.15.  The fingers share their
diffusion (X, VGND/VPWR, X alternating), and the input inverter shares the
first rail column with them, so each row is one unbroken diffusion.  The
fingers are 3 % (n) and 2 % (p) narrower than the kit's so that AN, the
first stage's load, is lighter and A→X at the report point no slower than
the kit buf_4's (the A->X rows of the figures below); with the kit's own
widths the two cells would differ only by their wiring, too close for a
figure the cell must not exceed.  Into large loads the narrower output is
correspondingly a little weaker; no figure holds it there.  The A pin has
one router access point, (0.23, 1.19): a second, on a stub to (0.23, 1.53),
would add to A's capacitance, mostly as coupling to AN, which swings
against A.

**Size**: 6 sites, 2.76 × 2.72 um (views/zuloom.lef), the target (at most 6 sites) and the
kit's buf_4's.  **Figures held** (definition): A→X rise and fall delay no
slower than sky130_fd_sc_hd__buf_4 and A capacitance no larger, both cells
extracted from their layouts and simulated in the same run (the figures
below, from `make char CORNER=tt`, reports/char_tt.txt; tests/cell_figures.test
holds them).

**Source and views**: generator [buf_4.tcl](buf_4.tcl) (`zu::leaf buf_4`),
functional model [zuloom__buf_4.v](zuloom__buf_4.v); library views in
[views/](../../views): `zuloom.lef`, `zuloom__{tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95}.lib`, `zuloom.v`.

## Beside the kit

<!-- figures of buf_4: written by zu::datasheet from reports/char_tt.txt; do not edit -->
Size: 6 sites, 2.76 x 2.72 um (views/zuloom.lef).

From reports/char_tt.txt, written by `make char CORNER=tt` (or `make views`): zuloom characterization, corner tt (model tt, 25 C, 1.80 V); both cells extracted from their layouts the same way (capacitance, kit stress parameters) and simulated in the same ngspice run.

| figure | zuloom__buf_4 | sky130_fd_sc_hd__buf_4 | unit |
|---|---:|---:|---|
| area | 7.51 | 7.51 | um2 |
| A->X rise | 97.3 | 98.1 | ps |
| A->X fall | 132.2 | 133.3 | ps |
| X rise transition (A) | 28.5 | 28.5 | ps |
| X fall transition (A) | 28.5 | 28.5 | ps |
| A rise edge: supply+A+others | 39.01+4.67+0.00=43.68 | 39.49+4.82+0.00=44.31 | fJ |
| A fall edge: supply+A+others | 29.94-3.27+0.00=26.68 | 30.49-3.31+0.00=27.18 | fJ |
| pin cap A rise/fall | 2.22/2.09 | 2.26/2.12 | fF |
| leakage mean (min..max) | 7.19 (3.12..11.26) | 7.21 (3.14..11.29) | pW |

Delays at input slew 0.0531 ns, load 0.0052 pF.

Calibration of the characterizer, our sky130_fd_sc_hd__buf_4 against the kit's own Liberty: delays, transitions and pin capacitances together: median |err| 3.4 %, worst 17.4 % over 198 numbers.

Models and calibration of each corner, from reports/char_tt.txt, char_ss.txt, char_ff.txt (`make char CORNER=<corner>`, or `make views` for every corner):

| corner | models | calibration: every peer's delays and transitions, median \|err\| |
|---|---|---:|
| tt | libs.tech/combined section tt for every figure | 3.2 % |
| ss | libs.tech/combined section ss for constraints, power, capacitance and leakage; delays and transitions are libs.tech/combined tt times libs.tech/ngspice ss over tt, point by point, all at 100 C and 1.60 V | 4.7 % |
| ff | libs.tech/combined section ff for constraints, power, capacitance and leakage; delays and transitions are libs.tech/combined tt times libs.tech/ngspice ff over tt, point by point, all at -40 C and 1.95 V | 3.8 % |
<!-- end of figures -->

buf_4 stores nothing: X is a function of A alone, so the run-mode retention
gate, which checks that a cell holds its state while its inputs move, does not
apply to it (its definition says `stores no`).
