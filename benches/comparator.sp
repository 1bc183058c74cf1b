RHOTA comparator decisions, offset and idle current

* Tighten the tolerance, since at the default one the node voltages are good only to about 1 mV, the size of the test steps.
.option reltol=1e-5

* Supplies of the comparator and of its logic load
VVIN vin 0 {vdd}
VLOAD vload 0 {vdd}

* Regulator output with its load capacitor
* Step VOUT in 1 mV steps about the target while CLK is low, flipping the sign often to expose any memory of the last decision.
* Then ramp it by 0.5 mV a period from 12 mV below to 12 mV above, slowly enough that each decision sees a fixed input.
VOUTS outsrc 0 PWL(0u 1.2 10.5u 1.2 11u 1.201 20.5u 1.201 21u 1.199 30.5u 1.199 31u 1.199
+ 40.5u 1.199 41u 1.201 50.5u 1.201 51u 1.201 60.5u 1.201 61u 1.198 70.5u 1.198 71u 1.202
+ 80.5u 1.202 81u 1.197 90.5u 1.197 91u 1.203 100.5u 1.203 101u 1.199 110.5u 1.199
+ 111u 1.201 120.5u 1.201 121u 1.1878 610u 1.21225)
ROUTS outsrc out 20
COUT out 0 100p

* Tester target through its source resistance
VTGTS tgtsrc 0 1.2
RTGTS tgtsrc tgt 1k

* Tester clock and test pin
* Drop TEST after the ramp and keep CLK running, as in normal mode.
VCLKS clksrc 0 PULSE(0 {vdd} 5u 3n 3n 4.997u 10u)
RCLKS clksrc clk 200
VTSTS tstsrc 0 PWL(0 {vdd} 610.5u {vdd} 610.51u 0)
RTSTS tstsrc test 1k

XDUT vin 0 out tgt clk test cmp rhota_comparator

* Logic input on CMP
XLN cmpb cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XLP cmpb cmp vload vload sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save v(cmp) v(out) v(tgt) v(vin) i(VVIN)
.tran 2n 660u 0 10n

.control
run
meas tran supply find v(vin) at=1u

* Score the 1 mV decisions
* Read CMP just before the falling edge, when the logic takes it, and again at the end of the reset phase, which it must survive.
echo scoring the 1 mV steps
compose offset_mv values 1 (-1) (-1) 1 1 (-2) 2 (-3) 3 (-1) 1
let wrong = 0
let k = 0
while k lt 11
  let t_read = 19.99u + k*10u
  let t_held = 24.99u + k*10u
  meas tran cmp_level find v(cmp) at=$&t_read
  meas tran cmp_held find v(cmp) at=$&t_held
  let decided = cmp_level gt supply / 2
  let held = cmp_held gt supply / 2
  let wanted = offset_mv[k] gt 0
  let step_mv = offset_mv[k]
  echo step $&k at $&step_mv mV reads $&decided and holds $&held
  if decided ne wanted
    let wrong = wrong + 1
  end
  if held ne wanted
    let wrong = wrong + 1
  end
  let k = k + 1
end
echo wrong_decisions = $&wrong

* Find the trip point on the ramp
* Take the differential just before each rising edge, so that the kick of that edge is not in it.
echo reading the ramp
let last_low = -12.5
let first_high = 12.5
let seen_high = 0
let j = 0
while j lt 49
  let t_edge = 124.998u + j*10u
  let t_read = 129.99u + j*10u
  meas tran out_level find v(out) at=$&t_edge
  meas tran tgt_level find v(tgt) at=$&t_edge
  meas tran cmp_level find v(cmp) at=$&t_read
  let differential = 1000 * (out_level - tgt_level)
  let decided = cmp_level gt supply / 2
  if decided
    if seen_high eq 0
      let first_high = differential
      let seen_high = 1
    end
  else
    let last_low = differential
  end
  let j = j + 1
end
let trip = (last_low + first_high) / 2
echo trip between $&last_low and $&first_high mV
echo offset_mv = $&trip

* Average the idle supply current over two whole clock periods
echo measuring the idle current
meas tran idle_avg avg i(VVIN) from=640u to=660u
meas tran cmp_rest find v(cmp) at=659u
let idle = -1e9 * idle_avg
let rest = cmp_rest gt supply / 2
echo idle_na = $&idle
echo cmp_idle = $&rest
.endc

.end
