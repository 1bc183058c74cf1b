RHOTA comparator kickback on VTARGET

* Tighten the tolerance, since at the default one the node voltages are good only to about 1 mV, twice the kick to be measured.
.option reltol=1e-5

* Supply
VVIN vin 0 {vdd}

* Regulator output with its output resistance and load capacitor
* Step VOUT to 2 mV above and then 2 mV below the target while CLK is low.
VOUTS outsrc 0 PWL(0 1.2 30.5u 1.2 31.5u 1.202 60.5u 1.202 61.5u 1.198)
ROUTS outsrc out 20
COUT out 0 100p

* Tester target through its source resistance
VTGTS tgtsrc 0 1.2
RTGTS tgtsrc tgt 1k

* Tester clock and test pin
VCLKS clksrc 0 PULSE(0 {vdd} 5u 3n 3n 4.997u 10u)
RCLKS clksrc clk 200
VTSTS tstsrc 0 {vdd}
RTSTS tstsrc test 1k

XDUT vin 0 out tgt clk test cmp rhota_comparator

* Logic input on CMP
XLN cmpb cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XLP cmpb cmp vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save v(tgt) v(cmp) v(vin) v(out) v(clk)
.tran 2n 90u 0 10n

.control
echo running nine clock periods
run

* Measure the kick after the first period
echo measuring the kick on VTARGET
meas tran tgt_settled find v(tgt) at=29.99u
meas tran tgt_max max v(tgt) from=10u to=90u
meas tran tgt_min min v(tgt) from=10u to=90u
let rise = tgt_max - tgt_settled
let fall = tgt_settled - tgt_min
let kick = 1000 * rise
if fall gt rise
  let kick = 1000 * fall
end
echo kick_mv = $&kick

* Read CMP before a falling edge in each phase
echo reading CMP at 2 mV above and below
meas tran supply find v(vin) at=1u
meas tran cmp_at_high find v(cmp) at=59.99u
meas tran cmp_at_low find v(cmp) at=89.99u
let high = cmp_at_high gt supply / 2
let low = cmp_at_low gt supply / 2
echo cmp_high = $&high
echo cmp_low = $&low
.endc

.end
