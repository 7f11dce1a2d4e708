v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p100 lab=window}
C {ipin.sym} -300 -370 0 0 {name=p101 lab=m1_gate}
C {opin.sym} -300 -340 0 0 {name=p102 lab=strobe}
C {iopin.sym} -300 -310 0 0 {name=p103 lab=vbat}
C {iopin.sym} -300 -280 0 0 {name=p104 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=off_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=m1_gate}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vbat}
T {strong pull-up, trips where m1 turns off} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 0 0 0 {name=M2 L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=off_b}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=m1_gate}
C {lab_pin.sym} 380 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=R1 W=0.69 L=294 mult=1}
C {lab_pin.sym} 720 -30 0 1 {name=l9 sig_type=std_logic lab=off_b}
C {lab_pin.sym} 720 30 0 1 {name=l10 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 700 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {with c1, 7 ns from release to strobe at tt} 780 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 0 0 0 {name=C1 W=5 L=5 MF=1}
C {lab_pin.sym} 1080 -30 0 1 {name=l12 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1080 30 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 0 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l14 sig_type=std_logic lab=off}
C {lab_pin.sym} 1420 0 0 0 {name=l15 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1460 -30 0 1 {name=l16 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 1460 0 0 1 {name=l17 sig_type=std_logic lab=vbat}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 0 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l18 sig_type=std_logic lab=off}
C {lab_pin.sym} 1780 0 0 0 {name=l19 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1820 30 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l22 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} -20 200 0 0 {name=l23 sig_type=std_logic lab=off}
C {lab_pin.sym} 20 170 0 1 {name=l24 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 20 200 0 1 {name=l25 sig_type=std_logic lab=vbat}
T {nand of window and m1 off} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 200 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 230 0 1 {name=l26 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 340 200 0 0 {name=l27 sig_type=std_logic lab=window}
C {lab_pin.sym} 380 170 0 1 {name=l28 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 380 200 0 1 {name=l29 sig_type=std_logic lab=vbat}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 200 0 0 {name=M7 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l30 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 700 200 0 0 {name=l31 sig_type=std_logic lab=off}
C {lab_pin.sym} 740 230 0 1 {name=l32 sig_type=std_logic lab=mid}
C {lab_pin.sym} 740 200 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 200 0 0 {name=M8 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 170 0 1 {name=l34 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1060 200 0 0 {name=l35 sig_type=std_logic lab=window}
C {lab_pin.sym} 1100 230 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 200 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 200 0 0 {name=M9 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 230 0 1 {name=l38 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1420 200 0 0 {name=l39 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 1460 170 0 1 {name=l40 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 1460 200 0 1 {name=l41 sig_type=std_logic lab=vbat}
T {drives the comparator clock} 1500 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 200 0 0 {name=M10 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l42 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1780 200 0 0 {name=l43 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 1820 230 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 200 0 1 {name=l45 sig_type=std_logic lab=vss}
