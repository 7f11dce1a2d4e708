model block run: reference and comparator, lin ramped through the reference at one decision a clock

* the model bench includes the corner's header and cells above this line

vbattery bat_src 0 {vbat}
rbat bat_src bat_r 0.1
lbat bat_r vbat_pin 2n
cbat vbat_pin 0 1u
vlogic vdd_src 0 {vdd}
rvdd vdd_src vdd_pin 1

* ref_en at 20 ns, hold from 800 ns as in a pulse, through the upper level's buffers and shifter
vren s_ref_en 0 pwl(0 0 20n 0 20.1n {vdd})
vrh s_ref_hold 0 pwl(0 0 800n 0 800.1n {vdd})
xoren s_ref_en 0 0 vdd_pin vdd_pin ref_en sky130_fd_sc_hd__buf_2
xorh s_ref_hold 0 0 vdd_pin vdd_pin ref_hold sky130_fd_sc_hd__buf_2
xlu7 ref_hold hold hold_b vdd_pin vbat_pin 0 level_up
xref ref_en hold vref vbat_pin 0 reference

* 41 comparator clocks from 850 ns, 20 ns apart, at battery level with 0.5 ns edges, while lin
* ramps 200 mV through the nominal reference
vclk clk_src 0 pulse(0 {vbat} 850n 0.5n 0.5n 9.5n 20n 41)
rclk clk_src cmp_clk 100
vlin lin_src 0 pwl(0 {0.9*vbat-0.1} 850n {0.9*vbat-0.1} 1670n {0.9*vbat+0.1})
rlin lin_src lin 10
clin lin 0 1p

xcmp cmp_clk lin vref cmp vdd_pin vbat_pin 0 done comparator
xbcmp cmp 0 0 vdd_pin vdd_pin cmp_b sky130_fd_sc_hd__buf_2
cw_cmp cmp 0 10f
cw_vref vref 0 30f
cw_hold hold 0 30f

.control
save lin vref cmp cmp_clk vbat_pin vdd_pin
tran 0.5n 1700n
let vb = v(vbat_pin)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata sense.txt lin vref cmp cmp_clk vb vdd_pin
.endc
.end
