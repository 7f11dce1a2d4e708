switch_core idle: battery current with every input at its idle level

* battery as in the whole-pulser benches, its current sensed at the pin
vbattery bat_src 0 {vbat}
rbat bat_src bat_r 0.1
lbat bat_r vbat_pin 2n
cbat vbat_pin 0 1u
vibat vbat_pin vbat_core 0

* the level shifters hold p_on, n_on, lo_off and set low and clr at the battery
vlow low_src 0 0
rp_on low_src p_on 1k
rn_on low_src n_on 1k
rlo_off low_src lo_off 1k
rset low_src set 1k
rclr vbat_pin clr 1k

* inductor (series model) from lin to lout, where M3 holds lout at ground, and the transducer on tx
lser lin lser_mid 27u
rser lser_mid lout 29.6
clin lin 0 1p
clout lout 0 1p
ctx tx 0 120p
cm1g m1_gate 0 50f

xcore p_on n_on lo_off set clr lin lout tx vbat_core 0 m1_gate vbat_core 0 vbat_core switch_core

.control
set num_threads=1
save vbat_core i(vibat) lout tx lin m1_gate
tran 2n 4u
meas tran ibat avg i(vibat) from=3u to=4u
let ibat_na = ibat * 1e9
print ibat_na
.endc
.end
