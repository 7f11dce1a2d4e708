JESPER sequencer in d_cosim (Icarus): port order, bit order and phase timing check
* Runs rtl/sequencer.sv compiled by Icarus inside ngspice's d_cosim.
* Build first, from the repository root:
*   iverilog -g2012 -o build/sequencer.vvp rtl/sequencer.sv
* then run from the repository root (sim_args is relative to it):
*   ngspice -b benches/blocks/sequencer_cosim.sp
* Project decks write sim_args=["$ROOT/build/sequencer.vvp"] instead.
*
* Stimulus: clock 50 MHz (rising edges cross 0.9 V at 0.05 ns + n*20 ns),
* reset until 50 ns, enable at 103.3 ns, code = 6 (110), five fire strobes
* 25 clocks (500 ns) apart from 1007.3 ns (7.3 ns after a clock edge).
* cmp = 1 at the sense clock of pulses 1 and 3, 0 at pulses 2 and 4, so the
* trim in force is 1000, 0100, 0110, 0101 and finally 0101 (40 ns off, then
* 20, 20+10, 20+5): each trim bit and each dsel bit is told apart.
*
* Expected figures. Fire 1 crosses 0.9 V at 1007.35 ns, 12.7 ns before the
* clock edge at 1020.05 ns (first synchroniser flop); the second flop takes
* it at 1040.05 ns and edge 0 of the pulse is 1060.05 ns. Every output
* crosses 0.9 V 0.13 ns after its clock edge (d_cosim delay=1e-10 plus the
* bridges and the transient timestep), so fire to edge n is 52.83 + 20*n ns.
*   fire_m1_rise   52.83 ns  (edge 0)
*   fire_m1_fall  172.83 ns  (edge 6 = k: 6 clocks + synchroniser)
*   fire_m4set    132.83 ns  (edge 4 = k-2), m4set_width 20 ns
*   m4keep_width  240 ns     (clocks 4 .. 15)
*   m2_width, m3off_width 180 ns (clocks 6 .. 14)
*   fire_m1rec    352.83 ns  (edge 15 = k+9)
*   rec1_width     60 ns     (R = 3 at trim 1000), rec5_width 80 ns (R = 4 at 0101)
*   fire_strobe   472.83 ns  (edge 21 = 2k+9), strobe_width 20 ns
*   refhold_width 480 ns, ready_gap 480 ns (edge 0 to edge 24 = 2k+12)
*   trim3_width   440 ns     (pulse 1, edge 0 to edge 22 where cmp = 1 clears it)
*   trim1_width   440 ns     (pulse 3), fire_trim2 552.83 ns (pulse 2, edge 0)
*   fire_cal     1992.83 ns  (pulse 4, edge 22)
*   fire_pulse5  2052.83 ns  (all five strobes accepted)
*   en_ready      676.83 ns  (enable 103.35 ns, next edge 120.05 ns, +2+32 clocks)
*   trim3..0 at the end 0 1.8 0 1.8 V, dsel1..0 1.8 0 V, ref_en 1.8 V,
*   dsel1 in reset 1.8 V.
*
* Run in batch mode (ngspice -b) with the .tran card: the .control block
* must not say `run`, or the analysis runs a second time, d_cosim prints
* "This VVP simulation has already run and can not be reused" and ngspice
* hangs.

* ---------------------------------------------------------------- sources
vclk  clk    0 pulse(0 1.8 0 0.1n 0.1n 9.9n 20n)
vrst  rst_n  0 pwl(0 0 50.3n 0 50.4n 1.8)
ven   en     0 pwl(0 0 103.3n 0 103.4n 1.8)
vc2   code2  0 1.8
vc1   code1  0 1.8
vc0   code0  0 0
vfire fire   0 pwl(0 0
+ 1007.3n 0 1007.4n 1.8 1067.3n 1.8 1067.4n 0
+ 1507.3n 0 1507.4n 1.8 1567.3n 1.8 1567.4n 0
+ 2007.3n 0 2007.4n 1.8 2067.3n 1.8 2067.4n 0
+ 2507.3n 0 2507.4n 1.8 2567.3n 1.8 2567.4n 0
+ 3007.3n 0 3007.4n 1.8 3067.3n 1.8 3067.4n 0)
vcmp  cmp    0 pwl(0 0 1100n 0 1100.1n 1.8 1600n 1.8 1600.1n 0
+ 2100n 0 2100.1n 1.8 2600n 1.8 2600.1n 0)

* ---------------------------------------------------------------- bridges
* Every bridge gets explicit delays (XSPICE defaults are 1 ns).
ain [clk rst_n en fire code2 code1 code0 cmp]
+   [d_clk d_rst_n d_en d_fire d_code2 d_code1 d_code0 d_cmp] seq_adc
.model seq_adc adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12

* Port order = the module's port list, inputs then outputs; a vector maps
* most significant bit first (code[2] code[1] code[0], dsel[1] dsel[0],
* trim[3] .. trim[0]).
aseq [d_clk d_rst_n d_en d_fire d_code2 d_code1 d_code0 d_cmp]
+    [d_m1 d_m1_rec d_dsel1 d_dsel0 d_m2 d_m3_off d_m4_set d_m4_keep d_strobe
+     d_ref_en d_ref_hold d_ready d_calibrated d_trim3 d_trim2 d_trim1 d_trim0]
+    seq_cosim
.model seq_cosim d_cosim simulation="ivlng" sim_args=["build/sequencer.vvp"] delay=1e-10

aout [d_m1 d_m1_rec d_dsel1 d_dsel0 d_m2 d_m3_off d_m4_set d_m4_keep d_strobe
+     d_ref_en d_ref_hold d_ready d_calibrated d_trim3 d_trim2 d_trim1 d_trim0]
+    [m1 m1_rec dsel1 dsel0 m2 m3_off m4_set m4_keep strobe
+     ref_en ref_hold ready calibrated trim3 trim2 trim1 trim0] seq_dac
.model seq_dac dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=1e-11 t_fall=1e-11

.tran 0.05n 3.7u

* ---------------------------------------------------------------- figures
.meas tran fire_m1_rise  trig v(fire) val=0.9 rise=1 targ v(m1) val=0.9 rise=1
.meas tran fire_m1_fall  trig v(fire) val=0.9 rise=1 targ v(m1) val=0.9 fall=1
.meas tran m2_width      trig v(m2) val=0.9 rise=1 targ v(m2) val=0.9 fall=1
.meas tran m3off_width   trig v(m3_off) val=0.9 rise=1 targ v(m3_off) val=0.9 fall=1
.meas tran fire_m4set    trig v(fire) val=0.9 rise=1 targ v(m4_set) val=0.9 rise=1
.meas tran m4set_width   trig v(m4_set) val=0.9 rise=1 targ v(m4_set) val=0.9 fall=1
.meas tran m4keep_width  trig v(m4_keep) val=0.9 rise=1 targ v(m4_keep) val=0.9 fall=1
.meas tran fire_strobe   trig v(fire) val=0.9 rise=1 targ v(strobe) val=0.9 rise=1
.meas tran strobe_width  trig v(strobe) val=0.9 rise=1 targ v(strobe) val=0.9 fall=1
.meas tran refhold_width trig v(ref_hold) val=0.9 rise=1 targ v(ref_hold) val=0.9 fall=1
.meas tran ready_gap     trig v(ready) val=0.9 fall=1 targ v(ready) val=0.9 rise=2
.meas tran fire_m1rec    trig v(fire) val=0.9 rise=1 targ v(m1_rec) val=0.9 rise=1
.meas tran rec1_width    trig v(m1_rec) val=0.9 rise=1 targ v(m1_rec) val=0.9 fall=1
.meas tran rec5_width    trig v(m1_rec) val=0.9 rise=5 targ v(m1_rec) val=0.9 fall=5
.meas tran trim3_width   trig v(trim3) val=0.9 rise=1 targ v(trim3) val=0.9 fall=1
.meas tran trim1_width   trig v(trim1) val=0.9 rise=1 targ v(trim1) val=0.9 fall=1
.meas tran fire_trim2    trig v(fire) val=0.9 rise=1 targ v(trim2) val=0.9 rise=1
.meas tran fire_cal      trig v(fire) val=0.9 rise=1 targ v(calibrated) val=0.9 rise=1
.meas tran en_ready      trig v(en) val=0.9 rise=1 targ v(ready) val=0.9 rise=1
.meas tran fire_pulse5   trig v(fire) val=0.9 rise=1 targ v(ref_hold) val=0.9 rise=5
.meas tran trim3_end     find v(trim3) at=3.65u
.meas tran trim2_end     find v(trim2) at=3.65u
.meas tran trim1_end     find v(trim1) at=3.65u
.meas tran trim0_end     find v(trim0) at=3.65u
.meas tran dsel1_end     find v(dsel1) at=3.65u
.meas tran dsel0_end     find v(dsel0) at=3.65u
.meas tran refen_end     find v(ref_en) at=3.65u
.meas tran dsel_reset    find v(dsel1) at=40n

.control
set num_threads=1
.endc
.end
