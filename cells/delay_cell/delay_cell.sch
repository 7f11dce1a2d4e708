v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=s0}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=m1}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=enable}
C {opin.sym} -400 -480 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vbat}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=vss}
T {bias, on during a pulse} -40 -690 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -600 0 0 {name=M1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=vbat}
C {lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 -570 0 1 {name=l3 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=vbat}
T {bias diode, the unit of M3 and M7} 110 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -430 0 0 {name=R1 W=0.35 L=740 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -460 0 1 {name=l5 sig_type=std_logic lab=bias}
C {lab_pin.sym} 0 -400 0 1 {name=l6 sig_type=std_logic lab=bias_foot}
C {lab_pin.sym} -20 -430 0 0 {name=l7 sig_type=std_logic lab=vss}
T {about 3 uA at tt, only during a pulse} 110 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -260 0 0 {name=M2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l8 sig_type=std_logic lab=bias_foot}
C {lab_pin.sym} -20 -260 0 0 {name=l9 sig_type=std_logic lab=enable}
C {lab_pin.sym} 20 -230 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -260 0 1 {name=l11 sig_type=std_logic lab=vss}
T {bias off between pulses} 110 -270 0 0 0.2 0.2 {}
T {ramp} 380 -690 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -600 0 0 {name=M3 L=2 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 -630 0 1 {name=l12 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 400 -600 0 0 {name=l13 sig_type=std_logic lab=bias}
C {lab_pin.sym} 440 -570 0 1 {name=l14 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 440 -600 0 1 {name=l15 sig_type=std_logic lab=vbat}
T {two units of M1} 530 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -430 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 -460 0 1 {name=l16 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 400 -430 0 0 {name=l17 sig_type=std_logic lab=enable}
C {lab_pin.sym} 440 -400 0 1 {name=l18 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 440 -430 0 1 {name=l19 sig_type=std_logic lab=vbat}
T {holds the ramp at vbat between pulses and with vdd absent} 530 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 -260 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 -290 0 1 {name=l20 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 400 -260 0 0 {name=l21 sig_type=std_logic lab=in}
C {lab_pin.sym} 440 -230 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -260 0 1 {name=l23 sig_type=std_logic lab=vss}
T {gate at the vdd level, empties the ramp while in is high} 530 -270 0 0 0.2 0.2 {}
T {delay select} 800 -690 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -600 0 0 {name=C1 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -630 0 1 {name=l24 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 840 -570 0 1 {name=l25 sig_type=std_logic lab=plate}
T {one 5 ns step at tt} 950 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 -430 0 0 {name=M6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 -460 0 1 {name=l26 sig_type=std_logic lab=plate}
C {lab_pin.sym} 820 -430 0 0 {name=l27 sig_type=std_logic lab=s0}
C {lab_pin.sym} 860 -400 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 -430 0 1 {name=l29 sig_type=std_logic lab=vss}
T {plate floats when off} 950 -440 0 0 0.2 0.2 {}
T {threshold} 1220 -690 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 -600 0 0 {name=M7 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 -630 0 1 {name=l30 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 1240 -600 0 0 {name=l31 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1280 -570 0 1 {name=l32 sig_type=std_logic lab=late}
C {lab_pin.sym} 1280 -600 0 1 {name=l33 sig_type=std_logic lab=vbat}
T {unit of M1, trips one bias gate drive below vbat, so the delay follows R1 and C1} 1370 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 -430 0 0 {name=M8 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 -460 0 1 {name=l34 sig_type=std_logic lab=late}
C {lab_pin.sym} 1240 -430 0 0 {name=l35 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1280 -400 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 -430 0 1 {name=l37 sig_type=std_logic lab=vss}
T {long and weak, M7 alone sets the trip} 1370 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 -260 0 0 {name=M9 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 -290 0 1 {name=l38 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 1240 -260 0 0 {name=l39 sig_type=std_logic lab=late}
C {lab_pin.sym} 1280 -230 0 1 {name=l40 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 1280 -260 0 1 {name=l41 sig_type=std_logic lab=vbat}
T {minimum, drives M13} 1370 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 -90 0 0 {name=M10 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 -120 0 1 {name=l42 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 1240 -90 0 0 {name=l43 sig_type=std_logic lab=late}
C {lab_pin.sym} 1280 -60 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 -90 0 1 {name=l45 sig_type=std_logic lab=vss}
T {half of M9} 1370 -100 0 0 0.2 0.2 {}
T {join and level shift} 1640 -690 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 -600 0 0 {name=M11 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 -630 0 1 {name=l46 sig_type=std_logic lab=inb_bat}
C {lab_pin.sym} 1660 -600 0 0 {name=l47 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1700 -570 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 -600 0 1 {name=l49 sig_type=std_logic lab=vss}
T {wide, sets the latch at vdd 1.62} 1790 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 -430 0 0 {name=M12 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 -460 0 1 {name=l50 sig_type=std_logic lab=inb_bat}
C {lab_pin.sym} 1660 -430 0 0 {name=l51 sig_type=std_logic lab=late}
C {lab_pin.sym} 1700 -400 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 -430 0 1 {name=l53 sig_type=std_logic lab=vss}
T {holds the latch after m1 falls, until the delay has run} 1790 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 -260 0 0 {name=M13 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 -290 0 1 {name=l54 sig_type=std_logic lab=in_bat}
C {lab_pin.sym} 1660 -260 0 0 {name=l55 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 1700 -230 0 1 {name=l56 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1700 -260 0 1 {name=l57 sig_type=std_logic lab=vss}
T {reset opens once the delay has run} 1790 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 -90 0 0 {name=M14 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 -120 0 1 {name=l58 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1660 -90 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 -60 0 1 {name=l60 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1700 -90 0 1 {name=l61 sig_type=std_logic lab=vss}
T {source on m1, gate on vdd: resets only while m1 is low} 1790 -100 0 0 0.2 0.2 {}
T {cross-coupled pair} 2060 -690 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -600 0 0 {name=M15 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 1 {name=l62 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 2080 -600 0 0 {name=l63 sig_type=std_logic lab=in_bat}
C {lab_pin.sym} 2120 -570 0 1 {name=l64 sig_type=std_logic lab=inb_bat}
C {lab_pin.sym} 2120 -600 0 1 {name=l65 sig_type=std_logic lab=vbat}
T {weak, so the pull-downs win} 2210 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -430 0 0 {name=M16 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 -460 0 1 {name=l66 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 2080 -430 0 0 {name=l67 sig_type=std_logic lab=inb_bat}
C {lab_pin.sym} 2120 -400 0 1 {name=l68 sig_type=std_logic lab=in_bat}
C {lab_pin.sym} 2120 -430 0 1 {name=l69 sig_type=std_logic lab=vbat}
T {matches M15} 2210 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -260 0 0 {name=M17 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 -290 0 1 {name=l70 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 2080 -260 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -230 0 1 {name=l72 sig_type=std_logic lab=inb_bat}
C {lab_pin.sym} 2120 -260 0 1 {name=l73 sig_type=std_logic lab=vbat}
T {holds m1 off with vdd absent, 1.5 to 5 uA while set} 2210 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -90 0 0 {name=M18 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 -120 0 1 {name=l74 sig_type=std_logic lab=in_bat}
C {lab_pin.sym} 2080 -90 0 0 {name=l75 sig_type=std_logic lab=inb_bat}
C {lab_pin.sym} 2120 -60 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -90 0 1 {name=l77 sig_type=std_logic lab=vss}
T {weak, M16 overrides it} 2210 -100 0 0 0.2 0.2 {}
T {output} 2480 -690 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2520 -600 0 0 {name=M19 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2540 -630 0 1 {name=l78 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 2500 -600 0 0 {name=l79 sig_type=std_logic lab=inb_bat}
C {lab_pin.sym} 2540 -570 0 1 {name=l80 sig_type=std_logic lab=out}
C {lab_pin.sym} 2540 -600 0 1 {name=l81 sig_type=std_logic lab=vbat}
T {drives p_on, 50 fF in under 1 ns} 2630 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2520 -430 0 0 {name=M20 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2540 -460 0 1 {name=l82 sig_type=std_logic lab=out}
C {lab_pin.sym} 2500 -430 0 0 {name=l83 sig_type=std_logic lab=inb_bat}
C {lab_pin.sym} 2540 -400 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 -430 0 1 {name=l85 sig_type=std_logic lab=vss}
T {half of M19} 2630 -440 0 0 0.2 0.2 {}
