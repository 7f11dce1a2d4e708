model transistor pulse: enable, then one fire at code 6, 120 pF

* the model bench includes the corner's header and cells above this line
* with fires 2 us apart only the first falls inside the run
.param strobe_period=2u
.include "$ROOT/spice/pulser.spice"
.include "$ROOT/benches/environment.spice"
.include "$ROOT/benches/fire_train.spice"

ctx tx_pad 0 120p
vil lin_pad lin_l 0
lser lin_l lin_r 27u
rser lin_r lout_pad 29.6

.control
save tx_pad lin_pad lout_pad fire i(vil) xdut.m1_gate vbat_pin
tran 1n 1600n
let tx = v(tx_pad)
let lin = v(lin_pad)
let il = i(vil)
let m1_gate = v(xdut.m1_gate)
let vb = v(vbat_pin)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pulse.txt tx lin il fire m1_gate vb
.endc
.end
