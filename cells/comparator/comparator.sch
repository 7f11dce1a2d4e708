v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=inp}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=inn}
C {opin.sym} -400 -510 0 0 {name=p4 lab=out}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=vbat}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vss}
T {clock inverter} -40 -690 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -600 0 0 {name=M1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -630 0 1 {name=l3 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=vbat}
T {drives the latch reset} 110 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -430 0 0 {name=M2 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -460 0 1 {name=l5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 -430 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -400 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -430 0 1 {name=l8 sig_type=std_logic lab=vss}
T {half of M1} 110 -440 0 0 0.2 0.2 {}
T {first stage} 380 -690 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 -600 0 0 {name=M3 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 -630 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 -600 0 0 {name=l10 sig_type=std_logic lab=clk}
C {lab_pin.sym} 440 -570 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -600 0 1 {name=l12 sig_type=std_logic lab=vss}
T {long, limits the tail current} 530 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 -430 0 0 {name=M4 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 -460 0 1 {name=l13 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 400 -430 0 0 {name=l14 sig_type=std_logic lab=inp}
C {lab_pin.sym} 440 -400 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 -430 0 1 {name=l16 sig_type=std_logic lab=vss}
T {area for offset sigma near 5 mV} 530 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 -260 0 0 {name=M5 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 -290 0 1 {name=l17 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 400 -260 0 0 {name=l18 sig_type=std_logic lab=inn}
C {lab_pin.sym} 440 -230 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 -260 0 1 {name=l20 sig_type=std_logic lab=vss}
T {drawn apart from M4 for mismatch} 530 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -90 0 0 {name=M6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 -60 0 1 {name=l21 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 400 -90 0 0 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 440 -120 0 1 {name=l23 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 440 -90 0 1 {name=l24 sig_type=std_logic lab=vbat}
T {small, less clock feedthrough} 530 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 80 0 0 {name=M7 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 110 0 1 {name=l25 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 400 80 0 0 {name=l26 sig_type=std_logic lab=clk}
C {lab_pin.sym} 440 50 0 1 {name=l27 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 440 80 0 1 {name=l28 sig_type=std_logic lab=vbat}
T {matches M6} 530 70 0 0 0.2 0.2 {}
T {injection} 800 -690 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -600 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 -570 0 1 {name=l29 sig_type=std_logic lab=inject_p}
C {lab_pin.sym} 820 -600 0 0 {name=l30 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 860 -630 0 1 {name=l31 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 860 -600 0 1 {name=l32 sig_type=std_logic lab=vbat}
T {turns on a threshold below vbat} 950 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -430 0 0 {name=M9 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 -400 0 1 {name=l33 sig_type=std_logic lab=inject_n}
C {lab_pin.sym} 820 -430 0 0 {name=l34 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 860 -460 0 1 {name=l35 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 860 -430 0 1 {name=l36 sig_type=std_logic lab=vbat}
T {matches M8} 950 -440 0 0 0.2 0.2 {}
T {latch} 1220 -690 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 -600 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 -570 0 1 {name=l37 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 1240 -600 0 0 {name=l38 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1280 -630 0 1 {name=l39 sig_type=std_logic lab=inject_p}
C {lab_pin.sym} 1280 -600 0 1 {name=l40 sig_type=std_logic lab=vbat}
T {cross pair} 1370 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 -430 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 -400 0 1 {name=l41 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1240 -430 0 0 {name=l42 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 1280 -460 0 1 {name=l43 sig_type=std_logic lab=inject_n}
C {lab_pin.sym} 1280 -430 0 1 {name=l44 sig_type=std_logic lab=vbat}
T {matches M10} 1370 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 -260 0 0 {name=M12 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 -290 0 1 {name=l45 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 1240 -260 0 0 {name=l46 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1280 -230 0 1 {name=l47 sig_type=std_logic lab=latch_foot}
C {lab_pin.sym} 1280 -260 0 1 {name=l48 sig_type=std_logic lab=vss}
T {cross pair} 1370 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 -90 0 0 {name=M13 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 -120 0 1 {name=l49 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1240 -90 0 0 {name=l50 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 1280 -60 0 1 {name=l51 sig_type=std_logic lab=latch_foot}
C {lab_pin.sym} 1280 -90 0 1 {name=l52 sig_type=std_logic lab=vss}
T {matches M12} 1370 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 80 0 0 {name=M14 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 50 0 1 {name=l53 sig_type=std_logic lab=latch_foot}
C {lab_pin.sym} 1240 80 0 0 {name=l54 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1280 110 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 80 0 1 {name=l56 sig_type=std_logic lab=vss}
T {latch tail} 1370 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 250 0 0 {name=M15 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 220 0 1 {name=l57 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 1240 250 0 0 {name=l58 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1280 280 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 250 0 1 {name=l60 sig_type=std_logic lab=vss}
T {reset only} 1370 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 -600 0 0 {name=M16 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 -630 0 1 {name=l61 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1660 -600 0 0 {name=l62 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1700 -570 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 -600 0 1 {name=l64 sig_type=std_logic lab=vss}
T {matches M15} 1790 -610 0 0 0.2 0.2 {}
T {latch buffers} 2060 -690 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -600 0 0 {name=M17 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 -570 0 1 {name=l65 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 2080 -600 0 0 {name=l66 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 2120 -630 0 1 {name=l67 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 2120 -600 0 1 {name=l68 sig_type=std_logic lab=vbat}
T {small, same load on both latch nodes} 2210 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -430 0 0 {name=M18 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 -460 0 1 {name=l69 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 2080 -430 0 0 {name=l70 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 2120 -400 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -430 0 1 {name=l72 sig_type=std_logic lab=vss}
T {long, switches late} 2210 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -260 0 0 {name=M19 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 1 {name=l73 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 2080 -260 0 0 {name=l74 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 2120 -290 0 1 {name=l75 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 2120 -260 0 1 {name=l76 sig_type=std_logic lab=vbat}
T {matches M17} 2210 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -90 0 0 {name=M20 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 -120 0 1 {name=l77 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 2080 -90 0 0 {name=l78 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 2120 -60 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -90 0 1 {name=l80 sig_type=std_logic lab=vss}
T {matches M18} 2210 -100 0 0 0.2 0.2 {}
T {set-reset latch} 2480 -690 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2520 -600 0 0 {name=M21 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2540 -570 0 1 {name=l81 sig_type=std_logic lab=q}
C {lab_pin.sym} 2500 -600 0 0 {name=l82 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 2540 -630 0 1 {name=l83 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 2540 -600 0 1 {name=l84 sig_type=std_logic lab=vbat}
T {small, drives one gate pair} 2630 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2520 -430 0 0 {name=M22 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2540 -400 0 1 {name=l85 sig_type=std_logic lab=q}
C {lab_pin.sym} 2500 -430 0 0 {name=l86 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2540 -460 0 1 {name=l87 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 2540 -430 0 1 {name=l88 sig_type=std_logic lab=vbat}
T {small, light load} 2630 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2520 -260 0 0 {name=M23 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2540 -290 0 1 {name=l89 sig_type=std_logic lab=q}
C {lab_pin.sym} 2500 -260 0 0 {name=l90 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 2540 -230 0 1 {name=l91 sig_type=std_logic lab=nand_q}
C {lab_pin.sym} 2540 -260 0 1 {name=l92 sig_type=std_logic lab=vss}
T {small, light load} 2630 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2520 -90 0 0 {name=M24 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2540 -120 0 1 {name=l93 sig_type=std_logic lab=nand_q}
C {lab_pin.sym} 2500 -90 0 0 {name=l94 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2540 -60 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 -90 0 1 {name=l96 sig_type=std_logic lab=vss}
T {small, light load} 2630 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2520 80 0 0 {name=M25 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2540 110 0 1 {name=l97 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2500 80 0 0 {name=l98 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 2540 50 0 1 {name=l99 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 2540 80 0 1 {name=l100 sig_type=std_logic lab=vbat}
T {small, light load} 2630 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2520 250 0 0 {name=M26 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2540 280 0 1 {name=l101 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2500 250 0 0 {name=l102 sig_type=std_logic lab=q}
C {lab_pin.sym} 2540 220 0 1 {name=l103 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 2540 250 0 1 {name=l104 sig_type=std_logic lab=vbat}
T {small, light load} 2630 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2940 -600 0 0 {name=M27 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2960 -630 0 1 {name=l105 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2920 -600 0 0 {name=l106 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 2960 -570 0 1 {name=l107 sig_type=std_logic lab=nand_qb}
C {lab_pin.sym} 2960 -600 0 1 {name=l108 sig_type=std_logic lab=vss}
T {small, light load} 3050 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2940 -430 0 0 {name=M28 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2960 -460 0 1 {name=l109 sig_type=std_logic lab=nand_qb}
C {lab_pin.sym} 2920 -430 0 0 {name=l110 sig_type=std_logic lab=q}
C {lab_pin.sym} 2960 -400 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2960 -430 0 1 {name=l112 sig_type=std_logic lab=vss}
T {small, light load} 3050 -440 0 0 0.2 0.2 {}
T {down-shift to vdd} 3320 -690 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3360 -600 0 0 {name=M29 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3380 -570 0 1 {name=l113 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 3340 -600 0 0 {name=l114 sig_type=std_logic lab=q}
C {lab_pin.sym} 3380 -630 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 -600 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {thick gate takes the battery level, charges C1 in about 1 ns} 3470 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3360 -430 0 0 {name=M30 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3380 -460 0 1 {name=l117 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 3340 -430 0 0 {name=l118 sig_type=std_logic lab=q}
C {lab_pin.sym} 3380 -400 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 -430 0 1 {name=l120 sig_type=std_logic lab=vss}
T {long, so out_b falls no faster than it rises} 3470 -440 0 0 0.2 0.2 {}
T {output on vdd} 3740 -690 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3780 -600 0 0 {name=M31 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3800 -570 0 1 {name=l121 sig_type=std_logic lab=out}
C {lab_pin.sym} 3760 -600 0 0 {name=l122 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 3800 -630 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3800 -600 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {input swings within vdd, so the battery edge never reaches out} 3890 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3780 -430 0 0 {name=M32 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3800 -460 0 1 {name=l125 sig_type=std_logic lab=out}
C {lab_pin.sym} 3760 -430 0 0 {name=l126 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 3800 -400 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3800 -430 0 1 {name=l128 sig_type=std_logic lab=vss}
T {one standard-cell input} 3890 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3780 -260 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 3780 -290 0 1 {name=l129 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 3780 -230 0 1 {name=l130 sig_type=std_logic lab=vss}
T {slows the edge into M31 and M32, and takes up the kick from q} 3890 -270 0 0 0.2 0.2 {}
C {opin.sym} -400 -390 0 0 {name=p8 lab=done}
T {decision made} 4200 -690 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4240 -600 0 0 {name=M33 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4260 -630 0 1 {name=l201 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 4220 -600 0 0 {name=l202 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 4260 -570 0 1 {name=l203 sig_type=std_logic lab=done}
C {lab_pin.sym} 4260 -600 0 1 {name=l204 sig_type=std_logic lab=vbat}
T {nand of both latch buffers, light load} 4350 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4240 -430 0 0 {name=M34 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4260 -460 0 1 {name=l205 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 4220 -430 0 0 {name=l206 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 4260 -400 0 1 {name=l207 sig_type=std_logic lab=done}
C {lab_pin.sym} 4260 -430 0 1 {name=l208 sig_type=std_logic lab=vbat}
T {matches M33} 4350 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4240 -260 0 0 {name=M35 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4260 -290 0 1 {name=l209 sig_type=std_logic lab=done}
C {lab_pin.sym} 4220 -260 0 0 {name=l210 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 4260 -230 0 1 {name=l211 sig_type=std_logic lab=done_n}
C {lab_pin.sym} 4260 -260 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4240 -90 0 0 {name=M36 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4260 -120 0 1 {name=l213 sig_type=std_logic lab=done_n}
C {lab_pin.sym} 4220 -90 0 0 {name=l214 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 4260 -60 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4260 -90 0 1 {name=l216 sig_type=std_logic lab=vss}
T {matches M35} 4350 -100 0 0 0.2 0.2 {}
