rc case for the raw reader tests, run by the raw_cases fixture of tests/conftest.py
* a 1 V step into 2 x 1 kohm and 1 nF, so tau is 2 us and out(2 us) = 1 - 1/e
.subckt rc_ladder in out
r1 in mid 1k
r2 mid out 1k
c1 out 0 1n
.ends

vstep step 0 pwl(0 0 1n 1)
xrc step out rc_ladder

.control
set num_threads=1
set rndseed=1
set filetype=binary
tran 50n 6u 0 50n
write rc.raw
.endc
.end
