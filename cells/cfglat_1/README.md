# zuloom__cfglat_1 — configuration latch

A configuration bit for the routing fabric: written through a word line,
cleared by an asynchronous reset, and with no clock at all.  In run mode the
word line is low, and nothing inside the cell toggles however D moves: the bit
is held by a closed loop, not re-sampled every cycle as a kit flip-flop's is.

![layout of zuloom__cfglat_1](cfglat_1.png)

| pin | direction | function |
|---|---|---|
| D | input | bit-line data (drives the write transmission gate's diffusion directly) |
| WL | input | word line, active high: write enable |
| RESET_B | input | asynchronous reset, active low, dominant |
| Q | output | the stored bit |
| VPWR VGND VPB VNB | power | as in sky130_fd_sc_hd |

| RESET_B | WL | D | Q |
|---|---|---|---|
| 0 | x | x | 0 |
| 1 | 1 | d | d (transparent) |
| 1 | 0 | x | Q held |

**Circuit** (12 transistors, [reference schematic](zuloom__cfglat_1.spice)): an
inverter makes WLB from WL; a transmission gate writes D onto the storage node
A while WL is high; XB = NAND2(A, RESET_B); Q = INV(XB); a second transmission
gate, on while WL is low, closes the loop Q → A.  The two gates are never on
together, so a write never fights a keeper (the failure of a single-nfet
write, KIT-NOTES, "ngspice").  nfet_01v8 at W 0.42–0.48, pfet_01v8_hvt at
W 0.42–0.50, L 0.15.

**Size**: in the figures below.  The target is 6 sites: not met, and listed in
[reports/unmet.txt](../../reports/unmet.txt) with why.

**Source and views**: generator [cfglat_1.tcl](cfglat_1.tcl) (`zu::leaf cfglat_1`),
functional model [zuloom__cfglat_1.v](zuloom__cfglat_1.v); library views in
[views/](../../views): `zuloom.lef`, `zuloom__{tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95}.lib`, `zuloom.v`.

## Beside the kit

<!-- figures of cfglat_1: written by zu::datasheet from reports/char_tt.txt; do not edit -->
Size: 9 sites, 4.14 x 2.72 um (views/zuloom.lef).

From reports/char_tt.txt, written by `make char CORNER=tt` (or `make views`): zuloom characterization, corner tt (model tt, 25 C, 1.80 V); both cells extracted from their layouts the same way (capacitance, kit stress parameters) and simulated in the same ngspice run.

| figure | zuloom__cfglat_1 | sky130_fd_sc_hd__dlrtp_1 | unit |
|---|---:|---:|---|
| area | 11.26 | 16.27 | um2 |
| D->Q rise | 193.8 | 361.6 | ps |
| D->Q fall | 156.6 | 244.6 | ps |
| WL->Q rise | 224.7 | 341.8 | ps |
| WL->Q fall | 163.0 | 294.1 | ps |
| RESET_B->Q fall | 145.6 | 118.3 | ps |
| Q rise transition (WL) | 95.5 | 52.4 | ps |
| setup D rise | 38.5 | 206.7 | ps |
| setup D fall | 45.4 | 34.4 | ps |
| hold D rise | -13.9 | -198.6 | ps |
| hold D fall | -8.8 | -25.9 | ps |
| recovery RESET_B | -8.2 | -35.0 | ps |
| removal RESET_B | 56.6 | 51.5 | ps |
| min pulse WL high | 62.2 | 187.6 | ps |
| min pulse RESET_B low | 101.7 | 92.2 | ps |
| pin cap D rise/fall | 2.82/3.42 | 1.88/1.70 | fF |
| pin cap WL rise/fall | 3.57/2.92 | 1.76/1.63 | fF |
| pin cap RESET_B rise/fall | 1.66/1.55 | 2.43/2.28 | fF |
| leakage mean (min..max) | 10.96 (7.28..15.41) | 8.00 (5.83..11.14) | pW |
| WL rise writing Q: supply+WL+others | 14.78+4.81+13.30=32.89 | 41.81+3.78+0.76=46.35 | fJ |
| WL fall holding Q: supply+WL+others | 9.19-4.50+0.12=4.80 | 18.43-2.53-0.04=15.86 | fJ |
| energy per write (all ports) | 30.42 | 62.83 | fJ |

The peer's pins: WL=GATE. Delays at input slew 0.0531 ns, load 0.0034 pF; constraints and pulse widths at 0.01 ns slews, load 0.0005 pF; violation: 10 % delay degradation (setup, recovery, pulse width), Q moving > 10 % of the supply (hold, removal).

Calibration of the characterizer, our sky130_fd_sc_hd__dlrtp_1 against the kit's own Liberty: delays, transitions and pin capacitances together: median |err| 2.3 %, worst 14.9 % over 496 numbers.

Models and calibration of each corner, from reports/char_tt.txt, char_ss.txt, char_ff.txt (`make char CORNER=<corner>`, or `make views` for every corner):

| corner | models | calibration: every peer's delays and transitions, median \|err\| |
|---|---|---:|
| tt | libs.tech/combined section tt for every figure | 3.2 % |
| ss | libs.tech/combined section ss for constraints, power, capacitance and leakage; delays and transitions are libs.tech/combined tt times libs.tech/ngspice ss over tt, point by point, all at 100 C and 1.60 V | 4.7 % |
| ff | libs.tech/combined section ff for constraints, power, capacitance and leakage; delays and transitions are libs.tech/combined tt times libs.tech/ngspice ff over tt, point by point, all at -40 C and 1.95 V | 3.8 % |
<!-- end of figures -->

Q's pull-up is half the width of dlrtp_1's (0.50 um in the reference
schematic against 1.00 um in the kit's `sky130_fd_sc_hd.spice`), so Q rises
about twice as slowly into a load (the Q rise transition row above); the cell
drives configuration inputs (mux selects), not long wires.  D is not buffered:
its pin capacitance includes the write gate's diffusion, and the bit line's
driver pays part of each write (on the WL rise it charges the storage node
through the write gate: the "others" part of the WL rise row, counted in the
energy per write).
