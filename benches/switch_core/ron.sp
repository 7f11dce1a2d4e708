switch_core on-resistance: M1 to M4 each turned on by its own driver and carrying about 15 mA

* battery as in the whole-pulser benches, resistances taken at the core's pins
vbattery bat_src 0 {vbat}
rbat bat_src bat_r 0.1
lbat bat_r vbat_pin 2n
cbat vbat_pin 0 1u

* inputs at battery level with 2 ns edges through 500 ohm, as a level shifter drives them.
* p_on turns M1 on at 420 ns and n_on turns M2 on at 660 ns. clr lets go of M4 at 900 ns, set turns
* it on at 920 ns and lo_off turns M3 off at 960 ns, all while lout is still held down
vp_on p_on_src 0 pwl(0 0 420n 0 422n {vbat} 600n {vbat} 602n 0)
vn_on n_on_src 0 pwl(0 0 660n 0 662n {vbat} 840n {vbat} 842n 0)
vclr clr_src 0 pwl(0 {vbat} 900n {vbat} 902n 0)
vset set_src 0 pwl(0 0 920n 0 922n {vbat} 940n {vbat} 942n 0)
vlo_off lo_off_src 0 pwl(0 0 960n 0 962n {vbat})
rp_on p_on_src p_on 500
rn_on n_on_src n_on 500
rclr clr_src clr 500
rset set_src set 500
rlo_off lo_off_src lo_off 500

* loads of about 15 mA: lin to 0 V for M1 and to the battery for M2 through 240 ohm, lout fed
* through 30 ohm (0.5 V for M3, then lifted to 5.5 V as in transfer), tx to ground through 330 ohm
vlin lin_src 0 pwl(0 0 640n 0 642n {vbat} 860n {vbat} 862n 0)
rlin lin_src lin 240
vlout lout_src 0 pwl(0 0 300n 0 302n 0.5 380n 0.5 382n 0 1000n 0 1040n 5.5)
rlout lout_src lout 30
rtx tx 0 330
clin lin 0 1p
clout lout 0 1p
ctx tx 0 1p
cm1g m1_gate 0 50f

xcore p_on n_on lo_off set clr lin lout tx vbat_pin 0 m1_gate vbat_pin 0 switch_core

.control
set num_threads=1
save vbat_pin lin lout tx lin_src lout_src
tran 0.5n 1200n

* M3 at 370 ns, M1 at 580 ns, M2 at 820 ns, M4 at 1180 ns
meas tran v3 find v(lout) at=370n
meas tran s3 find v(lout_src) at=370n
meas tran b1 find v(vbat_pin) at=580n
meas tran v1 find v(lin) at=580n
meas tran v2 find v(lin) at=820n
meas tran s2 find v(lin_src) at=820n
meas tran v4 find v(lout) at=1180n
meas tran t4 find v(tx) at=1180n

let i_m1 = v1 / 240
let i_m2 = (s2 - v2) / 240
let i_m3 = (s3 - v3) / 30
let i_m4 = t4 / 330
let ron_m1_ohm = (b1 - v1) / i_m1
let ron_m2_ohm = v2 / i_m2
let ron_m3_ohm = v3 / i_m3
let ron_m4_ohm = (v4 - t4) / i_m4
let ron_max_ohm = ron_m1_ohm
if ron_m2_ohm > ron_max_ohm
  let ron_max_ohm = ron_m2_ohm
end
if ron_m3_ohm > ron_max_ohm
  let ron_max_ohm = ron_m3_ohm
end
if ron_m4_ohm > ron_max_ohm
  let ron_max_ohm = ron_m4_ohm
end
let i_m1_ma = i_m1 * 1e3
let i_m2_ma = i_m2 * 1e3
let i_m3_ma = i_m3 * 1e3
let i_m4_ma = i_m4 * 1e3
print i_m1_ma i_m2_ma i_m3_ma i_m4_ma
print ron_m1_ohm ron_m2_ohm ron_m3_ohm ron_m4_ohm ron_max_ohm
.endc
.end
