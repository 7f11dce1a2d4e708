v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p100 lab=p_on}
C {ipin.sym} -300 -370 0 0 {name=p101 lab=n_on}
C {ipin.sym} -300 -340 0 0 {name=p102 lab=lo_off}
C {ipin.sym} -300 -310 0 0 {name=p103 lab=set}
C {ipin.sym} -300 -280 0 0 {name=p104 lab=clr}
C {iopin.sym} -300 -250 0 0 {name=p105 lab=lin}
C {iopin.sym} -300 -220 0 0 {name=p106 lab=lout}
C {iopin.sym} -300 -190 0 0 {name=p107 lab=tx}
C {iopin.sym} -300 -160 0 0 {name=p108 lab=vbat}
C {iopin.sym} -300 -130 0 0 {name=p109 lab=vss}
C {opin.sym} -300 -100 0 0 {name=p110 lab=m1_gate}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=0.5 W=500 nf=50 mult=5 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=lin}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=m1_gate}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vbat}
T {m1 2.5 ohm at tt, 2.7 ohm ss_cold} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 0 0 0 {name=M2 L=0.5 W=800 nf=80 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=lin}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=g2}
C {lab_pin.sym} 380 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {m2 2.6 ohm at full drive} 420 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 0 0 0 {name=M3 L=0.5 W=800 nf=80 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=lout}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=g3}
C {lab_pin.sym} 740 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {m3 as m2} 780 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 0 0 0 {name=M4 L=0.5 W=800 nf=80 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 sig_type=std_logic lab=tx}
C {lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=g4}
C {lab_pin.sym} 1100 30 0 1 {name=l15 sig_type=std_logic lab=lout}
C {lab_pin.sym} 1100 0 0 1 {name=l16 sig_type=std_logic lab=lout}
T {m4 2.1 ohm at 2.0 v gate drive, ss_cold} 1140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 0 0 0 {name=C1 W=30 L=30 MF=10}
C {lab_pin.sym} 1440 -30 0 1 {name=l17 sig_type=std_logic lab=boot}
C {lab_pin.sym} 1440 30 0 1 {name=l18 sig_type=std_logic lab=lout}
T {bootstrap 18 pF, 6x the gate of m4} 1500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1800 0 0 0 {name=D1 model=diode_pd2nw_11v0 area=100 perim=40 format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"}
C {lab_pin.sym} 1800 30 0 1 {name=l19 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 1800 -30 0 1 {name=l20 sig_type=std_logic lab=boot}
T {refills boot in one clock, rs_int 0 as in the kit esd diodes} 1860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=M10 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l21 sig_type=std_logic lab=pb}
C {lab_pin.sym} -20 200 0 0 {name=l22 sig_type=std_logic lab=p_on}
C {lab_pin.sym} 20 170 0 1 {name=l23 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 20 200 0 1 {name=l24 sig_type=std_logic lab=vbat}
T {unit inverter} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 200 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 170 0 1 {name=l25 sig_type=std_logic lab=pb}
C {lab_pin.sym} 340 200 0 0 {name=l26 sig_type=std_logic lab=p_on}
C {lab_pin.sym} 380 230 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 200 0 0 {name=M12 L=1 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=l29 sig_type=std_logic lab=s2}
C {lab_pin.sym} 700 200 0 0 {name=l30 sig_type=std_logic lab=g2}
C {lab_pin.sym} 740 170 0 1 {name=l31 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 740 200 0 1 {name=l32 sig_type=std_logic lab=vbat}
T {weak pull-up, trips low} 780 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 200 0 0 {name=M13 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 170 0 1 {name=l33 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1060 200 0 0 {name=l34 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1100 230 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {m2 seen off below 0.9 v} 1140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 200 0 0 {name=M14 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 230 0 1 {name=l37 sig_type=std_logic lab=z1}
C {lab_pin.sym} 1420 200 0 0 {name=l38 sig_type=std_logic lab=p_on}
C {lab_pin.sym} 1460 170 0 1 {name=l39 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 1460 200 0 1 {name=l40 sig_type=std_logic lab=vbat}
T {nand of request and m2 off} 1500 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 200 0 0 {name=M15 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l41 sig_type=std_logic lab=z1}
C {lab_pin.sym} 1780 200 0 0 {name=l42 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1820 170 0 1 {name=l43 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 1820 200 0 1 {name=l44 sig_type=std_logic lab=vbat}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=M16 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l45 sig_type=std_logic lab=z1}
C {lab_pin.sym} -20 400 0 0 {name=l46 sig_type=std_logic lab=p_on}
C {lab_pin.sym} 20 430 0 1 {name=l47 sig_type=std_logic lab=z1n}
C {lab_pin.sym} 20 400 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 400 0 0 {name=M17 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 370 0 1 {name=l49 sig_type=std_logic lab=z1n}
C {lab_pin.sym} 340 400 0 0 {name=l50 sig_type=std_logic lab=s2}
C {lab_pin.sym} 380 430 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 400 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 400 0 0 {name=M18 L=0.5 W=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 430 0 1 {name=l53 sig_type=std_logic lab=a1}
C {lab_pin.sym} 700 400 0 0 {name=l54 sig_type=std_logic lab=z1}
C {lab_pin.sym} 740 370 0 1 {name=l55 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 740 400 0 1 {name=l56 sig_type=std_logic lab=vbat}
T {taper of 4 into 5 pF} 780 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 400 0 0 {name=M19 L=0.5 W=1.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 370 0 1 {name=l57 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1060 400 0 0 {name=l58 sig_type=std_logic lab=z1}
C {lab_pin.sym} 1100 430 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 400 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 400 0 0 {name=M20 L=0.5 W=12 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 430 0 1 {name=l61 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1420 400 0 0 {name=l62 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1460 370 0 1 {name=l63 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 1460 400 0 1 {name=l64 sig_type=std_logic lab=vbat}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 400 0 0 {name=M21 L=0.5 W=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l65 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1780 400 0 0 {name=l66 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1820 430 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 400 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=M22 L=0.5 W=48 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l69 sig_type=std_logic lab=c1}
C {lab_pin.sym} -20 600 0 0 {name=l70 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 570 0 1 {name=l71 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 20 600 0 1 {name=l72 sig_type=std_logic lab=vbat}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 600 0 0 {name=M23 L=0.5 W=20 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 570 0 1 {name=l73 sig_type=std_logic lab=c1}
C {lab_pin.sym} 340 600 0 0 {name=l74 sig_type=std_logic lab=b1}
C {lab_pin.sym} 380 630 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 600 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 600 0 0 {name=M24 L=0.5 W=200 nf=20 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l77 sig_type=std_logic lab=m1_gate}
C {lab_pin.sym} 700 600 0 0 {name=l78 sig_type=std_logic lab=c1}
C {lab_pin.sym} 740 570 0 1 {name=l79 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 740 600 0 1 {name=l80 sig_type=std_logic lab=vbat}
T {m1 off within 3 ns} 780 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 600 0 0 {name=M25 L=0.5 W=80 nf=8 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 570 0 1 {name=l81 sig_type=std_logic lab=m1_gate}
C {lab_pin.sym} 1060 600 0 0 {name=l82 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1100 630 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 600 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 600 0 0 {name=M30 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 630 0 1 {name=l85 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1420 600 0 0 {name=l86 sig_type=std_logic lab=n_on}
C {lab_pin.sym} 1460 570 0 1 {name=l87 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 1460 600 0 1 {name=l88 sig_type=std_logic lab=vbat}
T {unit inverter} 1500 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 600 0 0 {name=M31 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l89 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1780 600 0 0 {name=l90 sig_type=std_logic lab=n_on}
C {lab_pin.sym} 1820 630 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 600 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=M32 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l93 sig_type=std_logic lab=s1}
C {lab_pin.sym} -20 800 0 0 {name=l94 sig_type=std_logic lab=m1_gate}
C {lab_pin.sym} 20 770 0 1 {name=l95 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 20 800 0 1 {name=l96 sig_type=std_logic lab=vbat}
T {strong pull-up, trips high} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 800 0 0 {name=M33 L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 770 0 1 {name=l97 sig_type=std_logic lab=s1}
C {lab_pin.sym} 340 800 0 0 {name=l98 sig_type=std_logic lab=m1_gate}
C {lab_pin.sym} 380 830 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 800 0 1 {name=l100 sig_type=std_logic lab=vss}
T {m1 seen off above 2.6 v} 420 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 800 0 0 {name=M34 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 830 0 1 {name=l101 sig_type=std_logic lab=z2p}
C {lab_pin.sym} 700 800 0 0 {name=l102 sig_type=std_logic lab=nb}
C {lab_pin.sym} 740 770 0 1 {name=l103 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 740 800 0 1 {name=l104 sig_type=std_logic lab=vbat}
T {nor of request and m1 on} 780 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 800 0 0 {name=M35 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 830 0 1 {name=l105 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1060 800 0 0 {name=l106 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1100 770 0 1 {name=l107 sig_type=std_logic lab=z2p}
C {lab_pin.sym} 1100 800 0 1 {name=l108 sig_type=std_logic lab=vbat}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 800 0 0 {name=M36 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 770 0 1 {name=l109 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1420 800 0 0 {name=l110 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1460 830 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 800 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 800 0 0 {name=M37 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l113 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1780 800 0 0 {name=l114 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1820 830 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 800 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1000 0 0 {name=M38 L=0.5 W=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l117 sig_type=std_logic lab=a2}
C {lab_pin.sym} -20 1000 0 0 {name=l118 sig_type=std_logic lab=z2}
C {lab_pin.sym} 20 970 0 1 {name=l119 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 20 1000 0 1 {name=l120 sig_type=std_logic lab=vbat}
T {taper of 4 into 1.6 pF} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 1000 0 0 {name=M39 L=0.5 W=1.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 970 0 1 {name=l121 sig_type=std_logic lab=a2}
C {lab_pin.sym} 340 1000 0 0 {name=l122 sig_type=std_logic lab=z2}
C {lab_pin.sym} 380 1030 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1000 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 1000 0 0 {name=M40 L=0.5 W=12 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 1030 0 1 {name=l125 sig_type=std_logic lab=b2}
C {lab_pin.sym} 700 1000 0 0 {name=l126 sig_type=std_logic lab=a2}
C {lab_pin.sym} 740 970 0 1 {name=l127 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 740 1000 0 1 {name=l128 sig_type=std_logic lab=vbat}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 1000 0 0 {name=M41 L=0.5 W=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 970 0 1 {name=l129 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1060 1000 0 0 {name=l130 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1100 1030 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1000 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 1000 0 0 {name=M42 L=0.5 W=40 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 1030 0 1 {name=l133 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1420 1000 0 0 {name=l134 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1460 970 0 1 {name=l135 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 1460 1000 0 1 {name=l136 sig_type=std_logic lab=vbat}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1000 0 0 {name=M43 L=0.5 W=16 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l137 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1780 1000 0 0 {name=l138 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1820 1030 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1000 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1200 0 0 {name=M44 L=0.5 W=120 nf=12 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l141 sig_type=std_logic lab=g2}
C {lab_pin.sym} -20 1200 0 0 {name=l142 sig_type=std_logic lab=c2}
C {lab_pin.sym} 20 1170 0 1 {name=l143 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 20 1200 0 1 {name=l144 sig_type=std_logic lab=vbat}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 1200 0 0 {name=M45 L=0.5 W=50 nf=5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 1170 0 1 {name=l145 sig_type=std_logic lab=g2}
C {lab_pin.sym} 340 1200 0 0 {name=l146 sig_type=std_logic lab=c2}
C {lab_pin.sym} 380 1230 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1200 0 1 {name=l148 sig_type=std_logic lab=vss}
T {m2 off within 3 ns} 420 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 1200 0 0 {name=M50 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 1230 0 1 {name=l149 sig_type=std_logic lab=a3}
C {lab_pin.sym} 700 1200 0 0 {name=l150 sig_type=std_logic lab=lo_off}
C {lab_pin.sym} 740 1170 0 1 {name=l151 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 740 1200 0 1 {name=l152 sig_type=std_logic lab=vbat}
T {nand of lo_off and zero_b, taper of 5 into 1.6 pF} 780 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 1200 0 0 {name=M51 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 1170 0 1 {name=l153 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1060 1200 0 0 {name=l154 sig_type=std_logic lab=lo_off}
C {lab_pin.sym} 1100 1230 0 1 {name=l155 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1100 1200 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 1200 0 0 {name=M52 L=0.5 W=20 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 1230 0 1 {name=l157 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1420 1200 0 0 {name=l158 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1460 1170 0 1 {name=l159 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 1460 1200 0 1 {name=l160 sig_type=std_logic lab=vbat}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1200 0 0 {name=M53 L=0.5 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l161 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1780 1200 0 0 {name=l162 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1820 1230 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1200 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1400 0 0 {name=M54 L=0.5 W=120 nf=12 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l165 sig_type=std_logic lab=g3}
C {lab_pin.sym} -20 1400 0 0 {name=l166 sig_type=std_logic lab=b3}
C {lab_pin.sym} 20 1370 0 1 {name=l167 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 20 1400 0 1 {name=l168 sig_type=std_logic lab=vbat}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 1400 0 0 {name=M55 L=0.5 W=50 nf=5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 1370 0 1 {name=l169 sig_type=std_logic lab=g3}
C {lab_pin.sym} 340 1400 0 0 {name=l170 sig_type=std_logic lab=b3}
C {lab_pin.sym} 380 1430 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1400 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 1400 0 0 {name=M60 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 1430 0 1 {name=l173 sig_type=std_logic lab=fa}
C {lab_pin.sym} 700 1400 0 0 {name=l174 sig_type=std_logic lab=fb}
C {lab_pin.sym} 740 1370 0 1 {name=l175 sig_type=std_logic lab=boot}
C {lab_pin.sym} 740 1400 0 1 {name=l176 sig_type=std_logic lab=boot}
T {latch, overridden by the pull-downs} 780 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 1400 0 0 {name=M61 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 1370 0 1 {name=l177 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1060 1400 0 0 {name=l178 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1100 1430 0 1 {name=l179 sig_type=std_logic lab=lout}
C {lab_pin.sym} 1100 1400 0 1 {name=l180 sig_type=std_logic lab=lout}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 1400 0 0 {name=M62 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 1430 0 1 {name=l181 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1420 1400 0 0 {name=l182 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1460 1370 0 1 {name=l183 sig_type=std_logic lab=boot}
C {lab_pin.sym} 1460 1400 0 1 {name=l184 sig_type=std_logic lab=boot}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1400 0 0 {name=M63 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l185 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1780 1400 0 0 {name=l186 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1820 1430 0 1 {name=l187 sig_type=std_logic lab=lout}
C {lab_pin.sym} 1820 1400 0 1 {name=l188 sig_type=std_logic lab=lout}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1600 0 0 {name=M64 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l189 sig_type=std_logic lab=fa}
C {lab_pin.sym} -20 1600 0 0 {name=l190 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 20 1630 0 1 {name=l191 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 20 1600 0 1 {name=l192 sig_type=std_logic lab=cs1}
T {cascode blocks up to 9.3 v, own p-well} 60 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 1600 0 0 {name=M65 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 1570 0 1 {name=l193 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 340 1600 0 0 {name=l194 sig_type=std_logic lab=set}
C {lab_pin.sym} 380 1630 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1600 0 1 {name=l196 sig_type=std_logic lab=vss}
T {2x the latch pull-up} 420 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 1600 0 0 {name=M66 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 1570 0 1 {name=l197 sig_type=std_logic lab=fb}
C {lab_pin.sym} 700 1600 0 0 {name=l198 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 740 1630 0 1 {name=l199 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 740 1600 0 1 {name=l200 sig_type=std_logic lab=cs2}
T {cascode, own p-well} 780 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 1600 0 0 {name=M67 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 1570 0 1 {name=l201 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 1060 1600 0 0 {name=l202 sig_type=std_logic lab=clr}
C {lab_pin.sym} 1100 1630 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1600 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 1600 0 0 {name=M68 L=0.5 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 1630 0 1 {name=l205 sig_type=std_logic lab=fc}
C {lab_pin.sym} 1420 1600 0 0 {name=l206 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1460 1570 0 1 {name=l207 sig_type=std_logic lab=boot}
C {lab_pin.sym} 1460 1600 0 1 {name=l208 sig_type=std_logic lab=boot}
T {taper into 3 pF} 1500 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1600 0 0 {name=M69 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 1 {name=l209 sig_type=std_logic lab=fc}
C {lab_pin.sym} 1780 1600 0 0 {name=l210 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1820 1630 0 1 {name=l211 sig_type=std_logic lab=lout}
C {lab_pin.sym} 1820 1600 0 1 {name=l212 sig_type=std_logic lab=lout}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1800 0 0 {name=M70 L=0.5 W=60 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l213 sig_type=std_logic lab=g4}
C {lab_pin.sym} -20 1800 0 0 {name=l214 sig_type=std_logic lab=fc}
C {lab_pin.sym} 20 1770 0 1 {name=l215 sig_type=std_logic lab=boot}
C {lab_pin.sym} 20 1800 0 1 {name=l216 sig_type=std_logic lab=boot}
T {gate of m4 up in 4 ns} 60 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 1800 0 0 {name=M71 L=0.5 W=30 nf=3 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 1770 0 1 {name=l217 sig_type=std_logic lab=g4}
C {lab_pin.sym} 340 1800 0 0 {name=l218 sig_type=std_logic lab=fc}
C {lab_pin.sym} 380 1830 0 1 {name=l219 sig_type=std_logic lab=lout}
C {lab_pin.sym} 380 1800 0 1 {name=l220 sig_type=std_logic lab=lout}
C {ipin.sym} -300 -70 0 0 {name=p111 lab=zero_b}
C {ipin.sym} -300 -40 0 0 {name=p112 lab=done}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2000 0 0 {name=M56 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l301 sig_type=std_logic lab=vbat}
C {lab_pin.sym} -20 2000 0 0 {name=l302 sig_type=std_logic lab=zero_b}
C {lab_pin.sym} 20 2030 0 1 {name=l303 sig_type=std_logic lab=a3}
C {lab_pin.sym} 20 2000 0 1 {name=l304 sig_type=std_logic lab=vbat}
T {crossing turns m3 on at once} 60 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 2000 0 0 {name=M57 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 1970 0 1 {name=l305 sig_type=std_logic lab=n3}
C {lab_pin.sym} 340 2000 0 0 {name=l306 sig_type=std_logic lab=zero_b}
C {lab_pin.sym} 380 2030 0 1 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 2000 0 1 {name=l308 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 2000 0 0 {name=M58 L=0.5 W=30 nf=3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 1970 0 1 {name=l309 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 700 2000 0 0 {name=l310 sig_type=std_logic lab=b3}
C {lab_pin.sym} 740 2030 0 1 {name=l311 sig_type=std_logic lab=g5}
C {lab_pin.sym} 740 2000 0 1 {name=l312 sig_type=std_logic lab=vbat}
T {m5 follows m3, a quarter of its gate} 780 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 2000 0 0 {name=M59 L=0.5 W=12 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 1970 0 1 {name=l313 sig_type=std_logic lab=g5}
C {lab_pin.sym} 1060 2000 0 0 {name=l314 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1100 2030 0 1 {name=l315 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 2000 0 1 {name=l316 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 2000 0 0 {name=M5 L=0.5 W=200 nf=20 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 1970 0 1 {name=l317 sig_type=std_logic lab=tx}
C {lab_pin.sym} 1420 2000 0 0 {name=l318 sig_type=std_logic lab=g5}
C {lab_pin.sym} 1460 2030 0 1 {name=l319 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 2000 0 1 {name=l320 sig_type=std_logic lab=vss}
T {m5 10 ohm, holds tx at ground between pulses} 1500 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 2400 0 0 {name=M80 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 2370 0 1 {name=l353 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 700 2400 0 0 {name=l354 sig_type=std_logic lab=p_on}
C {lab_pin.sym} 740 2430 0 1 {name=l355 sig_type=std_logic lab=dn3}
C {lab_pin.sym} 740 2400 0 1 {name=l356 sig_type=std_logic lab=vbat}
T {nor with the charge request, m6 off ahead of m1} 780 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 2400 0 0 {name=M81 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 2370 0 1 {name=l357 sig_type=std_logic lab=dn3}
C {lab_pin.sym} 1060 2400 0 0 {name=l358 sig_type=std_logic lab=dy}
C {lab_pin.sym} 1100 2430 0 1 {name=l359 sig_type=std_logic lab=gd}
C {lab_pin.sym} 1100 2400 0 1 {name=l360 sig_type=std_logic lab=vbat}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 2400 0 0 {name=M82 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 2370 0 1 {name=l361 sig_type=std_logic lab=gd}
C {lab_pin.sym} 1420 2400 0 0 {name=l362 sig_type=std_logic lab=p_on}
C {lab_pin.sym} 1460 2430 0 1 {name=l363 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 2400 0 1 {name=l364 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 2400 0 0 {name=M83 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 2370 0 1 {name=l365 sig_type=std_logic lab=gd}
C {lab_pin.sym} 1780 2400 0 0 {name=l366 sig_type=std_logic lab=dy}
C {lab_pin.sym} 1820 2430 0 1 {name=l367 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 2400 0 1 {name=l368 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2600 0 0 {name=M6 L=0.5 W=14 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l369 sig_type=std_logic lab=lin}
C {lab_pin.sym} -20 2600 0 0 {name=l370 sig_type=std_logic lab=gd}
C {lab_pin.sym} 20 2630 0 1 {name=l371 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2600 0 1 {name=l372 sig_type=std_logic lab=vss}
T {lin damping 155 ohm, L/R 140 ns with the inductor} 60 2640 0 0 0.2 0.2 {}
C {ipin.sym} -300 -10 0 0 {name=p113 lab=window_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2200 0 0 {name=M72 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l401 sig_type=std_logic lab=vbat}
C {lab_pin.sym} -20 2200 0 0 {name=l402 sig_type=std_logic lab=done}
C {lab_pin.sym} 20 2230 0 1 {name=l403 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 20 2200 0 1 {name=l404 sig_type=std_logic lab=vbat}
T {aoi: damping asked once the comparator has decided, or once neither the window nor m4's keep is up} 60 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 2200 0 0 {name=M73 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 2170 0 1 {name=l405 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 340 2200 0 0 {name=l406 sig_type=std_logic lab=clr}
C {lab_pin.sym} 380 2230 0 1 {name=l407 sig_type=std_logic lab=dy}
C {lab_pin.sym} 380 2200 0 1 {name=l408 sig_type=std_logic lab=vbat}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 2200 0 0 {name=M74 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 2170 0 1 {name=l409 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 700 2200 0 0 {name=l410 sig_type=std_logic lab=window_b}
C {lab_pin.sym} 740 2230 0 1 {name=l411 sig_type=std_logic lab=dy}
C {lab_pin.sym} 740 2200 0 1 {name=l412 sig_type=std_logic lab=vbat}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 2200 0 0 {name=M75 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 2170 0 1 {name=l413 sig_type=std_logic lab=dy}
C {lab_pin.sym} 1060 2200 0 0 {name=l414 sig_type=std_logic lab=done}
C {lab_pin.sym} 1100 2230 0 1 {name=l415 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 2200 0 1 {name=l416 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 2200 0 0 {name=M76 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 2170 0 1 {name=l417 sig_type=std_logic lab=dy}
C {lab_pin.sym} 1420 2200 0 0 {name=l418 sig_type=std_logic lab=clr}
C {lab_pin.sym} 1460 2230 0 1 {name=l419 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 1460 2200 0 1 {name=l420 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 2200 0 0 {name=M77 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 2170 0 1 {name=l421 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 1780 2200 0 0 {name=l422 sig_type=std_logic lab=window_b}
C {lab_pin.sym} 1820 2230 0 1 {name=l423 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 2200 0 1 {name=l424 sig_type=std_logic lab=vss}
