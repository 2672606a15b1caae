* indep_tbuf_2_leakage.sp -- independent bench (hand-written, not generated
* by the characterizer): leakage of zuloom__tbuf_2 (Z = A while EN = 1,
* high impedance while EN = 0) in its four input states, the disabled ones
* included, by DC operating point, one op a state in the same session (A,
* EN and Z held by sources va, ven, vz, changed with alter).  Z is held by
* an ideal source at A's value (0 or supply): the value a floating output
* was last driven to, held without drift (enabled, the cell drives the same
* value).  The supply's current alone is printed; the holding source's own
* (a few pA where the cell leaks into or out of Z) is not:
*   leak_a<A>_en<EN> = <supply current i(vdd), A>   (negative: drawn from the supply)
*   in the order leak_a0_en0 leak_a0_en1 leak_a1_en0 leak_a1_en1
* gmin and abstol sit far below the cell's few-pA currents.
* Run from a folder holding params.sp (.lib models, .temp, .param supply)
* and dut.spice (pins A EN VGND VNB VPB VPWR Z).
.include params.sp
.include dut.spice
.options gmin=1e-15 abstol=1e-15
* the control block reads supply as a vector
.csparam supply='supply'
vdd vpwr 0 'supply'
va a 0 0
ven en 0 0
vz z 0 0
xdut a en 0 0 vpwr vpwr z zuloom__tbuf_2
.control
* A 0, EN 0 (Z held at 0)
alter va dc = 0
alter ven dc = 0
alter vz dc = 0
op
echo "leak_a0_en0 = $&i(vdd)"
* A 0, EN 1 (Z driven to 0)
alter va dc = 0
alter ven dc = $&supply
alter vz dc = 0
op
echo "leak_a0_en1 = $&i(vdd)"
* A 1, EN 0 (Z held at 1)
alter va dc = $&supply
alter ven dc = 0
alter vz dc = $&supply
op
echo "leak_a1_en0 = $&i(vdd)"
* A 1, EN 1 (Z driven to 1)
alter va dc = $&supply
alter ven dc = $&supply
alter vz dc = $&supply
op
echo "leak_a1_en1 = $&i(vdd)"
.endc
.end
