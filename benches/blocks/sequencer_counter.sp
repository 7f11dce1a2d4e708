d_cosim check: two-bit counter, port order, bit order and delays
* Run from the repository root after:
*   iverilog -g2012 -o build/cosim_counter2.vvp tests/logic/cosim_counter2.sv
* Expected: q0 (= q[0]) first rises about 0.11 ns after the clock edge at 50 ns
* (d_q0; 1.01 ns without delay=1e-10 on the d_cosim model),
* q1 (= q[1]) first rises at 70 ns; q0c copies q0.

vclk clk 0 pulse(0 1.8 10n 0.1n 0.1n 9.9n 20n)
vrst rst_n 0 pwl(0 0 45n 0 45.1n 1.8)

aadc [clk rst_n] [dclk drst] adcb
.model adcb adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12

acnt [dclk drst] [dq1 dq0 dq0c] cnt
.model cnt d_cosim simulation="ivlng" sim_args=["build/cosim_counter2.vvp"] delay=1e-10

adac [dq1 dq0 dq0c] [q1 q0 q0c] dacb
.model dacb dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=1e-11 t_fall=1e-11

.control
set num_threads=1
tran 0.01n 200n
meas tran t_q0 when v(q0)=0.9 rise=1
meas tran t_q1 when v(q1)=0.9 rise=1
meas tran t_q0c when v(q0c)=0.9 rise=1
meas tran t_clk3 when v(clk)=0.9 rise=3
let d_q0 = t_q0 - t_clk3
print d_q0
.endc
.end
