v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=s0}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=en}
C {opin.sym} -400 -480 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vss}
T {bias} -40 -690 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -600 0 0 {name=R1 W=0.35 L=90 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -630 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -570 0 1 {name=l2 sig_type=std_logic lab=bias}
C {lab_pin.sym} -20 -600 0 0 {name=l3 sig_type=std_logic lab=vss}
T {about 1.5 uA at tt} 110 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -430 0 0 {name=M1 L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -460 0 1 {name=l4 sig_type=std_logic lab=bias}
C {lab_pin.sym} -20 -430 0 0 {name=l5 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 -400 0 1 {name=l6 sig_type=std_logic lab=bias_foot}
C {lab_pin.sym} 20 -430 0 1 {name=l7 sig_type=std_logic lab=vss}
T {diode, short L so edge kicks settle in ns} 110 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -260 0 0 {name=M2 L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l8 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} -20 -260 0 0 {name=l9 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 -230 0 1 {name=l10 sig_type=std_logic lab=bias_foot}
C {lab_pin.sym} 20 -260 0 1 {name=l11 sig_type=std_logic lab=vss}
T {same unit as M1, feeds bias_p} 110 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -90 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l12 sig_type=std_logic lab=bias_foot}
C {lab_pin.sym} -20 -90 0 0 {name=l13 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -60 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -90 0 1 {name=l15 sig_type=std_logic lab=vss}
T {a few mV at 3 uA} 110 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=M4 L=1 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 80 0 0 {name=l17 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 20 110 0 1 {name=l18 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 20 80 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {diode, same unit as M7} 110 70 0 0 0.2 0.2 {}
T {input} 460 -690 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -630 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -600 0 0 {name=l21 sig_type=std_logic lab=in}
C {lab_pin.sym} 520 -570 0 1 {name=l22 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 520 -600 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {minimum, drives two switches} 610 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -430 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -460 0 1 {name=l24 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 480 -430 0 0 {name=l25 sig_type=std_logic lab=in}
C {lab_pin.sym} 520 -400 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -430 0 1 {name=l27 sig_type=std_logic lab=vss}
T {minimum, drives two switches} 610 -440 0 0 0.2 0.2 {}
T {ramp} 960 -690 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=M7 L=1 W=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -600 0 0 {name=l29 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1020 -570 0 1 {name=l30 sig_type=std_logic lab=pull_up}
C {lab_pin.sym} 1020 -600 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {two units, 3 uA} 1110 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -430 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -460 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -430 0 0 {name=l33 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1020 -400 0 1 {name=l34 sig_type=std_logic lab=pull_up}
C {lab_pin.sym} 1020 -430 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {strong, finishes the rise once out is high} 1110 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -260 0 0 {name=M9 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -290 0 1 {name=l36 sig_type=std_logic lab=pull_up}
C {lab_pin.sym} 980 -260 0 0 {name=l37 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 1020 -230 0 1 {name=l38 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1020 -260 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {passes the finishing pull-up} 1110 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -90 0 0 {name=M10 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -120 0 1 {name=l40 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 980 -90 0 0 {name=l41 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 1020 -60 0 1 {name=l42 sig_type=std_logic lab=pull_down}
C {lab_pin.sym} 1020 -90 0 1 {name=l43 sig_type=std_logic lab=vss}
T {passes the finishing pull-down} 1110 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 80 0 0 {name=M11 L=1 W=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 50 0 1 {name=l44 sig_type=std_logic lab=pull_down}
C {lab_pin.sym} 980 80 0 0 {name=l45 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1020 110 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 80 0 1 {name=l47 sig_type=std_logic lab=vss}
T {two units, 3 uA} 1110 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=M12 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l48 sig_type=std_logic lab=pull_down}
C {lab_pin.sym} 980 250 0 0 {name=l49 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1020 280 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 250 0 1 {name=l51 sig_type=std_logic lab=vss}
T {finishes the fall once out is low} 1110 240 0 0 0.2 0.2 {}
T {delay select} 1460 -690 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -600 0 0 {name=C1 model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -630 0 1 {name=l52 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1500 -570 0 1 {name=l53 sig_type=std_logic lab=vss}
T {5 ns with the parasitics} 1610 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -430 0 0 {name=C2 model=cap_mim_m3_1 W=2.84 L=2.84 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -460 0 1 {name=l54 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1500 -400 0 1 {name=l55 sig_type=std_logic lab=plate0}
T {one 5 ns step} 1610 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -260 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -290 0 1 {name=l56 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 1480 -260 0 0 {name=l57 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1520 -230 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -260 0 1 {name=l59 sig_type=std_logic lab=vss}
T {minimum, plate floats when off} 1610 -270 0 0 0.2 0.2 {}
T {change s0 only while in is low} 1460 230 0 0 0.2 0.2 {}
T {a plate switched with the ramp high pulls the ramp down} 1460 255 0 0 0.2 0.2 {}
T {a pulse on in shorter than the delay is absorbed} 1960 430 0 0 0.2 0.2 {}
T {output} 1960 -690 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -600 0 0 {name=M15 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -630 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -600 0 0 {name=l67 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 2020 -570 0 1 {name=l68 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 2020 -600 0 1 {name=l69 sig_type=std_logic lab=vdd}
T {threshold for equal rise and fall} 2110 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -430 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -460 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -430 0 0 {name=l71 sig_type=std_logic lab=en}
C {lab_pin.sym} 2020 -400 0 1 {name=l72 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 2020 -430 0 1 {name=l73 sig_type=std_logic lab=vdd}
T {minimum} 2110 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -260 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -290 0 1 {name=l74 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1980 -260 0 0 {name=l75 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 2020 -230 0 1 {name=l76 sig_type=std_logic lab=gate_mid}
C {lab_pin.sym} 2020 -260 0 1 {name=l77 sig_type=std_logic lab=vss}
T {minimum} 2110 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -90 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -120 0 1 {name=l78 sig_type=std_logic lab=gate_mid}
C {lab_pin.sym} 1980 -90 0 0 {name=l79 sig_type=std_logic lab=en}
C {lab_pin.sym} 2020 -60 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -90 0 1 {name=l81 sig_type=std_logic lab=vss}
T {minimum} 2110 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 80 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 50 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 80 0 0 {name=l83 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 2020 110 0 1 {name=l84 sig_type=std_logic lab=out}
C {lab_pin.sym} 2020 80 0 1 {name=l85 sig_type=std_logic lab=vdd}
T {drives one standard-cell input} 2110 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 250 0 0 {name=M20 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 220 0 1 {name=l86 sig_type=std_logic lab=out}
C {lab_pin.sym} 1980 250 0 0 {name=l87 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 2020 280 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 250 0 1 {name=l89 sig_type=std_logic lab=vss}
T {drives one standard-cell input} 2110 240 0 0 0.2 0.2 {}
