jesper fire_load_144: as fire with the transducer at +20 %, fires 25 clocks apart

.param strobe_period=500n
.include "$ROOT/spice/pulser.spice"
.include "$ROOT/benches/environment.spice"
.include "$ROOT/benches/fire_train.spice"

* transducer at +20% and series inductor model (27 uH, Q 16 at resonance)
ctx tx_pad 0 144p
vil lin_pad lin_l 0
lser lin_l lin_r 27u
rser lin_r lout_pad 29.6
.include "$ROOT/benches/fire_measure.spice"
.end
