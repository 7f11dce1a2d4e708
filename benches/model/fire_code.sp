model sweep transistor run: enable, then five fires at the code, load and spacing of the parameters

* the sweep includes the corner's header and cells above this line
.param code=6
.param load=120p
.param strobe_period=500n
.include "$ROOT/spice/pulser.spice"
.include "$ROOT/benches/environment.spice"

vbattery bat_src 0 {vbat}
vlogic vdd_src 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 20n 200p 200p 9.8n 20n)
vrst rst_src 0 pwl(0 0 50n 0 50.2n {vdd})
ven enable_src 0 pwl(0 0 100n 0 100.2n {vdd})
vfire fire_src 0 pulse(0 {vdd} 1007n 200p 200p 60n {strobe_period} 5)
vc2 code2_src 0 {vdd*floor(code/4)}
vc1 code1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 code0_src 0 {vdd*(code-2*floor(code/2))}

ctx tx_pad 0 {load}
vil lin_pad lin_l 0
lser lin_l lin_r 27u
rser lin_r lout_pad 29.6
.include "$ROOT/benches/fire_measure.spice"
.end
