monitor state machine under d_cosim: dll freeze, arm and clear timing

* reference rising edges at 1 ns + n*4 ns, falling edges 2 ns later
vclk clk_a 0 pwl(0 0 0.995n 0 1.005n 0.7 2.995n 0.7 3.005n 0 4n 0) r=0
vreset reset_a 0 pwl(0 0 2.995n 0 3.005n 0.7)
venable enable_a 0 pwl(0 0 9.995n 0 10.005n 0.7)
vone one_a 0 0.7
vzero zero_a 0 0

* retimed hits
* the climb starts at code 20 on edge 4 (17 ns), so code 27 runs from edge 11 and its sample is loaded at
* the falling edge at 51 ns. Codes 27 to 29 read no hit and the centring code 26 reads h0 to h7, so its 16
* samples, the first registered at 65 ns after the two flushed ones, take the monitor to VDL at 129 ns.
vlow low_a 0 pwl(0 0.7 50.995n 0.7 51.005n 0 62.995n 0 63.005n 0.7)
vhigh high_a 0 pwl(0 0.7 50.995n 0.7 51.005n 0)

abridge [clk_a reset_a enable_a one_a zero_a low_a high_a] [clk reset_n enable one zero low high] to_logic
.model to_logic adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p

* input order: ref_clk reset_n enable hold start_code[5:0] hit[15:0]
adut [clk reset_n enable zero zero one zero one zero zero
+ high high high high high high high high low low low low low low low low]
+ [c5 c4 c3 c2 c1 c0 d2 d1 d0 arm clear s1 s0 done f5 f4 f3 f2 f1 f0 start_error range_error] monitor
* the output delay defaults to 1 ns, a quarter of the reference period, so it is set near a flop's own
.model monitor d_cosim simulation="./monitor_cosim.so" delay=10p

aout [c5 c4 c3 c2 c1 c0 d2 d1 d0 arm clear s1 s0 done f5 f4 f3 f2 f1 f0 start_error range_error]
+ [c5_a c4_a c3_a c2_a c1_a c0_a d2_a d1_a d0_a arm_a clear_a s1_a s0_a done_a f5_a f4_a f3_a f2_a f1_a f0_a
+ start_error_a range_error_a] to_level
.model to_level dac_bridge out_low=0 out_high=0.7 t_rise=10p t_fall=10p

.control
set num_threads=1

* an adc bridge reports a crossing at the next time point, so the step is held to 1 ps
tran 1p 150n 0 1p
let failures = 0

* decoded outputs
let code = 32*(v(c5_a) gt 0.35) + 16*(v(c4_a) gt 0.35) + 8*(v(c3_a) gt 0.35) + 4*(v(c2_a) gt 0.35) + 2*(v(c1_a) gt 0.35) + (v(c0_a) gt 0.35)
let frozen = 32*(v(f5_a) gt 0.35) + 16*(v(f4_a) gt 0.35) + 8*(v(f3_a) gt 0.35) + 4*(v(f2_a) gt 0.35) + 2*(v(f1_a) gt 0.35) + (v(f0_a) gt 0.35)
let state = 2*(v(s1_a) gt 0.35) + (v(s0_a) gt 0.35)
let flags = v(start_error_a) + v(range_error_a) + v(done_a) + v(d2_a) + v(d1_a) + v(d0_a)

* edges against their reference edges (adc 1 ps, d_cosim 10 ps, half the dac edge 5 ps)
let latency = 16p
let tolerance = 2p
let arm_rise = -1
meas tran arm_rise when v(arm_a)=0.35 rise=1
let clear_fall = -1
meas tran clear_fall when v(clear_a)=0.35 fall=1
let clear_rise = -1
meas tran clear_rise when v(clear_a)=0.35 rise=2
let freeze_time = -1
meas tran freeze_time when v(s1_a)=0.35 rise=1
let arm_delay = arm_rise - 17n
let clear_fall_delay = clear_fall - 19n
let clear_rise_delay = clear_rise - 21n
let freeze_delay = freeze_time - 57n
foreach name arm_delay clear_fall_delay clear_rise_delay freeze_delay
  print $name
  if abs($name - latency) > tolerance
    echo fail: $name is not $&latency s
    let failures = failures + 1
  end
end

* code and state a cycle
* columns: time, code, state, frozen code, arm, clear
compose checks values 15n 0 0 0 0 1 18n 20 1 0 1 1 20n 20 1 0 1 0 22n 21 1 0 1 1 24n 21 1 0 1 0
+ 48n 27 1 0 1 0 52n 28 1 0 1 0 56n 29 1 0 1 0 60n 26 2 27 1 0 64n 26 2 27 1 0 68n 26 2 27 1 0
+ 124n 26 2 27 1 0 132n 26 3 27 1 0 148n 26 3 27 1 0
let row = 0
while row < length(checks) / 6
  let at = checks[6 * row]
  let index = 1
  foreach name code state frozen arm clear
    let level = -1
    if index < 4
      meas tran level find $name at=$&at
    else
      meas tran level find v($name{_a}) at=$&at
      let level = level gt 0.35
    end
    if level ne checks[6 * row + index]
      echo fail: $name at $&at s is $&level
      let failures = failures + 1
    end
    let index = index + 1
  end
  let row = row + 1
end

* error flags, done and the dither stay low
let peak = -1
meas tran peak max flags
if peak < 0 or peak > 0.35
  echo fail: an error flag, done or a dither bit was asserted
  let failures = failures + 1
end

let frozen_code = -1
meas tran frozen_code find frozen at=116n
echo frozen_code = $&frozen_code
rusage time
echo failures = $&failures
if failures ne 0
  quit 1
end
echo monitor cosim check: pass
quit 0
.endc

.end
