stress case for the post-processor tests, run by the raw_cases fixture of tests/conftest.py
.include cells.spice

vtx tx 0 pwl(0 0 10n 9 20n 9 30n -0.6 40n -0.6 50n 0)
vlout lout 0 pwl(0 0 10n 7 20n 7 30n 0)
vbat vbat 0 3.6
vgate gate 0 pwl(0 0 10n 6 20n 0)
xdut tx lout vbat gate 0 case_core

.control
set num_threads=1
set rndseed=1
set filetype=binary
tran 1n 60n 0 1n
write stress.raw
.endc
.end
