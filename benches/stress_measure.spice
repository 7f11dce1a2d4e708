* waveforms and every node for the stress measurements

.control
set num_threads=1
tran 1n 3600n
let tx = v(tx_pad)
let lout = v(lout_pad)
let itx = i(vitx)
let ilout = i(vilout)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata stress.txt tx lout itx ilout
set filetype=binary
write stress.raw
.endc
