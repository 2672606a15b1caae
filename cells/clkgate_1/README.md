# zuloom__clkgate_1 — latch-based clock gate

One clock gate per configuration column: the column's configuration clock
passes to GCLK only while GATE is high, so in run mode (GATE low) the clock
stops at the CLK pins of a handful of clkgate_1 instead of reaching every
configuration bit.  The figure that matters is therefore what the ungated
clock pays at the CLK pin: the capacitance it sees and the energy each CLK
cycle costs with GATE=0.  The kit's sky130_fd_sc_hd__dlclkp_1 inverts CLK
twice inside the cell and clocks its latch with both phases, so two internal
clock nodes swing on every cycle even when the gate is closed; clkgate_1
inverts CLK nowhere, and with GATE=0 held no node of it switches with CLK
(the supply's part of the GATE-low CLK cycle, in the figures below).  It is
held to dlclkp_1: at most 10 sites, a CLK capacitance no larger, a
CLK->GCLK delay no slower and a GATE-low CLK cycle's energy no larger.

![layout of zuloom__clkgate_1](clkgate_1.png)

| pin | direction | function |
|---|---|---|
| CLK | input, clock | the clock to gate |
| GATE | input | enable, sampled while CLK is low |
| GCLK | output, clock | GCLK = CLK & (GATE latched while CLK is low) |
| VPWR VGND VPB VNB | power | as in sky130_fd_sc_hd |

| CLK | GATE | latch | GCLK |
|---|---|---|---|
| 0 | g | follows: g | 0 |
| rises | g | closes on g | g |
| 1 | x | holds g | g |

A change of GATE while CLK is high never reaches GCLK: it is taken when CLK
falls and shows on the next CLK rise.  GATE must be settled before CLK rises
(setup) and for a moment after (hold), as for any latch-based clock gate.

**Circuit** (15 transistors, [reference schematic](zuloom__clkgate_1.spice),
nfet_01v8 and pfet_01v8_hvt, all L 0.15):

- an inverter makes X = !GATE (n 0.42, p 0.42), so that the latch's one
  stage, which inverts, stores GATE itself on node Q;
- the latch node Q.  Pull-up: VPWR - p(X) - M - p(CLK) - Q, on only while
  CLK is low (write 1), and a keeper p(Y) from VPWR, on only while CLK is
  high and Q is 1.  Pull-down: Q - n(Y) - N1 - n(X) - VGND (write 0; Y is
  high whenever CLK is low), and a keeper Q - n(CLK) - K - n(N3) - VGND, on
  only while CLK is high and Q is 0.  All seven devices 0.42;
- Y = NAND2(CLK, Q): p(Q) and p(CLK) in parallel (0.87 each), n(CLK) on top
  of n(Q) (0.60 each).  Y carries, besides the output inverter, the latch's
  two Y gates and a met1 run from the NAND to them, more than dlclkp_1's
  NAND output carries, so the NAND is wider than dlclkp_1's (p 0.64, n 0.42
  in the kit's `sky130_fd_sc_hd.spice`): GCLK's edges are held no slower
  than dlclkp_1's (the CLK->GCLK rows of the figures below).  0.87 and 0.60
  are the widest the layout's band allows; p(Q) is as wide as p(CLK) only
  because they share one diffusion height.  While CLK is high, Y = !Q, and the latch takes Y as
  its feedback; N3, the node between the NAND's nfets, is high only while CLK
  is high and Q is 0 (n(CLK) charges it from Y) and is held low by n(Q)
  whenever Q is 1;
- GCLK = !Y (n 0.65, p 1.00, the drive of dlclkp_1's GCLK).

Why this latch.  Its only clocked devices are p(CLK) and n(CLK) of Q's
networks (both 0.42) besides the NAND's own two, and none drives a node that
moves with GATE held: with GATE=0, Q is held at 0 by n(Y)-n(X) in both clock
phases, Y stays high, X stays high.  p(CLK) sits beside Q, so that with
GATE=0 its other side M decays to about |Vtp| and its channel barely
inverts; the NAND's n(CLK) sits beside Y, so that with Q=0 N3 charges to
VPWR-Vt once and that channel stays off (and with Q=1, N3 is already low
when CLK rises: the fast GCLK rise).  Q's pull-up and pull-down are
complementary in every state (no ratioed write, no keeper fighting a write:
the failed single-nfet write of KIT-NOTES, "ngspice", does not arise) in
every state the cell reaches, and the latch is static in all of them.  The keeper of Q=0 takes N3, not Y: Y is still high for a
moment after CLK rises on Q=1, and a keeper enabled by Y and CLK would pull
Q down in that race (worse with slow CLK edges); N3 is low whenever Q is 1.
Without that keeper, Q=0 floats while CLK is high after GATE has risen, and
leakage (the hvt pfets' against the nfet's) pulls it up, the faster the
hotter and the faster the corner, until GCLK rises: hence the two extra
devices.

**Size**: 10 sites, 4.60 x 2.72 um (views/zuloom.lef; 12.51 um2), the target; dlclkp_1 is 14
sites (17.52 um2 in reports/char_tt.txt).  The n row needs one diffusion break (its graph has four
odd nodes: X, VGND, Y, GCLK); the floor plan and every pitch that is not the
minimum are explained in the generator's header ([clkgate_1.tcl](clkgate_1.tcl)).

**Figures held** (definition): CLK->GCLK rise and fall delay no slower than
dlclkp_1's, CLK capacitance no larger, and the energy of a CLK cycle with
GATE low no larger, both cells extracted from their layouts and simulated in
the same run (the figures below, from `make char CORNER=tt`,
reports/char_tt.txt; tests/cell_figures.test holds them).  The CLK cycle
rows count what a real driver of CLK burns: the supply's energy over the
cycle and C V^2 of the CLK pin, the rise's share less the fall's.  The same
figures at ss and ff stand in reports/char_ss.txt and reports/char_ff.txt
(`make char CORNER=ss`, `make char CORNER=ff`), where no target holds them.
With GATE low and CLK running, GCLK stays low at every corner
(tests/cell_runmode.test, on the extracted netlist).

**Source and views**: generator [clkgate_1.tcl](clkgate_1.tcl) (`zu::leaf clkgate_1`),
functional model [zuloom__clkgate_1.v](zuloom__clkgate_1.v); library views in
[views/](../../views): `zuloom.lef`, `zuloom__{tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95}.lib`, `zuloom.v`.

## Beside the kit

<!-- figures of clkgate_1: written by zu::datasheet from reports/char_tt.txt; do not edit -->
Size: 10 sites, 4.60 x 2.72 um (views/zuloom.lef).

From reports/char_tt.txt, written by `make char CORNER=tt` (or `make views`): zuloom characterization, corner tt (model tt, 25 C, 1.80 V); both cells extracted from their layouts the same way (capacitance, kit stress parameters) and simulated in the same ngspice run.

| figure | zuloom__clkgate_1 | sky130_fd_sc_hd__dlclkp_1 | unit |
|---|---:|---:|---|
| area | 12.51 | 17.52 | um2 |
| CLK->GCLK rise | 121.7 | 127.2 | ps |
| CLK->GCLK fall | 117.7 | 123.5 | ps |
| GCLK rise transition | 50.7 | 51.2 | ps |
| GCLK fall transition | 31.3 | 32.3 | ps |
| setup GATE rise | 322.7 | 141.9 | ps |
| setup GATE fall | 97.3 | 152.7 | ps |
| hold GATE rise | -215.3 | -57.9 | ps |
| hold GATE fall | -79.1 | -118.5 | ps |
| min pulse CLK low | 305.6 | 215.4 | ps |
| pin cap CLK rise/fall | 3.57/3.58 | 4.25/4.01 | fF |
| pin cap GATE rise/fall | 1.62/1.46 | 1.81/1.75 | fF |
| leakage mean (min..max) | 9.31 (5.68..15.15) | 10.03 (8.35..12.56) | pW |
| CLK cycle, GATE low: supply+CLK+others | 0.09+10.46+0.00=10.56 | 26.32+13.79+0.00=40.12 | fJ |
| CLK cycle, GATE high: supply+CLK+others | 38.14+12.85-0.00=51.00 | 59.79+14.72+0.00=74.52 | fJ |

Delays at input slew 0.0531 ns, load 0.0034 pF; constraints and pulse widths at 0.01 ns slews, load 0.0005 pF; violation: 10 % delay degradation (setup, recovery, pulse width), GCLK moving > 10 % of the supply (hold, removal).

Calibration of the characterizer, our sky130_fd_sc_hd__dlclkp_1 against the kit's own Liberty: delays, transitions and pin capacitances together: median |err| 2.1 %, worst 15.9 % over 200 numbers.

Models and calibration of each corner, from reports/char_tt.txt, char_ss.txt, char_ff.txt (`make char CORNER=<corner>`, or `make views` for every corner):

| corner | models | calibration: every peer's delays and transitions, median \|err\| |
|---|---|---:|
| tt | libs.tech/combined section tt for every figure | 3.2 % |
| ss | libs.tech/combined section ss for constraints, power, capacitance and leakage; delays and transitions are libs.tech/combined tt times libs.tech/ngspice ss over tt, point by point, all at 100 C and 1.60 V | 4.7 % |
| ff | libs.tech/combined section ff for constraints, power, capacitance and leakage; delays and transitions are libs.tech/combined tt times libs.tech/ngspice ff over tt, point by point, all at -40 C and 1.95 V | 3.8 % |
<!-- end of figures -->

clkgate_1 stores GATE while CLK is high (its definition says `stores yes`).
Its function bench (tests/cases/clkgate_1.vectors) catches a copy with CLK
and GATE exchanged and a copy whose latch no longer gets its feedback Y (the
gates Y drives inside the latch tied low): tests/cell_function.test,
function-clkgate_1-damage-1 and function-clkgate_1-damage-feedback, print
the steps that catch them.  No gate checks the keeper devices alone (p(Y), or n(CLK)-n(N3)): with them
cut, Q floats while CLK is high, and a floating node's slow leak does not
show within the bench's 5 ns steps.
