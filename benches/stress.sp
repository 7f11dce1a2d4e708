jesper stress: as fire with 96 pF and the low-loss inductor

.param strobe_period=500n
.include "$ROOT/spice/pulser.spice"
.include "$ROOT/benches/environment.spice"
.include "$ROOT/benches/fire_train.spice"

* transducer at -20% and low-loss inductor model (85 mohm series, 7.59 kohm across)
ctx tx_pad 0 96p
vil lin_pad lin_l 0
lser lin_l lin_r 27u
rser lin_r lout_pad 85m
rpar lin_l lout_pad 7.59k
.include "$ROOT/benches/stress_measure.spice"
.end
