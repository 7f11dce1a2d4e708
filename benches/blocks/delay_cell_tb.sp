delay_cell block bench: disabled, enabled, each setting on both edges, short pulses, disabled again
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt delay_cell in s0 en out vdd vss
.include ../../build/xschem/delay_cell.spice
.ends delay_cell

.param vdd=1.8 vbat=3.6
.temp 27
.option method=gear reltol=1e-4

* vdd through 1 ohm; the cell's own current is taken at vidd
vddsrc ddsrc 0 {vdd}
rdd ddsrc dd 1
cdd dd 0 100n
vidd dd dd_dut 0

* logic inputs: 200 ps edges through 50 ohm into standard-cell buffers
vinsrc insrc 0 pwl(0n 0 200n 0 200.2n {vdd} 300n {vdd} 300.2n 0 1250n 0 1250.2n {vdd} 1350n {vdd} 1350.2n 0
+ 1550n 0 1550.2n {vdd} 1650n {vdd} 1650.2n 0 1850n 0 1850.2n {vdd} 1950n {vdd} 1950.2n 0
+ 2150n 0 2150.2n {vdd} 2250n {vdd} 2250.2n 0 2400n 0 2400.2n {vdd} 2430n {vdd} 2430.2n 0
+ 2460n 0 2460.2n {vdd} 2560n {vdd} 2560.2n 0)
vs0src s0src 0 pwl(0n 0 1500n 0 1500.2n {vdd} 1800n {vdd} 1800.2n 0 2100n 0 2100.2n {vdd})
vensrc ensrc 0 pwl(0n 0 1000n 0 1000.2n {vdd} 2650n {vdd} 2650.2n 0)
rin insrc ina 50
rs0 s0src s0a 50
ren ensrc ena 50
xbin ina 0 0 dd dd in sky130_fd_sc_hd__buf_2
xbs0 s0a 0 0 dd dd s0 sky130_fd_sc_hd__buf_2
xben ena 0 0 dd dd en sky130_fd_sc_hd__buf_2

xdut in s0 en out dd_dut 0 delay_cell

* next stage: one standard-cell input and a short wire
xload out 0 0 dd dd load_out sky130_fd_sc_hd__inv_1
cwire out 0 3f

.save v(in) v(out) v(s0) v(en) v(xdut.bias) v(xdut.bias_p) i(vidd)

* disabled: output held low, leakage only
.meas tran out_disabled_max_v max v(out) from=0 to=1000n
.meas tran idd_disabled avg i(vidd) from=800n to=1000n
.meas tran idd_disabled_na param='idd_disabled*1e9'

* enabled and idle: the bias current, and both bias lines 100 ns after en
.meas tran idd_enabled avg i(vidd) from=1150n to=1200n
.meas tran idd_enabled_ua param='idd_enabled*1e6'
.meas tran bias_v find v(xdut.bias) at=1200n
.meas tran bias_100 find v(xdut.bias) at=1100n
.meas tran bias_drift_after_100ns_mv param='(bias_v-bias_100)*1e3'
.meas tran bias_p_v find v(xdut.bias_p) at=1200n
.meas tran bias_p_100 find v(xdut.bias_p) at=1100n
.meas tran bias_p_drift_after_100ns_mv param='(bias_p_v-bias_p_100)*1e3'

* delays from in to out at vdd/2, s0 = 0, 1, 0, 1
.meas tran t_0_rise trig v(in) val='vdd/2' td=1200n rise=1 targ v(out) val='vdd/2' td=1200n rise=1
.meas tran delay_0_rise_ns param='t_0_rise*1e9'
.meas tran t_0_fall trig v(in) val='vdd/2' td=1200n fall=1 targ v(out) val='vdd/2' td=1200n fall=1
.meas tran delay_0_fall_ns param='t_0_fall*1e9'
.meas tran t_1_rise trig v(in) val='vdd/2' td=1500n rise=1 targ v(out) val='vdd/2' td=1500n rise=1
.meas tran delay_1_rise_ns param='t_1_rise*1e9'
.meas tran t_1_fall trig v(in) val='vdd/2' td=1500n fall=1 targ v(out) val='vdd/2' td=1500n fall=1
.meas tran delay_1_fall_ns param='t_1_fall*1e9'
.meas tran t_0b_rise trig v(in) val='vdd/2' td=1800n rise=1 targ v(out) val='vdd/2' td=1800n rise=1
.meas tran delay_0_again_rise_ns param='t_0b_rise*1e9'
.meas tran t_0b_fall trig v(in) val='vdd/2' td=1800n fall=1 targ v(out) val='vdd/2' td=1800n fall=1
.meas tran delay_0_again_fall_ns param='t_0b_fall*1e9'
.meas tran t_1b_rise trig v(in) val='vdd/2' td=2100n rise=1 targ v(out) val='vdd/2' td=2100n rise=1
.meas tran delay_1_again_rise_ns param='t_1b_rise*1e9'
.meas tran t_1b_fall trig v(in) val='vdd/2' td=2100n fall=1 targ v(out) val='vdd/2' td=2100n fall=1
.meas tran delay_1_again_fall_ns param='t_1b_fall*1e9'

* output edges at the slow setting
.meas tran t_out_rise trig v(out) val='0.1*vdd' td=2100n rise=1 targ v(out) val='0.9*vdd' td=2100n rise=1
.meas tran out_rise_ns param='t_out_rise*1e9'
.meas tran t_out_fall trig v(out) val='0.9*vdd' td=2100n fall=1 targ v(out) val='0.1*vdd' td=2100n fall=1
.meas tran out_fall_ns param='t_out_fall*1e9'

* select changes while in is low
.meas tran out_select_1_max_v max v(out) from=1400n to=1549n
.meas tran out_select_0_max_v max v(out) from=1700n to=1849n
.meas tran out_select_1_again_max_v max v(out) from=2000n to=2149n

* 30 ns pulse and 30 ns gap at the slow setting
.meas tran out_short_max_v max v(out) from=2400n to=2455n
.meas tran t_short_high trig v(out) val='vdd/2' td=2390n rise=1 targ v(out) val='vdd/2' td=2390n fall=1
.meas tran out_short_high_ns param='t_short_high*1e9'
.meas tran t_short_low trig v(out) val='vdd/2' td=2390n fall=1 targ v(out) val='vdd/2' td=2390n rise=2
.meas tran out_short_low_ns param='t_short_low*1e9'

* disabled again
.meas tran out_redisabled_max_v max v(out) from=2700n to=2800n
.meas tran idd_redisabled avg i(vidd) from=2700n to=2800n
.meas tran idd_redisabled_na param='idd_redisabled*1e9'

* quit at the end, or batch mode runs the analysis a second time and the .meas params fail
.control
set num_threads=1
tran 1n 2800n
rusage time accept
quit
.endc
.end
