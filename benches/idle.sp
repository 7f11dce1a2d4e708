jesper idle: battery current enabled and ready, clock running, no fire

.include "$ROOT/spice/pulser.spice"
.include "$ROOT/benches/environment.spice"

vbattery bat_src 0 {vbat}
vlogic vdd_src 0 {vdd}

cxt tx_pad 0 120p
lser lin_pad lout_pad 27u

vclk clk_src 0 pulse(0 {vdd} 20n 200p 200p 9.8n 20n)
vrst rst_src 0 pwl(0 0 50n 0 50.2n {vdd})
ven enable_src 0 pwl(0 0 100n 0 100.2n {vdd})
vfire fire_src 0 0
vc2 code2_src 0 {vdd}
vc1 code1_src 0 {vdd}
vc0 code0_src 0 0

.control
set num_threads=1
save vbat_pin ready i(vibat)
tran 1n 2000n
meas tran ibat avg i(vibat) from=1500n to=2000n
let ibat_ua = ibat*1e6
print ibat_ua
.endc
.end
