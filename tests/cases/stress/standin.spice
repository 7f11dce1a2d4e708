* stand-ins for the kit devices, so that ngspice runs the stress case without the kit
* each is a high resistance across its terminals, which leaves the driven nodes unloaded

.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1
r1 d s 1g
r2 g s 1g
r3 b s 1g
.ends

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
r1 d s 1g
r2 g s 1g
r3 b s 1g
.ends

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
r1 c0 c1 1g
.ends

.subckt sky130_fd_pr__diode_pw2nd_05v5 a c area=1 perim=1
r1 a c 1g
.ends

.subckt sky130_fd_pr__diode_pd2nw_11v0 a c area=1 perim=1
r1 a c 1g
.ends
