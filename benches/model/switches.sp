model block run: on-resistance of M1 to M4 and of the damping switch at their own gate drive, body diodes and the capacitance of lin

* the model bench includes the corner's header and cells above this line

vbattery bat_src 0 {vbat}
rbat bat_src bat_r 0.1
lbat bat_r vbat_pin 2n
cbat vbat_pin 0 1u
vlogic vdd_pin 0 {vdd}

* core inputs at battery level with 2 ns edges through 500 ohm, as a level shifter drives them
* M1 on 100 to 200 ns, M2 on 300 to 400 ns, M3 on until 660 ns, M4 set at 620 ns
vp_on p_on_src 0 pwl(0 0 100n 0 102n {vbat} 200n {vbat} 202n 0)
vn_on n_on_src 0 pwl(0 0 300n 0 302n {vbat} 400n {vbat} 402n 0)
vclr clr_src 0 pwl(0 {vbat} 600n {vbat} 602n 0)
vset set_src 0 pwl(0 0 620n 0 622n {vbat} 640n {vbat} 642n 0)
vlo_off lo_off_src 0 pwl(0 0 660n 0 662n {vbat})
rp_on p_on_src p_on 500
rn_on n_on_src n_on 500
rclr clr_src clr 500
rset set_src set 500
rlo_off lo_off_src lo_off 500

* damping of lin: the strobe window is held open (window_b low), so M6 waits for the comparator's
* decision at 870 ns
vdone done_src 0 pwl(0 0 870n 0 872n {vbat})
rdone done_src done 500

* lin through 240 ohm: 0.9 vbat for the capacitance at t = 0, then ground for M1, the battery
* for M2, and 3.6 V beyond either rail with both off for the body diodes
vlin lin_src 0 pwl(0 {0.9*vbat} 50n {0.9*vbat} 52n 0 250n 0 252n {vbat} 430n {vbat} 432n -3.6
+ 500n -3.6 502n {vbat+3.6} 580n {vbat+3.6} 582n {vbat} 850n {vbat} 852n 0.5)
rlin lin_src lin 240
iac 0 lin dc 0 ac 1

* lout through 30 ohm at 0.5 V while M3 is on, then lifted to 3.5 V as in mid-transfer with tx
* loaded by 220 ohm
vlout lout_src 0 pwl(0 0.5 680n 0.5 720n 3.5)
rlout lout_src lout 30
rtx tx 0 220

* pads and the comparator input on lin
clin lin 0 1p
clout lout 0 1p
ctx tx 0 1p
xcmp 0 lin vref cmp vdd_pin vbat_pin 0 done_cmp comparator
vref vref 0 {0.9*vbat}

xcore p_on n_on lo_off set clr lin lout tx vbat_pin 0 m1_gate vbat_pin done 0 switch_core
cm1g m1_gate 0 30f

.control
ac lin 1 10meg 10meg
let clin_pf = imag(1 / v(lin) - 1 / 240) / (2 * pi * 10e6) * 1e12
print clin_pf

tran 0.5n 950n
meas tran vb1 find v(vbat_pin) at=190n
meas tran v1 find v(lin) at=190n
meas tran v2 find v(lin) at=390n
meas tran s2 find v(lin_src) at=390n
meas tran v3 find v(lout) at=190n
meas tran vd_low find v(lin) at=490n
meas tran vd_high find v(lin) at=570n
meas tran vb5 find v(vbat_pin) at=570n
meas tran v4 find v(lout) at=840n
meas tran t4 find v(tx) at=840n
meas tran v6 find v(lin) at=940n
let r1_ohm = (vb1 - v1) / (v1 / 240)
let r2_ohm = v2 / ((s2 - v2) / 240)
let r3_ohm = v3 / ((0.5 - v3) / 30)
let r4_ohm = (v4 - t4) / (t4 / 220)
let diode_low_v = -vd_low
let diode_high_v = vd_high - vb5
let r_damp_ohm = v6 / ((0.5 - v6) / 240)
print r1_ohm r2_ohm r3_ohm r4_ohm diode_low_v diode_high_v r_damp_ohm
.endc
.end
