jesper fire_load_bvd: as fire on a transducer with a motional branch, fires 25 clocks apart

.param strobe_period=500n
.include "$ROOT/spice/pulser.spice"
.include "$ROOT/benches/environment.spice"
.include "$ROOT/benches/fire_train.spice"

* Butterworth-Van Dyke model of a 2.5 MHz element. The clamped capacitance c0 is 100 pF, and the
* motional branch takes its capacitance from an effective coupling factor squared of 1/6
* (cm = c0 k^2 / (1 - k^2) = 20 pF, so the element reads 120 pF well below resonance), its
* inductance from the series resonance (lm = 1 / ((2 pi fs)^2 cm) = 202.6 uH) and its resistance
* from a mechanical Q of 3 for a backed element loaded by tissue (rm = 2 pi fs lm / 3 = 1061 ohm).
* The model is the four-element one of "An Amplitude-Programmable Energy-Recycling High-Voltage
* Resonant Pulser for Battery-Powered Ultrasound Devices", section II-A; the values are this bench's own.
c0 tx_pad 0 100p
cm tx_pad bvd_m1 20p
lm bvd_m1 bvd_m2 202.6u
rm bvd_m2 0 1061

* series inductor model (27 uH, Q 16 at resonance)
vil lin_pad lin_l 0
lser lin_l lin_r 27u
rser lin_r lout_pad 29.6
.include "$ROOT/benches/fire_measure.spice"
.end
