rhota_trim cosimulation smoke test
.param vdd=1.8 target=21

* Drive the tester inputs
vclk clk 0 pulse(0 {vdd} 0 5n 5n 4.995u 10u)
vrst rst_n 0 pwl(0 0 20u 0 20.005u {vdd})
vtest test 0 {vdd}
vstore4 store4 0 0
vstore3 store3 0 {vdd}
vstore2 store2 0 0
vstore1 store1 0 {vdd}
vstore0 store0 0 {vdd}
ain [clk rst_n test store4 store3 store2 store1 store0] [clk_d rst_d test_d tin4 tin3 tin2 tin1 tin0] level_in
.model level_in adc_bridge(in_low={vdd/2} in_high={vdd/2})

* Run the search through Verilator
asearch [clk_d rst_d test_d cmp_d tin4 tin3 tin2 tin1 tin0] [t4 t3 t2 t1 t0 done_d] search
.model search d_cosim simulation="build/cosim/rhota_trim_cosim.so"

* Return the outputs to analog levels
aout [t4 t3 t2 t1 t0 done_d] [trim4 trim3 trim2 trim1 trim0 done] level_out
.model level_out dac_bridge(out_low=0 out_high={vdd} t_rise=5n t_fall=5n)

* Model an output that exceeds the target above the target index
* The index is TRIM xor 10000, so the top bit counts when TRIM4 is low.
bindex index 0 v = 16 * (1 - v(trim4) / {vdd}) + 8 * v(trim3) / {vdd} + 4 * v(trim2) / {vdd} + 2 * v(trim1) / {vdd} + v(trim0) / {vdd}
aabove [index] [above_d] level_index
.model level_index adc_bridge(in_low={target + 0.5} in_high={target + 0.5})

* Latch the decision on the rising edge
alatch above_d clk_d zero_d zero_d cmp_d cmp_n latch
.model latch d_dff(clk_delay=10n set_delay=10n reset_delay=10n)
alow zero_d pulldown
.model pulldown d_pulldown

.control
set num_threads=1
tran 10n 80u

* Read the result
meas tran index_end find v(index) at=79.9u
meas tran done_mid find v(done) at=60u
meas tran done_end find v(done) at=79.9u
let index_found = floor(index_end + 0.5)
let code_found = index_found - 16
let done_early = done_mid gt 0.9
let done_final = done_end gt 0.9
echo "smoke.index = $&index_found"
echo "smoke.code = $&code_found"
echo "smoke.done_early = $&done_early"
echo "smoke.done = $&done_final"
.endc
.end
