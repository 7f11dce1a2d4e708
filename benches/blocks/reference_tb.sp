reference block bench: disabled, enable and settle, hold, one comparator strobe while holding
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt reference en hold vref vbat vss
.include ../../build/xschem/reference.spice
.ends reference

.subckt level_up in out outb vdd vbat vss
.include ../../build/xschem/level_up.spice
.ends level_up

.subckt comparator clk inp inn out vdd vbat vss done
.include ../../build/xschem/comparator.spice
.ends comparator

.param vdd=1.8 vbat=3.6
.temp 27
.option method=gear reltol=1e-4

* supplies: battery through 0.1 ohm and 2 nH with 1 uF, vdd through 1 ohm
vbatsrc batsrc 0 {vbat}
rbat batsrc bat1 0.1
lbat bat1 bat 2n
cbat bat 0 1u
vibat bat bat_dut 0
vddsrc ddsrc 0 {vdd}
rdd ddsrc dd 1
cdd dd 0 100n

* en at 1 us, hold from 2.5 to 3.5 us, one strobe at 3.1 us; 200 ps edges through 50 ohm into standard-cell buffers
vensrc ensrc 0 pwl(0 0 1u 0 1.0002u {vdd})
vholdsrc holdsrc 0 pwl(0 0 2.5u 0 2.5002u {vdd} 3.5u {vdd} 3.5002u 0)
vclksrc clksrc 0 pwl(0 0 3.1u 0 3.1002u {vdd} 3.12u {vdd} 3.1202u 0)
ren ensrc ena 50
rhold holdsrc holda 50
rclk clksrc clka 50
xben ena 0 0 dd dd en sky130_fd_sc_hd__buf_2
xbhold holda 0 0 dd dd holdd sky130_fd_sc_hd__buf_2
xbclk clka 0 0 dd dd clkd sky130_fd_sc_hd__buf_2

* hold and the strobe come through level shifters, as in the pulser
xlhold holdd hold hold_b dd bat 0 level_up
xlclk clkd clk clk_b dd bat 0 level_up

xdut en hold vref bat_dut 0 reference

* next stage: the comparator's inn gate, with lin 20 mV below the reference on inp
vlin lin 0 {0.9*vbat-0.02}
rlin lin inp 10
xcmp clk inp vref cmp_out dd bat 0 done comparator

.tran 1n 4u
.save v(vref) v(hold) v(en) v(bat_dut) v(xdut.tap) i(vibat)

* operating point sanity: the divider can start at a false point
.meas tran vref_start_v find v(vref) at=0
.meas tran vref_max_v max v(vref) from=0 to=4u

* disabled
.meas tran ibat_disabled avg i(vibat) from=0.8u to=1u
.meas tran ibat_disabled_na param='ibat_disabled*1e9'

* enabled and sampling
.meas tran ibat_enabled avg i(vibat) from=2.3u to=2.45u
.meas tran ibat_enabled_ua param='ibat_enabled*1e6'
.meas tran vref_final find v(vref) at=2.45u
.meas tran vbat_final find v(bat_dut) at=2.45u
.meas tran vref_ratio param='vref_final/vbat_final'
.meas tran vref_300 find v(vref) at=1.3u
.meas tran vref_400 find v(vref) at=1.4u
.meas tran vref_500 find v(vref) at=1.5u
.meas tran vref_600 find v(vref) at=1.6u
.meas tran settle_300ns_mv param='(vref_300-vref_final)*1e3'
.meas tran settle_400ns_mv param='(vref_400-vref_final)*1e3'
.meas tran settle_500ns_mv param='(vref_500-vref_final)*1e3'
.meas tran settle_600ns_mv param='(vref_600-vref_final)*1e3'

* hold: charge injection, droop over 500 ns, and a comparator strobe
.meas tran vref_held find v(vref) at=2.55u
.meas tran hold_step_mv param='(vref_held-vref_final)*1e3'
.meas tran vref_droop find v(vref) at=3.05u
.meas tran droop_500ns_uv param='(vref_held-vref_droop)*1e6'
.meas tran vref_after_strobe find v(vref) at=3.4u
.meas tran strobe_step_mv param='(vref_after_strobe-vref_droop)*1e3'
.end
