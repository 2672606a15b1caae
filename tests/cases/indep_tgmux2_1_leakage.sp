* indep_tgmux2_1_leakage.sp -- independent bench (hand-written, not generated
* by the characterizer): leakage of zuloom__tgmux2_1 (X = S ? A1 : A0) in
* its eight input states, by DC operating point, one op a state in the same
* session (the inputs held by sources va0, va1, vs, changed with alter),
* in binary order of (A0, A1, S), as zu::cell::assignments lists them:
*   s1 !A0&!A1&!S   s2 !A0&!A1&S   s3 !A0&A1&!S   s4 !A0&A1&S
*   s5 A0&!A1&!S    s6 A0&!A1&S    s7 A0&A1&!S    s8 A0&A1&S
* gmin and abstol sit far below the cell's few-pA currents.  X unloaded (a
* capacitor draws nothing at DC).  Prints
*   x_<state> = <X, V>   (X as the function says: a check of the state)
*   leak_<state> = <supply current i(vdd), A>   (negative: drawn from the supply)
* Run from a folder holding params.sp (.lib models, .temp, .param supply)
* and dut.spice (pins A0 A1 S VGND VNB VPB VPWR X).
.include params.sp
.include dut.spice
.options gmin=1e-15 abstol=1e-15
* the control block reads supply as a vector
.csparam supply='supply'
vdd vpwr 0 'supply'
va0 a0 0 0
va1 a1 0 0
vs s 0 0
xdut a0 a1 s 0 0 vpwr vpwr x zuloom__tgmux2_1
.control
* s1: A0 0 A1 0 S 0
alter va0 dc = 0
alter va1 dc = 0
alter vs dc = 0
op
echo "x_s1 = $&v(x)"
echo "leak_s1 = $&i(vdd)"
* s2: A0 0 A1 0 S 1
alter va0 dc = 0
alter va1 dc = 0
alter vs dc = $&supply
op
echo "x_s2 = $&v(x)"
echo "leak_s2 = $&i(vdd)"
* s3: A0 0 A1 1 S 0
alter va0 dc = 0
alter va1 dc = $&supply
alter vs dc = 0
op
echo "x_s3 = $&v(x)"
echo "leak_s3 = $&i(vdd)"
* s4: A0 0 A1 1 S 1
alter va0 dc = 0
alter va1 dc = $&supply
alter vs dc = $&supply
op
echo "x_s4 = $&v(x)"
echo "leak_s4 = $&i(vdd)"
* s5: A0 1 A1 0 S 0
alter va0 dc = $&supply
alter va1 dc = 0
alter vs dc = 0
op
echo "x_s5 = $&v(x)"
echo "leak_s5 = $&i(vdd)"
* s6: A0 1 A1 0 S 1
alter va0 dc = $&supply
alter va1 dc = 0
alter vs dc = $&supply
op
echo "x_s6 = $&v(x)"
echo "leak_s6 = $&i(vdd)"
* s7: A0 1 A1 1 S 0
alter va0 dc = $&supply
alter va1 dc = $&supply
alter vs dc = 0
op
echo "x_s7 = $&v(x)"
echo "leak_s7 = $&i(vdd)"
* s8: A0 1 A1 1 S 1
alter va0 dc = $&supply
alter va1 dc = $&supply
alter vs dc = $&supply
op
echo "x_s8 = $&v(x)"
echo "leak_s8 = $&i(vdd)"
.endc
.end
