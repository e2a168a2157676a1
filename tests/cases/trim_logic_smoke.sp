trim_logic smoke test, start-up trim around a behavioural core
* ============================================================================
* trim_logic_smoke.sp    trim_logic wrapper in one start-up trim
* ============================================================================
* This deck tests the logic and its wrapper only. The core and comparator
* are behavioural sources, so no figure here describes the analog blocks.

.param vdd       = 1.2
.param offset_mv = 7.1
.param step_mv   = 2.16

.lib cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../netlist/trim_logic.spice

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------
* The pins hold weight -13 until 130 ns and +22 after it.

vvdd     vdd     0 {vdd}
vclk     clk     0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vrst_n   rst_n   0 pwl(0 0 22n 0 22.05n {vdd})
vtest_en test_en 0 0
vw0      w0      0 pwl(0 {vdd} 130n {vdd} 130.05n 0)
vw1      w1      0 pwl(0 0     130n 0     130.05n {vdd})
vw2      w2      0 pwl(0 {vdd} 130n {vdd} 130.05n {vdd})
vw3      w3      0 pwl(0 {vdd} 130n {vdd} 130.05n 0)
vw4      w4      0 pwl(0 0     130n 0     130.05n {vdd})
vw5      w5      0 pwl(0 {vdd} 130n {vdd} 130.05n 0)

* ----------------------------------------------------------------------------
* Logic under test
* ----------------------------------------------------------------------------

xlogic clk rst_n dec test_en w0 w1 w2 w3 w4 w5
+      wc0 wc1 wc2 wc3 wc4 wc5 t0 t1 t2 t3 t4 cmp_en trim_done vdd 0
+      trim_logic

* ----------------------------------------------------------------------------
* Behavioural core and comparator
* ----------------------------------------------------------------------------
* The offset scales with the weight like the real one, and the trim code
* lowers SUMP - SUMN by one step per code about the mid code 15.5. The
* decision is continuous, which is enough because the code settles long
* before the falling edge.

bweight weight 0 v = (v(wc5) > {vdd/2} ? -1 : 1) *
+ ((v(wc4) > {vdd/2})*16 + (v(wc3) > {vdd/2})*8 + (v(wc2) > {vdd/2})*4
+ + (v(wc1) > {vdd/2})*2 + (v(wc0) > {vdd/2}))

btrim trim 0 v = (v(t4) > {vdd/2})*16 + (v(t3) > {vdd/2})*8
+ + (v(t2) > {vdd/2})*4 + (v(t1) > {vdd/2})*2 + (v(t0) > {vdd/2})

bcore  out 0 v = v(weight) / 31 * ({offset_mv} - {step_mv} * (v(trim) - 15.5)) * 1m
bcmp   dec 0 v = v(cmp_en) > {vdd/2} ? {vdd/2} * (1 + tanh(v(out) / 100u)) : 0

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* tests/test_trim_logic.py runs this deck for more than one offset and
* judges the printed values.

.control
set num_threads=1
save v(vdd) v(trim_done) v(trim) v(weight)
tran 50p 140n

meas tran supply        find v(vdd) at=1n
let half = supply / 2
meas tran trim_done_s   when v(trim_done)=$&half rise=1
meas tran trim_code     find v(trim)   at=125n
meas tran weight_reset  find v(weight) at=15n
meas tran weight_trim   find v(weight) at=80n
meas tran weight_pins_a find v(weight) at=125n
meas tran weight_pins_b find v(weight) at=138n

let trim_done_ns = trim_done_s * 1e9
print trim_done_ns
print trim_code
print weight_reset
print weight_trim
print weight_pins_a
print weight_pins_b
.endc

.end
