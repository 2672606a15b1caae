# zuloom__dfrtp_1 — D flip-flop with asynchronous reset

The CLB tile's output register: Q takes D on CLK's rising edge, and RESET_B
low clears Q at once, whatever CLK does.  Same pins and sense as the kit's
sky130_fd_sc_hd__dfrtp_1, its peer, characterized beside it in the same
ngspice run.  It is held to dfrtp_1 where a register on the fabric's clock
pays: at most 18 sites (the kit's is 20), a CLK capacitance no larger at
either edge, a CLK->Q delay no slower at either edge, and a smaller energy
per CLK cycle with D held (a bit that does not change, as a configured tile's
register often holds), counted honestly: the supply and every driving
source, the CLK source first.

![layout of zuloom__dfrtp_1](dfrtp_1.png)

| pin | direction | function |
|---|---|---|
| CLK | input, clock | Q takes D on its rising edge |
| D | input | data (drives the master's input transmission gate's diffusion directly) |
| RESET_B | input | asynchronous clear, active low, dominant |
| Q | output | the stored bit |
| VPWR VGND VPB VNB | power | as in sky130_fd_sc_hd |

| RESET_B | CLK | D | Q |
|---|---|---|---|
| 0 | x | x | 0 |
| 1 | rises | d | d |
| 1 | 0, 1 or falls | x | Q held |

**Circuit** (24 transistors, [reference schematic](zuloom__dfrtp_1.spice),
nfet_01v8 and pfet_01v8_hvt, all L 0.15): a master-slave pair of static
latches.  Two inverters make CKN and CKP from CLK, so that the CLK pin sees
one minimum inverter (n 0.42, p 0.42; the kit's first clock inverter has a
0.64 um pfet).  The master: a transmission gate writes D onto node M while
CLK is low; MB = NAND2(M, RESET_B); a clocked inverter MB -> M closes its loop
while CLK is high.  The slave: a transmission gate passes MB onto node S
while CLK is high; Q = INV(S), the kit's output widths (n 0.65, p 1.0); a
clocked NAND2(Q, RESET_B) closes its loop while CLK is low.  Every clocked
element is switched by both phases, so no write ever fights a keeper.
Reset reaches Q on either phase: with CLK high through the master's NAND
(MB = 1) and the open slave gate, with CLK low through the slave's clocked
NAND (S = 1).  The master's NAND is 0.55 um wide (MB drives the slave node
on the CLK->Q path); every other device is 0.42 um.

**Size**: in the figures below.

**Source and views**: generator [dfrtp_1.tcl](dfrtp_1.tcl) (`zu::leaf dfrtp_1`),
functional model [zuloom__dfrtp_1.v](zuloom__dfrtp_1.v); library views in
[views/](../../views): `zuloom.lef`, `zuloom__{tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95}.lib`, `zuloom.v`.

## Beside the kit

<!-- figures of dfrtp_1: written by zu::datasheet from reports/char_tt.txt; do not edit -->
Size: 17 sites, 7.82 x 2.72 um (views/zuloom.lef).

From reports/char_tt.txt, written by `make char CORNER=tt` (or `make views`): zuloom characterization, corner tt (model tt, 25 C, 1.80 V); both cells extracted from their layouts the same way (capacitance, kit stress parameters) and simulated in the same ngspice run.

| figure | zuloom__dfrtp_1 | sky130_fd_sc_hd__dfrtp_1 | unit |
|---|---:|---:|---|
| area | 21.27 | 25.02 | um2 |
| CLK->Q rise | 321.6 | 335.4 | ps |
| CLK->Q fall | 282.8 | 373.2 | ps |
| RESET_B->Q fall | 337.5 | 192.7 | ps |
| Q rise transition (CLK) | 77.0 | 56.9 | ps |
| Q fall transition (CLK) | 63.5 | 44.7 | ps |
| setup D rise | -19.2 | 71.5 | ps |
| setup D fall | 61.2 | 105.6 | ps |
| hold D rise | 27.6 | -46.4 | ps |
| hold D fall | -11.9 | -86.9 | ps |
| recovery RESET_B | -107.6 | -179.1 | ps |
| removal RESET_B | 155.0 | 226.3 | ps |
| min pulse CLK high | 135.8 | 155.4 | ps |
| min pulse CLK low | 217.1 | 181.8 | ps |
| min pulse RESET_B low | 255.2 | 165.6 | ps |
| pin cap CLK rise/fall | 1.47/1.38 | 1.77/1.65 | fF |
| pin cap D rise/fall | 3.02/3.27 | 2.14/1.89 | fF |
| pin cap RESET_B rise/fall | 3.77/3.61 | 3.83/3.74 | fF |
| leakage mean (min..max) | 13.40 (6.99..18.01) | 17.68 (12.37..23.70) | pW |
| CLK cycle, D held: supply+CLK+others | 38.32+5.49+0.67=44.48 | 43.16+6.56+0.00=49.73 | fJ |
| CLK rise, D held: supply+CLK+others | 17.87+3.29+0.09=21.24 | 17.08+3.98+0.73=21.80 | fJ |
| CLK fall, D held: supply+CLK+others | 20.45-2.21+0.58=18.82 | 26.08-2.58-0.73=22.77 | fJ |

Delays at input slew 0.0531 ns, load 0.0035 pF; constraints and pulse widths at 0.01 ns slews, load 0.0005 pF; violation: 10 % delay degradation (setup, recovery, pulse width), Q moving > 10 % of the supply (hold, removal).

Calibration of the characterizer, our sky130_fd_sc_hd__dfrtp_1 against the kit's own Liberty: delays, transitions and pin capacitances together: median |err| 3.7 %, worst 11.1 % over 300 numbers.

Models and calibration of each corner, from reports/char_tt.txt, char_ss.txt, char_ff.txt (`make char CORNER=<corner>`, or `make views` for every corner):

| corner | models | calibration: every peer's delays and transitions, median \|err\| |
|---|---|---:|
| tt | libs.tech/combined section tt for every figure | 3.2 % |
| ss | libs.tech/combined section ss for constraints, power, capacitance and leakage; delays and transitions are libs.tech/combined tt times libs.tech/ngspice ss over tt, point by point, all at 100 C and 1.60 V | 4.7 % |
| ff | libs.tech/combined section ff for constraints, power, capacitance and leakage; delays and transitions are libs.tech/combined tt times libs.tech/ngspice ff over tt, point by point, all at -40 C and 1.95 V | 3.8 % |
<!-- end of figures -->

Every figure the definition holds it to is met in this run (tests/cell_figures.test
prints each): 17 sites against 18; CLK's capacitance below the kit's at both
edges; CLK->Q faster at both edges; and the held CLK cycle's energy below the
kit's, the CLK source's share included.  Where it stands behind the kit, from
the same table: RESET_B->Q is slower (the clear reaches Q through the
master's NAND and the open slave gate, or through the slave's clocked NAND,
then the output inverter; the kit's clear acts on a NAND beside Q), so is
RESET_B's minimum low pulse; Q's transitions are slower (Q also drives the
slave's clocked NAND); D's pin capacitance is larger, since D is not
buffered and drives the master gate's diffusion; and the hold time of a
rising D is positive (the master gate closes one and two inverter delays
after CLK rises, and D has no input inverter to delay it), a few tens of
ps that a register-to-register path covers with its CLK->Q.

**Power in the Liberty** (zu/char/flipflop.tcl): Q's internal power on CLK
and on RESET_B is the supply's energy of the edge less 1/2 C V^2 of the load
and less the related pin's own power of that edge, which a power tool adds on
every edge of that pin.  That is the kit's split: in `make char CORNER=tt`'s
run of its dfrtp_1 (build/char/tt/results.tcl, at slew index 2, load index
2) its Q/CLK rise_power comes within 3 % of the kit's table this way, and
78 % over it without the subtraction.
CLK's own power is its held edges' (D equal to Q); D's is its edges with CLK
low, where the master follows D at once: with CLK high the same flip comes on
the next CLK fall, which a held fall does not count, so each D edge carries
its master's flip once.  The kit's own D power is far smaller (it matches D's
edges with CLK high, where nothing flips), so a D that toggles shows more
power with ours than with the kit's table.
