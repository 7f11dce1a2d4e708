jesper stress: as fire with 96 pF and the low-loss inductor

.include "$ROOT/spice/pulser.spice"
.include "$ROOT/benches/environment.spice"

vbattery bat_src 0 {vbat}
vlogic vdd_src 0 {vdd}

* transducer at -20% and low-loss inductor model (85 mohm series, 7.59 kohm across)
ctx tx_pad 0 96p
vil lin_pad lin_l 0
lser lin_l lin_r 27u
rser lin_r lout_pad 85m
rpar lin_l lout_pad 7.59k

* logic inputs
vclk clk_src 0 pulse(0 {vdd} 20n 200p 200p 9.8n 20n)
vrst rst_src 0 pwl(0 0 50n 0 50.2n {vdd})
ven enable_src 0 pwl(0 0 100n 0 100.2n {vdd})
vfire fire_src 0 pulse(0 {vdd} 1007n 200p 200p 60n 500n 5)
vc2 code2_src 0 {vdd}
vc1 code1_src 0 {vdd}
vc0 code0_src 0 0

.control
set num_threads=1
tran 1n 3600n
let tx = v(tx_pad)
let lout = v(lout_pad)
let itx = i(vitx)
let ilout = i(vilout)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata stress.txt tx lout itx ilout
set filetype=binary
write stress.raw
.endc
.end
