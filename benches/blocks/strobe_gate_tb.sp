strobe_gate block bench: m1 released with the window open and shut, idle current, window closing
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.subckt strobe_gate window m1_gate strobe vbat vss
.include ../../build/xschem/strobe_gate.spice
.ends strobe_gate

.subckt comparator clk inp inn out vdd vbat vss done
.include ../../build/xschem/comparator.spice
.ends comparator

.param vdd=1.8 vbat=3.6
.temp 27
.option method=gear reltol=1e-4

* battery through 0.1 ohm and 2 nH with 1 uF, vdd through 1 ohm
vbatsrc batsrc 0 {vbat}
rbat batsrc bat1 0.1
lbat bat1 bat 2n
cbat bat 0 1u
vibat bat bat_dut 0
vddsrc dd 0 {vdd}

* m1 gate: 1.5 ns edges through 20 ohm into 5 pF, as the last driver stage gives it;
* released at 100 ns with the window shut, at 300 ns and 500 ns with it open
vgsrc gsrc 0 pwl(0 0 100n 0 101.5n {vbat} 200n {vbat} 201.5n 0 300n 0 301.5n {vbat}
+ 400n {vbat} 401.5n 0 500n 0 501.5n {vbat} 600n {vbat} 601.5n 0)
rg gsrc m1_gate 20
cg m1_gate 0 5p

* window from a level shifter: 0.5 ns edges through 1 kohm; open 280 to 360 ns and
* 480 to 520 ns, so the second strobe ends with the window
vwsrc wsrc 0 pwl(0 0 280n 0 280.5n {vbat} 360n {vbat} 360.5n 0 480n 0 480.5n {vbat} 520n {vbat} 520.5n 0)
rw wsrc window 1k

xdut window m1_gate strobe bat_dut 0 strobe_gate

* next stage: the comparator clock and its wire
xcmp strobe inp inn cmp dd bat 0 done comparator
vinp inp 0 {0.9*vbat+0.05}
vinn inn 0 {0.9*vbat}
cwire strobe 0 20f

.tran 0.1n 700n
.save v(m1_gate) v(window) v(strobe) v(xdut.ramp) i(vibat)

* no strobe while the window is shut
.meas tran strobe_shut_max_v max v(strobe) from=90n to=260n

* delay from m1 turning off (gate at vbat - 1 V) to the strobe at vbat/2
.meas tran t_strobe trig v(m1_gate) val='vbat-1' td=290n rise=1 targ v(strobe) val='vbat/2' td=290n rise=1
.meas tran strobe_delay_ns param='t_strobe*1e9'
.meas tran t_edge trig v(strobe) val='0.1*vbat' td=290n rise=1 targ v(strobe) val='0.9*vbat' td=290n rise=1
.meas tran strobe_rise_ns param='t_edge*1e9'

* strobe ends with the window, then with m1 back on
.meas tran t_window_end trig v(window) val='vbat/2' td=500n fall=1 targ v(strobe) val='vbat/2' td=500n fall=1
.meas tran window_to_end_ns param='t_window_end*1e9'
.meas tran t_m1_on_end trig v(window) val='vbat/2' td=350n fall=1 targ v(strobe) val='vbat/2' td=350n fall=1
.meas tran window_close_ns param='t_m1_on_end*1e9'

* idle current with m1 on and off
.meas tran ibat_m1_on avg i(vibat) from=50n to=95n
.meas tran ibat_m1_on_na param='ibat_m1_on*1e9'
.meas tran ibat_m1_off avg i(vibat) from=150n to=195n
.meas tran ibat_m1_off_na param='ibat_m1_off*1e9'
.end
