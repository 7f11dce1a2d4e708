jesper fire: enable, then five fires 25 clocks apart at code 6, 120 pF

.include "$ROOT/spice/pulser.spice"
.include "$ROOT/benches/environment.spice"

vbattery bat_src 0 {vbat}
vlogic vdd_src 0 {vdd}

* transducer and series inductor model (27 uH, Q 16 at resonance)
ctx tx_pad 0 120p
vil lin_pad lin_l 0
lser lin_l lin_r 27u
rser lin_r lout_pad 29.6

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
save tx_pad lin_pad lout_pad fire enable ready vdd_pin vbat_pin i(vil) i(vibat) i(vidd) xdut.xsw.g1 xdut.xsw.g4
tran 1n 3600n
let tx = v(tx_pad)
let lin = v(lin_pad)
let lout = v(lout_pad)
let il = i(vil)
let ibat = i(vibat)
let idd = i(vidd)
let m1_gate = v(xdut.xsw.g1)
let m4_vgs = v(xdut.xsw.g4) - v(lout_pad)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata fire.txt tx lin lout il fire enable ready vdd_pin idd vbat_pin ibat m1_gate m4_vgs
.endc
.end
