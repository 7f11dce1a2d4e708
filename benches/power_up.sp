jesper power_up: battery ramped with vdd at 0, then vdd ramped

.include "$ROOT/spice/pulser.spice"
.include "$ROOT/benches/environment.spice"

* battery up in 10 us, vdd up from 20 to 30 us, then 50 clocks with reset released after 25
vbattery bat_src 0 pwl(0 0 10u {vbat})
vlogic vdd_src 0 pwl(0 0 20u 0 30u {vdd})
vrst rst_src 0 pwl(0 0 31u 0 31.0002u {vdd})
vclk clk_src 0 pulse(0 {vdd} 30.5u 200p 200p 9.8n 20n 50)
ven enable_src 0 0
vfire fire_src 0 0
vc2 code2_src 0 0
vc1 code1_src 0 0
vc0 code0_src 0 0

cxt tx_pad 0 120p
vil lin_pad lin_l 0
lser lin_l lout_pad 27u

.control
set num_threads=1
save vbat_pin vdd_pin i(vibat) i(vil)
tran 10n 34u
meas tran ibat avg i(vibat) from=15u to=20u
meas tran ibat_on avg i(vibat) from=32u to=34u
let ibat_ua = ibat*1e6
let ibat_on_ua = ibat_on*1e6
let il_max_ma = 1e3*vecmax(abs(i(vil)))
print ibat_ua ibat_on_ua il_max_ma
.endc
.end
