v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=en}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=hold}
C {opin.sym} -400 -540 0 0 {name=p3 lab=vref}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=vbat}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=vss}
T {divider} -40 -690 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 0 -600 0 0 {name=R1 W=1.41 L=217 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -630 0 1 {name=l1 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 0 -570 0 1 {name=l2 sig_type=std_logic lab=tap}
C {lab_pin.sym} -20 -600 0 0 {name=l3 sig_type=std_logic lab=vss}
T {top segment, tap below it} 110 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -430 0 0 {name=R2 W=1.41 L=217 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -460 0 1 {name=l4 sig_type=std_logic lab=tap}
C {lab_pin.sym} 0 -400 0 1 {name=l5 sig_type=std_logic lab=string2}
C {lab_pin.sym} -20 -430 0 0 {name=l6 sig_type=std_logic lab=vss}
T {one of ten equal segments} 110 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -260 0 0 {name=R3 W=1.41 L=217 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -290 0 1 {name=l7 sig_type=std_logic lab=string2}
C {lab_pin.sym} 0 -230 0 1 {name=l8 sig_type=std_logic lab=string3}
C {lab_pin.sym} -20 -260 0 0 {name=l9 sig_type=std_logic lab=vss}
T {one of ten equal segments} 110 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -90 0 0 {name=R4 W=1.41 L=217 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -120 0 1 {name=l10 sig_type=std_logic lab=string3}
C {lab_pin.sym} 0 -60 0 1 {name=l11 sig_type=std_logic lab=string4}
C {lab_pin.sym} -20 -90 0 0 {name=l12 sig_type=std_logic lab=vss}
T {one of ten equal segments} 110 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 80 0 0 {name=R5 W=1.41 L=217 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 50 0 1 {name=l13 sig_type=std_logic lab=string4}
C {lab_pin.sym} 0 110 0 1 {name=l14 sig_type=std_logic lab=string5}
C {lab_pin.sym} -20 80 0 0 {name=l15 sig_type=std_logic lab=vss}
T {one of ten equal segments} 110 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 -600 0 0 {name=R6 W=1.41 L=217 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 -630 0 1 {name=l16 sig_type=std_logic lab=string5}
C {lab_pin.sym} 420 -570 0 1 {name=l17 sig_type=std_logic lab=string6}
C {lab_pin.sym} 400 -600 0 0 {name=l18 sig_type=std_logic lab=vss}
T {one of ten equal segments} 530 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 -430 0 0 {name=R7 W=1.41 L=217 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 -460 0 1 {name=l19 sig_type=std_logic lab=string6}
C {lab_pin.sym} 420 -400 0 1 {name=l20 sig_type=std_logic lab=string7}
C {lab_pin.sym} 400 -430 0 0 {name=l21 sig_type=std_logic lab=vss}
T {one of ten equal segments} 530 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 -260 0 0 {name=R8 W=1.41 L=217 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 -290 0 1 {name=l22 sig_type=std_logic lab=string7}
C {lab_pin.sym} 420 -230 0 1 {name=l23 sig_type=std_logic lab=string8}
C {lab_pin.sym} 400 -260 0 0 {name=l24 sig_type=std_logic lab=vss}
T {one of ten equal segments} 530 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 -90 0 0 {name=R9 W=1.41 L=217 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 -120 0 1 {name=l25 sig_type=std_logic lab=string8}
C {lab_pin.sym} 420 -60 0 1 {name=l26 sig_type=std_logic lab=string9}
C {lab_pin.sym} 400 -90 0 0 {name=l27 sig_type=std_logic lab=vss}
T {one of ten equal segments} 530 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 80 0 0 {name=R10 W=1.41 L=217 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 50 0 1 {name=l28 sig_type=std_logic lab=string9}
C {lab_pin.sym} 420 110 0 1 {name=l29 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 400 80 0 0 {name=l30 sig_type=std_logic lab=vss}
T {one of ten equal segments} 530 70 0 0 0.2 0.2 {}
T {enable} 800 -690 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 -600 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 -630 0 1 {name=l31 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 820 -600 0 0 {name=l32 sig_type=std_logic lab=en}
C {lab_pin.sym} 860 -570 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 -600 0 1 {name=l34 sig_type=std_logic lab=vss}
T {a few mV at vdd 1.62} 950 -610 0 0 0.2 0.2 {}
T {sample and hold} 1220 -690 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 -600 0 0 {name=M2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 -570 0 1 {name=l35 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1240 -600 0 0 {name=l36 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1280 -630 0 1 {name=l37 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1280 -600 0 1 {name=l38 sig_type=std_logic lab=vbat}
T {small, less charge injection} 1370 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -430 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 -460 0 1 {name=l39 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1260 -400 0 1 {name=l40 sig_type=std_logic lab=vss}
T {hold capacitor, 1.27 pF} 1370 -440 0 0 0.2 0.2 {}
