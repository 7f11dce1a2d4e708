* waveforms for the fire measurements

.control
set num_threads=1
save tx_pad lin_pad lout_pad fire enable ready vdd_pin vbat_pin i(vil) i(vibat) i(vidd) xdut.m1_gate xdut.xsw.g4 xdut.xsw.g2 xdut.xsw.g3
tran 2n 3600n
let tx = v(tx_pad)
let lin = v(lin_pad)
let lout = v(lout_pad)
let il = i(vil)
let ibat = i(vibat)
let idd = i(vidd)
let m1_gate = v(xdut.m1_gate)
let m4_vgs = v(xdut.xsw.g4) - v(lout_pad)
let g2 = v(xdut.xsw.g2)
let g3 = v(xdut.xsw.g3)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata fire.txt tx lin lout il fire enable ready vdd_pin idd vbat_pin ibat m1_gate m4_vgs g2 g3
.endc
