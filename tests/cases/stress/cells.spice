* leaf cells of the stress case
.include standin.spice

.subckt case_core tx lout vbat gate vss
xsw tx gate vss vbat lout switch_core
xm3 lout gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
r1 vbat half 1k
r2 half vss 1k
xc1 half vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends

.subckt switch_core tx g vss vbat lout
xm4 tx g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5
r1 tx mid 1k
r2 mid vss 1k
xm9 mid vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xd1 vss tx sky130_fd_pr__diode_pw2nd_05v5 area=1e12 perim=4e6
xd2 vss tx sky130_fd_pr__diode_pd2nw_11v0 area=1e12 perim=4e6
* well nets: boot at 0.4 of the battery, cs1 at 0.75 of it, cs2 at half of boot
rb1 vbat boot 1k
rb2 boot vss 1k
rc1 vbat cs1 1k
rc2 cs1 vss 3k
rc3 boot cs2 1k
rc4 cs2 vss 1k
xcb boot vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xm64 vbat vbat cs1 cs1 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
xm66 boot vbat cs2 cs2 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
.ends
