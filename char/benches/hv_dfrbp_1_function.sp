* hv_dfrbp_1: capture, hold and asynchronous reset, one event at a time

* corner.spice holds the corner's .lib, vdd and .temp; dut.spice the netlist under test
.include corner.spice
.include dut.spice

* supplies and load
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Cq Q 0 5f
Cqn Q_N 0 5f

Xdut D CLK RESET_B Q Q_N VDD VSS hv_dfrbp_1

* stimulus, 0.2 ns ramps centred on each event time
* rising clock edges at 5, 15, 25, 35, 45 and 55 ns
Vclk CLK 0 PULSE(0 {vdd} 4.9n 0.2n 0.2n 4.8n 10n)
Vd D 0 PWL(0 0 2.9n 0 3.1n {vdd}
+ 7.4n {vdd} 7.6n 0 10.9n 0 11.1n {vdd} 12.4n {vdd} 12.6n 0
+ 17.4n 0 17.6n {vdd} 20.9n {vdd} 21.1n 0 22.4n 0 22.6n {vdd})
* held low from the start, so the operating point is the reset state
Vreset RESET_B 0 PWL(0 0 1.9n 0 2.1n {vdd}
+ 26.9n {vdd} 27.1n 0 28.4n 0 28.6n {vdd}
+ 41.9n {vdd} 42.1n 0 47.9n 0 48.1n {vdd})

* capture 1 at 5 ns, then D falls while CLK is high and toggles while it is low
.meas tran q_capture_1 find v(q) at=7n
.meas tran qn_capture_1 find v(q_n) at=7n
.meas tran q_hold_high_1 find v(q) at=9.5n
.meas tran qn_hold_high_1 find v(q_n) at=9.5n
.meas tran q_hold_low_1 find v(q) at=14.5n
.meas tran qn_hold_low_1 find v(q_n) at=14.5n

* capture 0 at 15 ns, then D rises while CLK is high and toggles while it is low
.meas tran q_capture_0 find v(q) at=17n
.meas tran qn_capture_0 find v(q_n) at=17n
.meas tran q_hold_high_0 find v(q) at=19.5n
.meas tran qn_hold_high_0 find v(q_n) at=19.5n
.meas tran q_hold_low_0 find v(q) at=24.5n
.meas tran qn_hold_low_0 find v(q_n) at=24.5n

* capture 1 at 25 ns, then a reset pulse while CLK is high
.meas tran q_set_before_reset find v(q) at=26.8n
.meas tran qn_set_before_reset find v(q_n) at=26.8n
.meas tran q_reset_clock_high find v(q) at=28.4n
.meas tran qn_reset_clock_high find v(q_n) at=28.4n
.meas tran q_release_clock_high find v(q) at=29.8n
.meas tran qn_release_clock_high find v(q_n) at=29.8n

* capture 1 at 35 ns, then a reset from CLK low across the edge at 45 ns
.meas tran q_capture_after_reset find v(q) at=37n
.meas tran qn_capture_after_reset find v(q_n) at=37n
.meas tran q_reset_clock_low find v(q) at=44.5n
.meas tran qn_reset_clock_low find v(q_n) at=44.5n
.meas tran q_reset_across_edge find v(q) at=47n
.meas tran qn_reset_across_edge find v(q_n) at=47n
.meas tran q_release_after_edge find v(q) at=54.5n
.meas tran qn_release_after_edge find v(q_n) at=54.5n
.meas tran q_capture_after_release find v(q) at=57n
.meas tran qn_capture_after_release find v(q_n) at=57n

* delays at half the swing
.meas tran clock_to_q_rise trig v(clk) val={vdd/2} td=4n rise=1 targ v(q) val={vdd/2} td=4n rise=1
.meas tran clock_to_q_fall trig v(clk) val={vdd/2} td=14n rise=1 targ v(q) val={vdd/2} td=14n fall=1
.meas tran reset_to_q_clock_high trig v(reset_b) val={vdd/2} td=26n fall=1 targ v(q) val={vdd/2} td=26n fall=1
.meas tran reset_to_q_clock_low trig v(reset_b) val={vdd/2} td=41n fall=1 targ v(q) val={vdd/2} td=41n fall=1

.control
set num_threads=1
tran 5p 58n 0 5p
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(d) v(reset_b) v(q) v(q_n)
quit
.endc

.end
