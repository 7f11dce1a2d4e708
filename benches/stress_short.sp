jesper stress_short: as stress with the inductor at -20 %

.param strobe_period=500n
.include "$ROOT/spice/pulser.spice"
.include "$ROOT/benches/environment.spice"
.include "$ROOT/benches/fire_train.spice"

* transducer at -20% and low-loss inductor model at 21.6 uH, the resistance across it scaled with L at the same Q
ctx tx_pad 0 96p
vil lin_pad lin_l 0
lser lin_l lin_r 21.6u
rser lin_r lout_pad 85m
rpar lin_l lout_pad 6.07k
.include "$ROOT/benches/stress_measure.spice"
.end
