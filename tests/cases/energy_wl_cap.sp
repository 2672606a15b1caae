* energy_wl_cap.sp -- a bench for tests/cell_energy.test, written apart from
* the characterizer: the capacitance the WL pin of zuloom__cfglat_1 presents,
* measured on its own as the whole charge WL's source delivers on an edge
* (until everything has settled) over the supply, with the latch released and
* empty (RESET_B 1, D 0, Q 0), WL rising at 3 ns and falling at 7 ns with
* 0.0531329 ns slews, Q loaded with 0.00340191 pF (the characterizer's report
* point at tt).  Run from a folder holding params.sp and dut.spice.
.include params.sp
.include dut.spice
.options method=gear
.param ramp='0.0531329n/0.6'
vdd vpwr 0 'supply'
vd d 0 0
vrb rb 0 pwl(0 0 0.99n 0 1.01n 'supply')
vwl wl 0 pwl(0 0 '3n-ramp/2' 0 '3n+ramp/2' 'supply' '7n-ramp/2' 'supply' '7n+ramp/2' 0)
xdut d rb wl 0 0 vpwr vpwr q zuloom__cfglat_1
cq q 0 0.00340191p
.meas tran wl_charge_rise integ i(vwl) from='3n-ramp/2' to='7n-ramp/2'
.meas tran wl_charge_fall integ i(vwl) from='7n-ramp/2' to='11n-ramp/2'
.meas tran q_max max v(q) from=2n to=11n
.control
tran 1p 11n 0 5p
.endc
.end
