comparator block bench: fixed differences, extreme inputs, slow ramp for the trip point
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt comparator clk inp inn out vdd vbat vss done
.include ../../build/xschem/comparator.spice
.ends comparator

.subckt level_up in out outb vdd vbat vss
.include ../../build/xschem/level_up.spice
.ends level_up

.param vdd=1.8 vbat=3.6
.temp 27

* keep reltol at 1e-4, because at the default 1e-3 the latch resolved 5 mV differences the wrong way
.option method=gear reltol=1e-4

* supplies: battery through 0.1 ohm and 2 nH with 1 uF, vdd through 1 ohm
vbatsrc batsrc 0 {vbat}
rbat batsrc bat1 0.1
lbat bat1 bat 2n
cbat bat 0 1u
vibat bat bat_dut 0
vistrobe bat bat_strobe 0
vddsrc ddsrc 0 {vdd}
rdd ddsrc dd 1
cdd dd 0 100n
vidd dd dd_dut 0

* strobe: 200 ps edges through 50 ohm, a standard-cell buffer, and the level shifter that drives it in the pulser
vclksrc clksrc 0 pwl(
+ 0n 0 20n 0 20.2n {vdd} 40n {vdd}
+ 40.2n 0 520n 0 520.2n {vdd} 540n {vdd}
+ 540.2n 0 1020n 0 1020.2n {vdd} 1040n {vdd}
+ 1040.2n 0 1520n 0 1520.2n {vdd} 1540n {vdd}
+ 1540.2n 0 2020n 0 2020.2n {vdd} 2040n {vdd}
+ 2040.2n 0 2520n 0 2520.2n {vdd} 2540n {vdd}
+ 2540.2n 0 3020n 0 3020.2n {vdd} 3040n {vdd}
+ 3040.2n 0 3520n 0 3520.2n {vdd} 3540n {vdd}
+ 3540.2n 0 4020n 0 4020.2n {vdd} 4040n {vdd}
+ 4040.2n 0 4520n 0 4520.2n {vdd} 4540n {vdd}
+ 4540.2n 0 5020n 0 5020.2n {vdd} 5040n {vdd}
+ 5040.2n 0 5520n 0 5520.2n {vdd} 5540n {vdd}
+ 5540.2n 0 6020n 0 6020.2n {vdd} 6040n {vdd}
+ 6040.2n 0 6520n 0 6520.2n {vdd} 6540n {vdd}
+ 6540.2n 0 7020n 0 7020.2n {vdd} 7040n {vdd}
+ 7040.2n 0 7520n 0 7520.2n {vdd} 7540n {vdd}
+ 7540.2n 0 8020n 0 8020.2n {vdd} 8040n {vdd}
+ 8040.2n 0 8520n 0 8520.2n {vdd} 8540n {vdd}
+ 8540.2n 0 9020n 0 9020.2n {vdd} 9040n {vdd}
+ 9040.2n 0 9520n 0 9520.2n {vdd} 9540n {vdd}
+ 9540.2n 0 10020n 0 10020.2n {vdd} 10040n {vdd}
+ 10040.2n 0 10520n 0 10520.2n {vdd} 10540n {vdd}
+ 10540.2n 0 11020n 0 11020.2n {vdd} 11040n {vdd}
+ 11040.2n 0 11520n 0 11520.2n {vdd} 11540n {vdd}
+ 11540.2n 0 12020n 0 12020.2n {vdd} 12040n {vdd}
+ 12040.2n 0 12520n 0 12520.2n {vdd} 12540n {vdd}
+ 12540.2n 0 13020n 0 13020.2n {vdd} 13040n {vdd}
+ 13040.2n 0 13520n 0 13520.2n {vdd} 13540n {vdd}
+ 13540.2n 0 14020n 0 14020.2n {vdd} 14040n {vdd}
+ 14040.2n 0 14520n 0 14520.2n {vdd} 14540n {vdd}
+ 14540.2n 0 15020n 0 15020.2n {vdd} 15040n {vdd}
+ 15040.2n 0 15520n 0 15520.2n {vdd} 15540n {vdd}
+ 15540.2n 0 16020n 0 16020.2n {vdd} 16040n {vdd}
+ 16040.2n 0 16520n 0 16520.2n {vdd} 16540n {vdd}
+ 16540.2n 0 17020n 0 17020.2n {vdd} 17040n {vdd}
+ 17040.2n 0 17520n 0 17520.2n {vdd} 17540n {vdd}
+ 17540.2n 0 18020n 0 18020.2n {vdd} 18040n {vdd}
+ 18040.2n 0 18520n 0 18520.2n {vdd} 18540n {vdd}
+ 18540.2n 0 19020n 0 19020.2n {vdd} 19040n {vdd}
+ 19040.2n 0 19520n 0 19520.2n {vdd} 19540n {vdd}
+ 19540.2n 0 20020n 0 20020.2n {vdd} 20040n {vdd}
+ 20040.2n 0 20520n 0 20520.2n {vdd} 20540n {vdd}
+ 20540.2n 0 21020n 0 21020.2n {vdd} 21040n {vdd}
+ 21040.2n 0 21520n 0 21520.2n {vdd} 21540n {vdd}
+ 21540.2n 0 22020n 0 22020.2n {vdd} 22040n {vdd}
+ 22040.2n 0 22520n 0 22520.2n {vdd} 22540n {vdd}
+ 22540.2n 0 23020n 0 23020.2n {vdd} 23040n {vdd}
+ 23040.2n 0 23520n 0 23520.2n {vdd} 23540n {vdd}
+ 23540.2n 0 24020n 0 24020.2n {vdd} 24040n {vdd}
+ 24040.2n 0 24520n 0 24520.2n {vdd} 24540n {vdd}
+ 24540.2n 0 25020n 0 25020.2n {vdd} 25040n {vdd}
+ 25040.2n 0 25520n 0 25520.2n {vdd} 25540n {vdd}
+ 25540.2n 0 26020n 0 26020.2n {vdd} 26040n {vdd}
+ 26040.2n 0 26520n 0 26520.2n {vdd} 26540n {vdd}
+ 26540.2n 0 27020n 0 27020.2n {vdd} 27040n {vdd}
+ 27040.2n 0 27520n 0 27520.2n {vdd} 27540n {vdd}
+ 27540.2n 0 28020n 0 28020.2n {vdd} 28040n {vdd}
+ 28040.2n 0 28520n 0 28520.2n {vdd} 28540n {vdd}
+ 28540.2n 0 29020n 0 29020.2n {vdd} 29040n {vdd}
+ 29040.2n 0 29520n 0 29520.2n {vdd} 29540n {vdd}
+ 29540.2n 0 30020n 0 30020.2n {vdd} 30040n {vdd}
+ 30040.2n 0)
rclk clksrc clka 50
xbuf clka 0 0 dd dd clkd sky130_fd_sc_hd__buf_2
xstrobe clkd clk clkb_unused dd bat_strobe 0 level_up

* inn: the reference tap through its divider resistance onto its hold capacitor
vref refsrc 0 {0.9*vbat}
rref refsrc inn 47k
cref inn 0 1.27p

* inp: the inductor node, low impedance with 1 pF of pad; the source sets inp - inn
* per strobe: inp at -0.7 V, inp at vbat + 0.7 V, -50, +50, -20, +20, -5, +5, +5, -5, -5 mV,
* then a ramp from -25 to +25 mV at 1 mV a strobe
vdiff inpsrc refsrc pwl(
+ 0n {-0.7-0.9*vbat} 505n {-0.7-0.9*vbat} 505.2n {0.7+0.1*vbat} 1005n {0.7+0.1*vbat}
+ 1005.2n -50m 1505n -50m 1505.2n 50m 2005n 50m
+ 2005.2n -20m 2505n -20m 2505.2n 20m 3005n 20m
+ 3005.2n -5m 3505n -5m 3505.2n 5m 4005n 5m
+ 4005.2n 5m 4505n 5m 4505.2n -5m 5005n -5m
+ 5005.2n -5m 5505n -5m 5505.2n -25m 30505n 25m)
rinp inpsrc inp 10
cinp inp 0 1p

xdut clk inp inn out dd_dut bat_dut 0 done comparator
cdone done 0 20f

* next stage: the standard-cell buffer on vdd that takes the decision into the logic, and its wire
xload out 0 0 dd dd load_out sky130_fd_sc_hd__buf_2
cwire out 0 10f

.tran 0.5n 31020n
.save v(clk) v(out) v(inp) v(inn) v(inpsrc) v(refsrc) v(bat_dut) v(dd_dut) i(vibat) i(vidd) i(vistrobe)

* decisions held to the end of each reset
.meas tran out0_v find v(out) at=55n
.meas tran out1_v find v(out) at=555n
.meas tran out2_v find v(out) at=1055n
.meas tran out3_v find v(out) at=1555n
.meas tran out4_v find v(out) at=2055n
.meas tran out5_v find v(out) at=2555n
.meas tran out6_v find v(out) at=3055n
.meas tran out7_v find v(out) at=3555n
.meas tran out8_v find v(out) at=4055n
.meas tran out9_v find v(out) at=4555n
.meas tran out10_v find v(out) at=5055n
.meas tran t_m50 trig v(clk) val='vbat/2' td=1015n rise=1 targ v(out) val='vdd/2' td=1015n fall=1
.meas tran delay_m50_ns param='t_m50*1e9'
.meas tran t_p50 trig v(clk) val='vbat/2' td=1515n rise=1 targ v(out) val='vdd/2' td=1515n rise=1
.meas tran delay_p50_ns param='t_p50*1e9'
.meas tran t_m20 trig v(clk) val='vbat/2' td=2015n rise=1 targ v(out) val='vdd/2' td=2015n fall=1
.meas tran delay_m20_ns param='t_m20*1e9'
.meas tran t_p20 trig v(clk) val='vbat/2' td=2515n rise=1 targ v(out) val='vdd/2' td=2515n rise=1
.meas tran delay_p20_ns param='t_p20*1e9'
.meas tran t_m5 trig v(clk) val='vbat/2' td=3015n rise=1 targ v(out) val='vdd/2' td=3015n fall=1
.meas tran delay_m5_ns param='t_m5*1e9'
.meas tran t_p5 trig v(clk) val='vbat/2' td=3515n rise=1 targ v(out) val='vdd/2' td=3515n rise=1
.meas tran delay_p5_ns param='t_p5*1e9'
.meas tran wrong_decisions param='abs((out0_v > vdd/2) - 0) + abs((out1_v > vdd/2) - 1) + abs((out2_v > vdd/2) - 0) + abs((out3_v > vdd/2) - 1) + abs((out4_v > vdd/2) - 0) + abs((out5_v > vdd/2) - 1) + abs((out6_v > vdd/2) - 0) + abs((out7_v > vdd/2) - 1) + abs((out8_v > vdd/2) - 1) + abs((out9_v > vdd/2) - 0) + abs((out10_v > vdd/2) - 0)'

* output beyond the vdd rails, which the standard-cell input behind it must not see
.meas tran out_over_vdd_mv max par('(v(out)-v(dd_dut))*1e3') from=0 to=31020n
.meas tran out_below_vss_mv min par('v(out)*1e3') from=0 to=31020n

* trip point of the slow ramp, inp - inn when out first rises
.meas tran trip_v find v(inpsrc) when v(out)='vdd/2' rise=1 td=5505n
.meas tran trip_mv param='(trip_v-0.9*vbat)*1e3'

* largest gate-source voltage of the input pair
.meas tran vgs_input_max_v max par('max(v(inp),v(inn))-v(xdut.tail)') from=0 to=31020n

* kickback onto inn during the fixed cycles
.meas tran inn_max max v(inn) from=1005n to=4005n
.meas tran inn_min min v(inn) from=1005n to=4005n
.meas tran inn_kick_mv param='(inn_max-inn_min)*1e3'

* energy per decision over the six fixed-difference cycles
.meas tran ebat integ par('v(bat_dut)*i(vibat)') from=1005n to=4005n
.meas tran edd integ par('v(dd_dut)*i(vidd)') from=1005n to=4005n
.meas tran estrobe integ par('v(bat)*i(vistrobe)') from=1005n to=4005n
.meas tran energy_bat_pj param='ebat/6*1e12'
.meas tran energy_vdd_pj param='edd/6*1e12'
.meas tran energy_strobe_pj param='estrobe/6*1e12'

* reset state after the last strobe
.meas tran ibat_reset avg i(vibat) from=30820n to=31020n
.meas tran ibat_reset_na param='ibat_reset*1e9'
.meas tran idd_reset avg i(vidd) from=30820n to=31020n
.meas tran idd_reset_na param='idd_reset*1e9'
.end
