* leaf cells of the stress case
.include standin.spice

.subckt case_core tx lout vbat gate vss
xsw tx gate vss case_switch
xm3 lout gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
r1 vbat half 1k
r2 half vss 1k
xc1 half vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends

.subckt case_switch b g vss
xm4 b g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5
r1 b mid 1k
r2 mid vss 1k
xm9 mid vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xd1 vss b sky130_fd_pr__diode_pw2nd_05v5 area=1e12 perim=4e6
xd2 vss b sky130_fd_pr__diode_pd2nw_11v0 area=1e12 perim=4e6
.ends
