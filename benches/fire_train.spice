* supplies and logic inputs of a train of five fires at code 6

vbattery bat_src 0 {vbat}
vlogic vdd_src 0 {vdd}

vclk clk_src 0 pulse(0 {vdd} 20n 200p 200p 9.8n 20n)
vrst rst_src 0 pwl(0 0 50n 0 50.2n {vdd})
ven enable_src 0 pwl(0 0 100n 0 100.2n {vdd})
vfire fire_src 0 pulse(0 {vdd} 1007n 200p 200p 60n {strobe_period} 5)
vc2 code2_src 0 {vdd}
vc1 code1_src 0 {vdd}
vc0 code0_src 0 0
