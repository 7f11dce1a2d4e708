* waveforms and every node for the stress measurements

.control
set num_threads=1
tran 2n 3600n
let tx = v(tx_pad)
let lout = v(lout_pad)
let lin = v(lin_pad)
let itx = i(vitx)
let ilout = i(vilout)
let m1_gate = v(xdut.m1_gate)
let g2 = v(xdut.xsw.g2)
let g3 = v(xdut.xsw.g3)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata stress.txt tx lout lin itx ilout fire vdd_pin vbat_pin m1_gate g2 g3
set filetype=binary
write stress.raw
.endc
