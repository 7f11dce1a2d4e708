switch_core on-resistance: M1 to M4 at about 15 mA, M5 at 5 mA and M6 at 1 mA, each turned on by its own driver

* battery as in the whole-pulser benches, resistances taken at the core's pins
vbattery bat_src 0 {vbat}
rbat bat_src bat_r 0.1
lbat bat_r vbat_pin 2n
cbat vbat_pin 0 1u

* inputs at battery level with 2 ns edges through 500 ohm, as a level shifter drives them.
* lo_off is low at first, so M3 and M5 are on. p_on turns M1 on at 420 ns, and n_on turns M2 on at
* 660 ns. clr lets go of M4 at 900 ns, set turns it on at 920 ns and lo_off turns M3 and M5 off at
* 960 ns, all while lout is still held down. The strobe window stays open (window_b low), so M6
* waits for done, which rises at 1000 ns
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
vdone done_src 0 pwl(0 0 1000n 0 1002n {vbat})
rdone done_src done 500

* loads of about 15 mA: lin to 0 V for M1 and to the battery for M2 through 240 ohm, lout fed
* through 30 ohm (0.5 V for M3, then lifted to 5.5 V as in transfer), tx to ground through 330 ohm.
* 5 mA into tx for M5 from 100 to 300 ns, and 1.6 mA into lin for M6 from 1050 ns, of which rlin
* takes about 0.6 mA
vlin lin_src 0 pwl(0 0 640n 0 642n {vbat} 860n {vbat} 862n 0)
rlin lin_src lin 240
vlout lout_src 0 pwl(0 0 300n 0 302n 0.5 380n 0.5 382n 0 1000n 0 1040n 5.5)
rlout lout_src lout 30
rtx tx 0 330
itx 0 tx pwl(0 0 100n 0 102n 5m 300n 5m 302n 0)
ilin 0 lin pwl(0 0 1050n 0 1052n 1.6m)
clin lin 0 1p
clout lout 0 1p
ctx tx 0 1p
cm1g m1_gate 0 50f

xcore p_on n_on lo_off set clr lin lout tx vbat_pin 0 m1_gate vbat_pin done 0 switch_core

.control
set num_threads=1
save vbat_pin lin lout tx lin_src lout_src
tran 0.5n 1200n

* M5 at 280 ns, M3 at 370 ns, M1 at 580 ns, M2 at 820 ns, M4 and M6 at 1180 ns
meas tran v5 find v(tx) at=280n
meas tran v3 find v(lout) at=370n
meas tran s3 find v(lout_src) at=370n
meas tran b1 find v(vbat_pin) at=580n
meas tran v1 find v(lin) at=580n
meas tran v2 find v(lin) at=820n
meas tran s2 find v(lin_src) at=820n
meas tran v4 find v(lout) at=1180n
meas tran t4 find v(tx) at=1180n
meas tran v6 find v(lin) at=1180n

let i_m1 = v1 / 240
let i_m2 = (s2 - v2) / 240
let i_m3 = (s3 - v3) / 30
let i_m4 = t4 / 330
let ron_m1_ohm = (b1 - v1) / i_m1
let ron_m2_ohm = v2 / i_m2
let ron_m3_ohm = v3 / i_m3
let ron_m4_ohm = (v4 - t4) / i_m4
let i_m5 = 5m - v5 / 330
let i_m6 = 1.6m - v6 / 240
let ron_m5_ohm = v5 / i_m5
let ron_m6_ohm = v6 / i_m6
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
let i_m5_ma = i_m5 * 1e3
let i_m6_ma = i_m6 * 1e3
print i_m1_ma i_m2_ma i_m3_ma i_m4_ma i_m5_ma i_m6_ma
print ron_m1_ohm ron_m2_ohm ron_m3_ohm ron_m4_ohm ron_max_ohm ron_m5_ohm ron_m6_ohm
.endc
.end
