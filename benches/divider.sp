* RHOTA divider code sweep

* Supply and the driven output
vin VIN 0 {vdd}
vout_source vout_source 0 1.2
rout vout_source VOUT 1

* Trim and test pins, set by the sweep
vtest TEST 0 0
vtrim4 TRIM4 0 0
vtrim3 TRIM3 0 0
vtrim2 TRIM2 0 0
vtrim1 TRIM1 0 0
vtrim0 TRIM0 0 0

xdivider VIN 0 VOUT FB TEST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 rhota_divider

.control
option numdgt=8
save v(VIN) v(VOUT) v(FB)
op
set sweep = $curplot
let supply = v(VIN)
let outputs = vector(32)
let shifted = vector(32)
let index = 0

* Step the tap index from 0 to 31, where TRIM is the index with bit 4 inverted
* Each code is read in normal mode and then in test mode, where the half-step segment is in the leg.
foreach bit4 1 0
  foreach bit3 0 1
    foreach bit2 0 1
      foreach bit1 0 1
        foreach bit0 0 1
          let level4 = {$sweep}.supply * $bit4
          let level3 = {$sweep}.supply * $bit3
          let level2 = {$sweep}.supply * $bit2
          let level1 = {$sweep}.supply * $bit1
          let level0 = {$sweep}.supply * $bit0
          alter vtrim4 dc = $&level4
          alter vtrim3 dc = $&level3
          alter vtrim2 dc = $&level2
          alter vtrim1 dc = $&level1
          alter vtrim0 dc = $&level0
          alter vtest dc = 0
          op
          let {$sweep}.outputs[{$sweep}.index] = 1.0 * v(VOUT) / v(FB)
          destroy
          let level_test = {$sweep}.supply
          alter vtest dc = $&level_test
          op
          let {$sweep}.shifted[{$sweep}.index] = 1.0 * v(VOUT) / v(FB)
          destroy
          let {$sweep}.index = {$sweep}.index + 1
        end
      end
    end
  end
end

* Report the steps, the ends of the range and the test-mode shift
setplot $sweep
let steps = (outputs[1,31] - outputs[0,30]) * 1000
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let range_low = (outputs[0] - 1.2) * 1000
let range_high = (outputs[31] - 1.2) * 1000
let middle = (outputs[16] - 1.2) * 1000
let shift = (outputs - shifted) * 1000
let shift_min = vecmin(shift)
let shift_max = vecmax(shift)
let shift_middle = shift[16]
echo "step_min_mv = $&step_min"
echo "step_max_mv = $&step_max"
echo "range_low_mv = $&range_low"
echo "range_high_mv = $&range_high"
echo "middle_error_mv = $&middle"
echo "half_step_middle_mv = $&shift_middle"
echo "half_step_min_mv = $&shift_min"
echo "half_step_max_mv = $&shift_max"
.endc
.end
