# clb -- the CLB tile

`zu::tile clb -lut K -tracks W` (in Magic after `zuloom.tcl`, or `make tile`)
builds the fabric's logic tile from zuloom cells: a K-input LUT, an output
register with a bypass, connection boxes, output drivers and a disjoint
switch box with W tracks a side, configured through latches written column
by column.  K is 3 to 4 and W 2 to 4 (`spec.tcl`, `tile clb`); the spec's
tile is K = 4, W = 4.  It is built as a netlist and as a layout: placed
by Tcl, routed by OpenROAD, clean in DRC and LVS alone and with a copy of
itself abutted on either side ([Layout](#layout)).

| what | where |
|---|---|
| the generator: ports, bits, instances | [clb.tcl](clb.tcl) (`zu::tilegen::clb`) |
| writing the tile, its checks, its description | `zu/fabric/tile.tcl` (`zu::tile`) |
| configurations and their load sequence | `zu/fabric/bitstream.tcl` (`zu::bitstream`) |
| testbenches of a configured tile (iverilog) | `zu/fabric/tilesim.tcl` |
| timing of a configured tile (OpenSTA) | `zu/fabric/tilesta.tcl` |
| the spec's tile: structural Verilog, description | [zuloom_clb_l4_t4.v](zuloom_clb_l4_t4.v), [zuloom_clb_l4_t4.txt](zuloom_clb_l4_t4.txt) |
| its reference netlist for LVS (the cells' schematics joined by the Verilog) | `build/tiles/zuloom_clb_l4_t4/zuloom_clb_l4_t4.spice` (written, not committed) |
| gates | `tests/tile_netlist.test`, `tile_bitstream.test`, `tile_function.test`, `tile_sta.test`, `tile_spice.test`, `tile_layout.test`, `tile_layout_sta.test`, `tile_report.test` |
| the configured tile at transistor level beside OpenSTA (ngspice) | `zu/fabric/tilespice.tcl` |
| the floorplan: rows, ports, which ports face each other | [clb.tcl](clb.tcl) (`zu::tilegen::clb_floor`, `clb_pins`, `clb_partners`) |
| placement by Tcl: packing, taps, fills, straps, the placement check | `zu/fabric/tileplace.tcl` (`zu::tile_place`, `zu::tile_place_faults`) |
| routing by OpenROAD, the track sets | `zu/fabric/tileroute.tcl` (`zu::tile_route`) |
| the layout in Magic, DRC and LVS of the tile and of abutted pairs | `zu/fabric/tilelayout.tcl` (`zu::tile_layout_run`) |
| the layout's report and picture | `zu/fabric/tilereport.tcl`; [reports/tile_clb.txt](../../reports/tile_clb.txt), [zuloom_clb_l4_t4.png](zuloom_clb_l4_t4.png) |

Other K and W go to `build/tiles/zuloom_clb_l<K>_t<W>/`.

## Architecture

```
  run mode (the LUT, the register and the routing)

  trk_w[t], trk_n[t] --> connection box i: 4:1 of 3 tgmux2_1 (bits cb_i_0, cb_i_1) --> LUT input i
                                                                                        | selects level i
  lut_0 .. lut_(2^K-1) (cfglat_1) --> LUT tree: 2^K - 1 tgmux2_1 ------------------> lut_out
                                                                                   |         |
                                                     ff: dfrtp_1 (CLK clk, RESET_B rst_n)    |
                                                                                   | Q       |
                                                     bypass: tgmux2_1 (bit ff: 1 = Q) <------+
                                                                                   | clb_out
                                   ob_e_t, ob_s_t: tbuf_2 (a bit each) <-----------+
                                                 |
                                   trk_e[t], trk_s[t]

  switch box (disjoint): trk_a[t] --sb_a_b_t: tbuf_2--> trk_b[t], for each t and sides a != b of n, e, s, w

  configuration (frames: a column at a time)

                col[0]      col[1]     ..  col[C-1]          cfg_clk (to every cg_c's CLK)
                  |           |               |
                cg_0        cg_1       ..   cg_(C-1)          clkgate_1: GATE col[c]
                  | wl_0      | wl_1          | wl_(C-1)      word lines (the latches' WL)
  bl_in[r] -buf_4-+- bl_out[r] (the bit line of row r, read by the latch of row r in every column) --> east edge
  cfg_rst_n_in -buf_4- cfg_rst_n_out --> east edge
                          +--> rst_c: buf_4 a column --> the column's RESET_B
```

- **LUT.** Truth-table bit i is the output for input value i, input 0 the
  least significant; level l of the tree is selected by LUT input l.  No
  select net needs a buffer at K <= 4: the largest, input 0's, drives
  2^(K-1) = 8 S pins, within the `max_fanout` of 10 (`spec.tcl`, `sdc`)
  that `zu::tile` checks every net against.
- **Register.** A dfrtp_1 on the LUT output, clocked by the user clock
  `clk` and cleared by the tile reset `rst_n`; bit `ff` picks it (1) or the
  LUT (0, the bypass).
- **Inputs.** LUT input i reads one of four tracks of the west and north
  channels: candidate v is track (i + v/2) mod W of side w (v even) or n
  (v odd); every track of those sides reaches two inputs.  The bits' table
  below names each input's candidates.
- **Output.** A tbuf_2 from the CLB output onto every track of the east
  and south channels, each with its own bit.
- **Switch box.** Disjoint: track t of each side drives track t of each
  other side through a tbuf_2 with its own bit, 12 W drivers.  A track is
  driven by at most one of its drivers in any configuration the bitstream
  writer accepts; after a configuration reset every bit is 0, so every
  tbuf_2 is off and no track is driven.
- **Configuration.** Bit b sits in column b / R, row b mod R (R = 9 bits a
  column, `spec.tcl`).  Column c's word line is the GCLK of its clkgate_1,
  whose GATE is the column select `col[c]`: the configuration clock
  reaches a column's latches only while that column is selected, and in
  run mode (no column selected) stops at the clock gates' CLK pins.  Bit
  lines and the configuration reset enter at the west edge and leave,
  buffered by a buf_4, at the east edge; column selects and the clocks
  pass from the north edge to the south edge on one net.  So tiles chain
  by abutment: tiles in a row share bit lines (each tile repeats them),
  tiles in a column share column selects, as in frame-based configuration
  (FABulous).  In an array, selecting a column writes that column of every
  tile in the array's column with its own row's bit lines.
- **Loading.** `zu::bitstream clb <file>` turns a configuration (a Tcl
  dict: `lut` in hex, `ff`, `inputs`, `out`, `switch`, `bits`; the header of
  `zu/fabric/bitstream.tcl`; an example in `tests/cases/tile_and4.cfg`)
  into the load sequence: a configuration reset, then each column's bits
  on `bl_in` with its select high and one `cfg_clk` pulse.  It refuses two
  drivers on a track, a loop of switch-box drivers, and any track, input,
  bit or key the tile lacks.

## What the gates run

- `tests/tile_function.test`: every K and W spec.tcl allows (-lut 3, 4 by -tracks 2, 3, 4),
  loaded through its configuration ports in iverilog on the library
  Verilog (`views/zuloom.v`, with its specify delays): AND, XOR, a 2:1 mux
  and five truth tables drawn with a fixed seed, every input value, from
  tracks through the connection boxes and back onto a track; each LUT
  input through each of its candidates; the registered path with `clk` and
  `rst_n`; every switch-box connection alone, at 0 and at 1, every other
  track undriven; every track undriven after a configuration reset.  Three
  faults planted as patches on a copy of the netlist are caught there.
  iverilog 13 does not run the models' timing checks ($setuphold): their
  windows are not checked in this bench.
- `tests/tile_netlist.test`: the circuit read back from the Verilog (the
  tree, the register and bypass, the connection boxes, the drivers, the
  switch box, the configuration nets), the reference netlist against it,
  the committed files and these tables against what `zu::tile` writes now,
  `zu::tile` in Magic, its checks and its errors.
- `tests/tile_bitstream.test`: the bits and the load sequence of
  configurations, and every refusal.
- `tests/tile_sta.test`: OpenSTA on a configured tile with our tt Liberty
  and the kit's (`zu/fabric/tilesta.tcl`, its header says why each step):
  the configuration becomes `set_case_analysis` on every bit and
  `set_disable_timing` on every driver that is off, and each disabled
  driver's output is cut from its track with its pin capacitance left on
  the track as load (OpenSTA 3.1.0 finds combinational loops through the
  switch box without reading the disables, and cut real paths to break
  them).  Two clocks of the spec's period, the user clock and the
  configuration clock; each port's delays against the clock of the storage
  cells it reaches; the SDC read back against `spec.tcl`.  At tt, 10 ns,
  for the spec's tile (`tclsh tests/all.tcl -file tile_sta.test` prints
  them, lines `tile_sta: 4/4 ff0` and `ff1`): the track-to-track path
  through the LUT has 3.83 ns of setup slack (w0 through the connection
  box, the LUT tree, the bypass and ob_e_0 to e0), the register's D 6.30,
  its clock to a track 7.03, its clear's recovery 8.01; worst hold
  1.74 ns; every storage cell's data and clear pin constrained and every
  clock pin clocked.  Tracks no enabled driver drives are the only
  unconstrained endpoints OpenSTA names, and the test requires that no
  path reaches them.
- `tests/tile_spice.test`: those OpenSTA paths against ngspice
  (`zu/fabric/tilespice.tcl`).  The spec's tile is built of our cells'
  Magic-extracted netlists (capacitance, the kit's stress parameters: the
  netlists the Liberty was characterized from), loaded through its ports
  with the same load sequence (2 ns a step; every bit read back), then
  driven with the SDC's input slew and output load at tt.  At every net of
  each path OpenSTA's time (max over the late derate, min over the early)
  must lie within 5 % of ngspice's (`spec.tcl`, `tile_spice_rel`).  The run
  `tclsh tests/all.tcl -file tile_spice.test` printed (ns, input 50 % to
  output track 50 %):

  | path | ngspice | OpenSTA max | OpenSTA min |
  |---|---|---|---|
  | w0 to e0 through the LUT, rising | 1.3939 | 1.3547 | 1.3514 |
  | w0 to e0 through the LUT, falling | 1.9746 | 1.9710 | 1.9649 |
  | clk to e0 through the register, rising | 0.8492 | 0.8270 | 0.8269 |
  | clk to e0 through the register, falling | 0.7902 | 0.8025 | 0.8019 |

  The largest difference on any net is 3.1 %; edges swapped, min for max,
  a factor of 2 and tgmux2_1's delays halved in a Liberty copy all fail it.
  Only the spec's tile is simulated, not the other K and W.  The same tile
  of the cells' R+C extractions (`rc`, which counts coupling capacitance
  twice and has no stress parameters) ran 13-29 % slower than OpenSTA in one
  run outside the test: the figures hold for the extraction the Liberty was
  built from.

## Layout

![the spec's tile, routed](zuloom_clb_l4_t4.png)

The spec's tile as `make tile` drew it (KLayout, the kit's layer colours;
bit lines enter on the left, the tracks' east and west ports are the four
labels above the reset row): 57.96 x 54.40 um, 126 sites by 20 rows,
3153.02 um2, 38.93 um2 a configuration bit, 67.7 % of it our cells
(`reports/tile_clb.txt`, written by `make tile`).

- **Floorplan** (`zu::tilegen::clb_floor`).  The bottom nine rows are the
  configuration grid: a row of bits a row, each row's bit-line buffer at
  the west edge, every column's bit at the same x in every row, so that a
  column's word line runs straight down and a row's bit line straight
  across; one free site between columns lets the bits' outputs leave the
  grid.  The LUT tree and the bypass fill two slots beside the grid's
  first two columns, which hold the LUT's 16 bits.  Above the grid: the
  register and the clock gates (each over its column), then the reset
  chain and the columns' reset buffers.  Above those, two rows a track
  index: the twelve switch-box drivers of index t and the two output
  drivers onto e<t> and s<t>, spread along the rows, with the connection
  box of LUT input t at the west end (it reads tracks t and t+1 of the
  west and north channels).  Grouping the drivers by track index keeps the
  four nets of an index in their two rows; an earlier floorplan that
  packed the drivers left to right into the rows above the grid took 4
  minutes of detailed route on 4 cores (a run outside the tests), where
  this one takes 37 s on 2.
- **Taps and fills** (`zu/fabric/tileplace.tcl`, its header says why).
  The kit's `sky130_fd_sc_hd__tapvpwrvgnd_1` sits in three fixed slots a
  row: beside the LUT slots, in the middle of the grid and after its last
  column (at 11.04, 34.50 and 52.90 um), the inner rows taking every other slot
  (a checkerboard: the two rows sharing a well band tap every slot), the
  bottom and top rows every slot.  Slots more than 15 um apart make every
  tap needed: `tests/tile_layout.test` takes one away and Magic's latch-up
  rules (LU.2, LU.3) find it.  The kit's fill cells close every gap, so
  each row's met1 rails run from edge to edge.
- **Ports** (`zu::tilegen::clb_pins`).  Each port lies exactly opposite
  its partner (`clb_partners`): bit lines and the configuration reset on
  the west and east edges at their rows (met3); the west and east tracks
  of index t in the first row of track t's drivers (met3); the north and
  south tracks near the east edge, three met2 tracks apart; the column
  selects and the three clocks and resets that pass down the tile as met4
  stripes from the bottom edge to the top (one net each), a column's
  select over its clock gate.  The placement check reads the ports back
  from the routed DEF and fails a port off its partner.
- **Power.**  The rows' met1 rails (OpenROAD's pdngen, followpins) reach
  both side edges; a VPWR and a VGND strap of 1.6 um on met4 in each half
  of the tile, at the same x in every tile, reach the top and bottom
  edges; both are pins on met4.  The tile's reference netlist has the two
  supplies only: its taps tie every well to its rail.
- **Routing** (`zu/fabric/tileroute.tcl`).  OpenROAD reads the placement
  as it is (every cell FIRM), routes globally and in detail on met1 to
  met4 with seed 42; met5 stays free for the block that will use the tile.
  Magic builds the .mag and GDS (under `build/tiles/`, never committed)
  from the routed DEF and the cells' layouts: ours from `build/cells/`,
  the kit's read from `$PDK_ROOT`.
- **Track sets** (SPEC.md `track-ratio`).  The tile is routed on the kit's
  tracks (met1 0.34, met2 0.46 um: 1.353) and once more on a 1:1 set (met2
  at 0.34 um, offset 0.17).  In the run that wrote `reports/tile_clb.txt`
  the kit's set took 6411 um of wire and 1507 vias in 37 s of detailed
  route; the 1:1 set 6505 um and 1536 vias in 159 s (2 cores), and it left
  15 met3.6 (met3 area) errors in Magic and 3 m3.6 in KLayout, which the
  router does not check.  The tile keeps the kit's set, the one the block
  that places it routes on; the `track-ratio` row of `reports/unmet.txt`
  stays, with both results.

What the layout gates run (`tests/tile_layout.test`, on what `make test`
built into `build/tiles/`: the spec's tile on both track sets and the
-lut 3 -tracks 2 tile on the kit's):

- Magic `drc(full)` on the flattened tile and the kit's KLayout deck
  (feol, beol, offgrid): zero errors on the tile, on two tiles side by side
  and on two stacked.
- netgen LVS of Magic's extraction of the tile against the reference
  netlist `zu::tile` writes from the tile's Verilog, ports in order; of
  each pair against two tile netlists joined at their shared edge ports
  (`zu::tile_pair`: the pair's ports are labels on the first tile's pins,
  so a port that misses its partner leaves two nets where the reference
  has one).
- the placement check on the routed DEF (rows, sites, overlaps, rows
  filled edge to edge, ports opposite their partners).
- damaged copies, each caught by the gate named: one route segment of a
  LUT select net cut (LVS), one edge port moved one track along its edge
  (the pair's LVS), two cells overlapping by one site (the placement
  check), one tap taken from a row (LU.2/LU.3 in Magic's DRC).
- `tests/tile_layout_sta.test` (`zu/fabric/tilewires.tcl`): OpenRCX's
  SPEF of the routed tile at each corner's deck (total C in the decks'
  order), OpenSTA's track-to-track path through the LUT with it at tt and
  ss (ss slower), and, as the independent check, ngspice on Magic's
  capacitance extraction of the routed tile against that OpenSTA path at
  every net, within `tile_spice_rel` (5 %).  It misses: ngspice is 5 to
  10.75 % slower (`reports/unmet.txt`, row `tile layout_spice_rel`, with
  what was measured of the cause: Magic sees more capacitance on the path's
  nets than OpenRCX, part of it the routing over the cells' insides, which
  OpenRCX does not see through the LEF abstracts).  The path in
  `reports/tile_clb.txt`: trk_w[0] to trk_e[0] through a connection box,
  the LUT tree, the bypass and ob_e_0, 2.3491 ns at tt and 5.2054 ns at ss
  (OpenSTA with OpenRCX's wires, the late derate in it).
- `tests/tile_report.test`: `reports/tile_clb.txt` against the one `make
  test` rebuilt, the measured times aside.

## Tables

<!-- tile tables: written by zu::tile from the generator; do not edit -->
Generated by `zu::tile clb -lut 4 -tracks 4` (`make tile`): module `zuloom_clb_l4_t4`, 194 instances, 81 configuration bits in 9 columns of 9 rows.

| port | direction | width | edges | meaning |
|---|---|---|---|---|
| `trk_n` | inout | 4 | n | tracks of the north channel |
| `trk_e` | inout | 4 | e | tracks of the east channel |
| `trk_s` | inout | 4 | s | tracks of the south channel |
| `trk_w` | inout | 4 | w | tracks of the west channel |
| `clk` | input | 1 | n, s | user clock (the register's CLK) |
| `rst_n` | input | 1 | n, s | tile reset, active low (the register's RESET_B) |
| `cfg_clk` | input | 1 | n, s | configuration clock (every column's clock gate CLK) |
| `col` | input | 9 | n, s | column selects: col[c] high opens column c's clock gate (GATE) |
| `bl_in` | input | 9 | w | bit lines in, row r's value for the selected column |
| `bl_out` | output | 9 | e | bit lines out (buffered), to the next tile east |
| `cfg_rst_n_in` | input | 1 | w | configuration reset, active low: clears every bit |
| `cfg_rst_n_out` | output | 1 | e | configuration reset out (buffered), to the next tile east |

Configuration bits, in address order (bit b: column b / 9, row b mod 9):

| bit | name | column | row | meaning |
|---|---|---|---|---|
| 0 | `lut_0` | 0 | 0 | LUT truth-table bit 0: the output for inputs in3..in0 = 0000 |
| 1 | `lut_1` | 0 | 1 | LUT truth-table bit 1: the output for inputs in3..in0 = 0001 |
| 2 | `lut_2` | 0 | 2 | LUT truth-table bit 2: the output for inputs in3..in0 = 0010 |
| 3 | `lut_3` | 0 | 3 | LUT truth-table bit 3: the output for inputs in3..in0 = 0011 |
| 4 | `lut_4` | 0 | 4 | LUT truth-table bit 4: the output for inputs in3..in0 = 0100 |
| 5 | `lut_5` | 0 | 5 | LUT truth-table bit 5: the output for inputs in3..in0 = 0101 |
| 6 | `lut_6` | 0 | 6 | LUT truth-table bit 6: the output for inputs in3..in0 = 0110 |
| 7 | `lut_7` | 0 | 7 | LUT truth-table bit 7: the output for inputs in3..in0 = 0111 |
| 8 | `lut_8` | 0 | 8 | LUT truth-table bit 8: the output for inputs in3..in0 = 1000 |
| 9 | `lut_9` | 1 | 0 | LUT truth-table bit 9: the output for inputs in3..in0 = 1001 |
| 10 | `lut_10` | 1 | 1 | LUT truth-table bit 10: the output for inputs in3..in0 = 1010 |
| 11 | `lut_11` | 1 | 2 | LUT truth-table bit 11: the output for inputs in3..in0 = 1011 |
| 12 | `lut_12` | 1 | 3 | LUT truth-table bit 12: the output for inputs in3..in0 = 1100 |
| 13 | `lut_13` | 1 | 4 | LUT truth-table bit 13: the output for inputs in3..in0 = 1101 |
| 14 | `lut_14` | 1 | 5 | LUT truth-table bit 14: the output for inputs in3..in0 = 1110 |
| 15 | `lut_15` | 1 | 6 | LUT truth-table bit 15: the output for inputs in3..in0 = 1111 |
| 16 | `ff` | 1 | 7 | 1: the CLB output is the register's Q; 0: the LUT's output (bypass) |
| 17 | `cb_0_0` | 1 | 8 | LUT input 0 select, low bit (candidates 0-3: w0, n0, w1, n1) |
| 18 | `cb_0_1` | 2 | 0 | LUT input 0 select, high bit |
| 19 | `cb_1_0` | 2 | 1 | LUT input 1 select, low bit (candidates 0-3: w1, n1, w2, n2) |
| 20 | `cb_1_1` | 2 | 2 | LUT input 1 select, high bit |
| 21 | `cb_2_0` | 2 | 3 | LUT input 2 select, low bit (candidates 0-3: w2, n2, w3, n3) |
| 22 | `cb_2_1` | 2 | 4 | LUT input 2 select, high bit |
| 23 | `cb_3_0` | 2 | 5 | LUT input 3 select, low bit (candidates 0-3: w3, n3, w0, n0) |
| 24 | `cb_3_1` | 2 | 6 | LUT input 3 select, high bit |
| 25 | `ob_e_0` | 2 | 7 | the CLB output drives track e0 |
| 26 | `ob_e_1` | 2 | 8 | the CLB output drives track e1 |
| 27 | `ob_e_2` | 3 | 0 | the CLB output drives track e2 |
| 28 | `ob_e_3` | 3 | 1 | the CLB output drives track e3 |
| 29 | `ob_s_0` | 3 | 2 | the CLB output drives track s0 |
| 30 | `ob_s_1` | 3 | 3 | the CLB output drives track s1 |
| 31 | `ob_s_2` | 3 | 4 | the CLB output drives track s2 |
| 32 | `ob_s_3` | 3 | 5 | the CLB output drives track s3 |
| 33 | `sb_n_e_0` | 3 | 6 | switch box: track n0 drives track e0 |
| 34 | `sb_n_e_1` | 3 | 7 | switch box: track n1 drives track e1 |
| 35 | `sb_n_e_2` | 3 | 8 | switch box: track n2 drives track e2 |
| 36 | `sb_n_e_3` | 4 | 0 | switch box: track n3 drives track e3 |
| 37 | `sb_n_s_0` | 4 | 1 | switch box: track n0 drives track s0 |
| 38 | `sb_n_s_1` | 4 | 2 | switch box: track n1 drives track s1 |
| 39 | `sb_n_s_2` | 4 | 3 | switch box: track n2 drives track s2 |
| 40 | `sb_n_s_3` | 4 | 4 | switch box: track n3 drives track s3 |
| 41 | `sb_n_w_0` | 4 | 5 | switch box: track n0 drives track w0 |
| 42 | `sb_n_w_1` | 4 | 6 | switch box: track n1 drives track w1 |
| 43 | `sb_n_w_2` | 4 | 7 | switch box: track n2 drives track w2 |
| 44 | `sb_n_w_3` | 4 | 8 | switch box: track n3 drives track w3 |
| 45 | `sb_e_n_0` | 5 | 0 | switch box: track e0 drives track n0 |
| 46 | `sb_e_n_1` | 5 | 1 | switch box: track e1 drives track n1 |
| 47 | `sb_e_n_2` | 5 | 2 | switch box: track e2 drives track n2 |
| 48 | `sb_e_n_3` | 5 | 3 | switch box: track e3 drives track n3 |
| 49 | `sb_e_s_0` | 5 | 4 | switch box: track e0 drives track s0 |
| 50 | `sb_e_s_1` | 5 | 5 | switch box: track e1 drives track s1 |
| 51 | `sb_e_s_2` | 5 | 6 | switch box: track e2 drives track s2 |
| 52 | `sb_e_s_3` | 5 | 7 | switch box: track e3 drives track s3 |
| 53 | `sb_e_w_0` | 5 | 8 | switch box: track e0 drives track w0 |
| 54 | `sb_e_w_1` | 6 | 0 | switch box: track e1 drives track w1 |
| 55 | `sb_e_w_2` | 6 | 1 | switch box: track e2 drives track w2 |
| 56 | `sb_e_w_3` | 6 | 2 | switch box: track e3 drives track w3 |
| 57 | `sb_s_n_0` | 6 | 3 | switch box: track s0 drives track n0 |
| 58 | `sb_s_n_1` | 6 | 4 | switch box: track s1 drives track n1 |
| 59 | `sb_s_n_2` | 6 | 5 | switch box: track s2 drives track n2 |
| 60 | `sb_s_n_3` | 6 | 6 | switch box: track s3 drives track n3 |
| 61 | `sb_s_e_0` | 6 | 7 | switch box: track s0 drives track e0 |
| 62 | `sb_s_e_1` | 6 | 8 | switch box: track s1 drives track e1 |
| 63 | `sb_s_e_2` | 7 | 0 | switch box: track s2 drives track e2 |
| 64 | `sb_s_e_3` | 7 | 1 | switch box: track s3 drives track e3 |
| 65 | `sb_s_w_0` | 7 | 2 | switch box: track s0 drives track w0 |
| 66 | `sb_s_w_1` | 7 | 3 | switch box: track s1 drives track w1 |
| 67 | `sb_s_w_2` | 7 | 4 | switch box: track s2 drives track w2 |
| 68 | `sb_s_w_3` | 7 | 5 | switch box: track s3 drives track w3 |
| 69 | `sb_w_n_0` | 7 | 6 | switch box: track w0 drives track n0 |
| 70 | `sb_w_n_1` | 7 | 7 | switch box: track w1 drives track n1 |
| 71 | `sb_w_n_2` | 7 | 8 | switch box: track w2 drives track n2 |
| 72 | `sb_w_n_3` | 8 | 0 | switch box: track w3 drives track n3 |
| 73 | `sb_w_e_0` | 8 | 1 | switch box: track w0 drives track e0 |
| 74 | `sb_w_e_1` | 8 | 2 | switch box: track w1 drives track e1 |
| 75 | `sb_w_e_2` | 8 | 3 | switch box: track w2 drives track e2 |
| 76 | `sb_w_e_3` | 8 | 4 | switch box: track w3 drives track e3 |
| 77 | `sb_w_s_0` | 8 | 5 | switch box: track w0 drives track s0 |
| 78 | `sb_w_s_1` | 8 | 6 | switch box: track w1 drives track s1 |
| 79 | `sb_w_s_2` | 8 | 7 | switch box: track w2 drives track s2 |
| 80 | `sb_w_s_3` | 8 | 8 | switch box: track w3 drives track s3 |

Cells, and the same tile of kit cells (`tile-vs-kit`, cell area only: the sum of the cells' LEF sizes, before placement):

| our cell | count | area (um2) | kit cell | area (um2) |
|---|---|---|---|---|
| buf_4 | 19 | 142.64 | sky130_fd_sc_hd__buf_4 | 142.64 |
| cfglat_1 | 81 | 912.12 | sky130_fd_sc_hd__dfxtp_1 | 1621.56 |
| clkgate_1 | 9 | 112.61 | sky130_fd_sc_hd__dlclkp_1 | 157.65 |
| dfrtp_1 | 1 | 21.27 | sky130_fd_sc_hd__dfrtp_1 | 25.02 |
| tbuf_2 | 56 | 630.60 | sky130_fd_sc_hd__ebufn_2 | 630.60 |
| tgmux2_1 | 28 | 315.30 | sky130_fd_sc_hd__mux2_1 | 315.30 |
| **sum** | 194 | **2134.55** | | **2892.77** (ours 0.738 of it) |

<!-- end of tile tables -->
