# zuloom__tbuf_2 — configuration-enabled tri-state driver, drive 2

The switch box's track driver: several of these hang on one routing track,
and the configuration bit on EN decides which one drives it.  EN is active
high, so a cleared configuration (every bit 0 after reset) leaves every
driver off and no track contended.  It is held to the kit's
sky130_fd_sc_hd__ebufn_2 (enable TE_B, active low): at most 7 sites and an
A→Z delay no slower; its output stacks have ebufn_2's widths.

![layout of zuloom__tbuf_2](tbuf_2.png)

| pin | direction | function |
|---|---|---|
| A | input | data in |
| EN | input | output enable, active high |
| Z | output (tri-state) | Z = A while EN = 1, high impedance while EN = 0 |
| VPWR VGND VPB VNB | power | as in sky130_fd_sc_hd |

| EN | A | Z |
|---|---|---|
| 0 | x | z |
| 1 | 0 | 0 |
| 1 | 1 | 1 |

**Circuit** (12 transistors, [reference schematic](zuloom__tbuf_2.spice)): an A
inverter makes AB (nfet_01v8 W 0.65, pfet_01v8_hvt W 1.00), an EN inverter
makes ENB (n 0.42, p 0.64, as the kit's); the output is two stacks of two
fingers, VPWR — pfets gated by ENB (2 × 0.94) — pfets gated by AB (2 × 1.00) —
Z — nfets gated by AB (2 × 0.65) — nfets gated by EN (2 × 0.65) — VGND:
ebufn_2's widths (the kit's `sky130_fd_sc_hd.spice`), so the same drive.
All L 0.15.  The data devices sit on Z and the enable devices on the rails:
with the order turned round, Z would share its charge with the stack's
middle node on every data edge.  The A inverter is larger than the kit's
(0.65/1.00 against 0.42/0.64): it drives the four data gates, 3.3 um, and
its edge sets most of A→Z.

**Size**: 9 sites, 4.14 × 2.72 um (views/zuloom.lef) — ebufn_2's size; the target of 7 sites is
not met.  The enable devices have different gates in the two rows (EN on the
nfets, ENB on the pfets), and each pair's gates can be joined by one poly bar
only where the pair sits side by side.  In one unbroken diffusion (the only
chain of all twelve devices) the two enable fingers sit at the stack's two
ends, and the one beside the A inverter has no way in for EN or ENB but a
contact on each half of its gate, which the 0.6 um band between 0.65 nfets
and 0.94 pfets cannot stack: those halves would have to sit 0.48 apart
sideways, for each finger, 4.27 um in all (10 sites; the generator's
header, [tbuf_2.tcl](tbuf_2.tcl)).  So the stack is its
own island beside the two inverters: the EN bar runs under the band from the
EN inverter's gate into both enable nfets, the ENB bar over it from a poly
contact in the gap (0.235 from every pdiff), and the stack's shared nodes N
and P, which then have a contact at each end, are joined over met1; AB
reaches the data pair over met1 on the t4 track.

**Figures held** (definition): at most 7 sites (not met); A→Z rise and fall no
slower than sky130_fd_sc_hd__ebufn_2, both cells extracted from their
layouts the same way (capacitance, the kit's stress parameters) and
simulated in the same run, the kit's TE_B driven as the complement of EN
(the figures below, from `make char CORNER=tt`, reports/char_tt.txt;
tests/cell_figures.test holds them).  A draws more than the kit's A (the
larger inverter; the pin cap rows below).  Turning Z on to 1 from EN takes
longer than the kit's (the EN->Z enable to 1 row): EN reaches the pull-up
through the inverter, where the kit's TE_B drives the enable pfets itself;
these arcs are configuration-time, not timed paths in run mode.

tbuf_2 stores nothing: Z follows A while EN is high and floats while it is
low, so the run-mode retention gate, which checks that a cell holds its
state while its inputs move, does not apply to it (its definition says
`stores no`).

**Source and views**: generator [tbuf_2.tcl](tbuf_2.tcl) (`zu::leaf tbuf_2`),
functional model [zuloom__tbuf_2.v](zuloom__tbuf_2.v) (`bufif1`, with the
enable and disable delays in specify), function vectors
[tests/cases/tbuf_2.vectors](../../tests/cases/tbuf_2.vectors); library views
in [views/](../../views): `zuloom.lef`,
`zuloom__{tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95}.lib`, `zuloom.v`.

## Beside the kit

<!-- figures of tbuf_2: written by zu::datasheet from reports/char_tt.txt; do not edit -->
Size: 9 sites, 4.14 x 2.72 um (views/zuloom.lef).

From reports/char_tt.txt, written by `make char CORNER=tt` (or `make views`): zuloom characterization, corner tt (model tt, 25 C, 1.80 V); both cells extracted from their layouts the same way (capacitance, kit stress parameters) and simulated in the same ngspice run.

| figure | zuloom__tbuf_2 | sky130_fd_sc_hd__ebufn_2 | unit |
|---|---:|---:|---|
| area | 11.26 | 11.26 | um2 |
| A->Z rise | 101.2 | 118.5 | ps |
| A->Z fall | 111.8 | 141.3 | ps |
| Z rise transition (A) | 54.9 | 58.5 | ps |
| Z fall transition (A) | 28.7 | 35.7 | ps |
| EN->Z enable to 1 | 107.4 | 79.7 | ps |
| EN->Z enable to 0 | 47.3 | 112.4 | ps |
| EN->Z disable from 0 | 12.2 | 65.2 | ps |
| EN->Z disable from 1 | 110.6 | 33.3 | ps |
| pin cap A rise/fall | 2.29/2.13 | 1.80/1.69 | fF |
| pin cap EN rise/fall | 3.87/3.54 | 4.04/3.81 | fF |
| Z capacitance (disabled) | 3.76 | 3.96 | fF |
| leakage mean (min..max) | 5.58 (2.83..8.36) | 5.49 (2.70..8.24) | pW |
| A rise: supply+source+others | 22.70+4.49-0.07=27.11 | 23.03+3.69+0.00=26.72 | fJ |
| A fall: supply+source+others | 20.40-3.30+0.07=17.18 | 19.37-2.65+0.00=16.71 | fJ |
| EN enabling 1: supply+source+others | 24.54+7.02-0.19=31.36 | 37.15-5.50+0.34=31.99 | fJ |
| EN enabling 0: supply+source+others | 13.62+7.90+0.00=21.52 | 27.89-5.73+0.00=22.16 | fJ |

The peer's pins: EN=TE_B. Delays at input slew 0.0531 ns, load 0.0059 pF.

Calibration of the characterizer, our sky130_fd_sc_hd__ebufn_2 against the kit's own Liberty: delays, transitions and pin capacitances together: median |err| 5.4 %, worst 571.9 % over 494 numbers.

Models and calibration of each corner, from reports/char_tt.txt, char_ss.txt, char_ff.txt (`make char CORNER=<corner>`, or `make views` for every corner):

| corner | models | calibration: every peer's delays and transitions, median \|err\| |
|---|---|---:|
| tt | libs.tech/combined section tt for every figure | 3.2 % |
| ss | libs.tech/combined section ss for constraints, power, capacitance and leakage; delays and transitions are libs.tech/combined tt times libs.tech/ngspice ss over tt, point by point, all at 100 C and 1.60 V | 4.7 % |
| ff | libs.tech/combined section ff for constraints, power, capacitance and leakage; delays and transitions are libs.tech/combined tt times libs.tech/ngspice ff over tt, point by point, all at -40 C and 1.95 V | 3.8 % |
<!-- end of figures -->
