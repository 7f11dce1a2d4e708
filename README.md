# JESPER

JESPER is a transmit pulser macro in SKY130 for a battery-powered ultrasound patch. From a 3.6 V cell and one off-chip 27 uH inductor it drives a 120 pF transducer with a half-sine of about 7 V, with no boosted supply. The inductor is charged from the battery, resonates with the transducer for half a period, and the current that comes back is returned to the battery. The transfer ends at the inductor's own zero crossing, sensed in the battery domain by `zero_sense`, so the pulse fits any load within ±20 %, and the transducer is held at ground between pulses by M5. A successive-approximation search over the first pulses after enable (four at codes 5 and 6) sets the recycling time from the sign of the residual inductor current, and once the comparator has read it the inductor's input node is damped to ground by M6. A battery-domain `guard` keeps the switches within their ratings whatever the clock, the logic, vdd or the load do: it holds a transfer to its crossing through a reset or a loss of vdd, freewheels the inductor through M2 and M3 for about 30 us when a pulse is not ended normally, and stops firing with `fault` on an open or shorted transducer.

```
               vbat                                     27 uH (off chip)
                |                                 lin ---^^^^^--- lout
   +------------+--------------------------------+ |               |
   |  switch_core (drawn in Magic)               | |               |
   |   M1 (pfet, lin to vbat)   M2 (lin to vss)  |-+               |
   |   M3 (lout to vss)         M4 (lout to tx) -|-----------------+
   |   M5 (tx to vss)           M6 (lin damping) |                 |
   |   drivers with non-overlap                  |---- tx ---- 120 pF transducer
   |   bootstrap: boot cap, diode, floating      |                 |
   |   latch, cascoded set and clear             |   +-------------+------+
   +----^-------^-------^------^------^-----^----+   | zero_sense, cascode |
        |p_on   |n_on   |lo_off|set   |clr  |zero_b  | on lout, crossing   |
        |       |       |      |      |     +--------+ comparator, on keep |
   +----+-----+ |       |      |      |              +----------+----------+
   |delay_cell| |       |      |      |  strobe_gate, reference,|cross
   |m1 join,  | |       |      |      |  comparator (lin vs     |
   |5 ns bit  | |       |      |      |  0.9 vbat), done to M6  |
   +-^------^-+ |       |      |      |                         |
     |      |  ++-------+------+------+------+-----------+      |
     |      |  | guard: transfer latch, abnormal end,    |      |
     |      |  | missing beat, open load, transfer timer |      |
     |      |  ++-------+------+------+------+-----^-----+      |
     |      |  | level_up x6 (1.8 V to battery)|  beat, halt,   |
     |      |  +----^-------------------^------+  overload      |
   +-+------+-------+-------------------+-------------------------v------+
   | sequencer (SystemVerilog): synchronisers, ready, phases, crossing,   |
   | half-period count, trim search (10 ns bit on the falling clock edge) |
   +---^-------^--------^--------^--------^-------------------------------+
      clk    enable    fire    code[2:0] rst_n
```

## Results

The figures below come from the sign-off run of `.ci/run` on 115f2c0 (both configurations, in a fresh clone with an empty HOME, 82 min on 8 cores, on 2026-12-20). The switch core is simulated from its extraction (`build/layout/switch_core.pex.spice`, drawn core, capacitance only), and the other blocks, the guard among them, from their schematics with estimated wire loads. The sequencer runs as RTL in d_cosim. The corners are those of the specification (tt: 1.8 V, 3.6 V, 27 C; ss_cold: 1.62 V, 3.24 V, 0 C; ff_hot: 1.98 V, 3.96 V, 70 C). `doc/datasheet.rst` is the integrator's reference, with the operation, every figure and the model's sweeps.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| good pulses of five (`fire`) | 5 | 5 | 5 | 5 | extracted core | met |
| calibrated peak on tx, code 6, 120 pF (`fire`) | 5.0 to 8.5 V | 6.92 V | 6.17 V | 7.58 V | extracted core | met |
| energy per calibrated pulse (`fire`) | 0.45 C·Vpk² | 0.309 | 0.306 | 0.319 | extracted core | met, stretch 0.30 missed at tt |
| residual after calibration (`fire`) | 8 % | 0.61 % | 1.72 % | 0.96 % | extracted core | met |
| residual, 10 mismatch samples at tt (`fire`) | 8 % | 0.55 to 0.86 % |  |  | extracted core | met |
| enable to ready (`fire`) | 1000 ns | 660 ns | 660 ns | 660 ns | extracted core | met |
| time of the calibrated pulse with lout or tx below -0.3 V, 120 pF (`fire`) | 2 ns | 0.00 ns | 0.00 ns | 0.00 ns | extracted core | met |
| time of the calibrated pulse with lin 0.3 V beyond a rail, outside the 10 ns read (`fire`) | 2 ns | 0.50 ns | 0.84 ns | 0.35 ns | extracted core | met |
| tx from ground, 100 ns after each transfer to the next strobe (`fire`) | 0.1 V | 0.03 mV | 0.02 mV | 0.03 mV | extracted core | met |
| lout where M3 turns on, lowest and highest of five (`fire`) | -0.3 to 0.5 V | 0.25 to 0.26 V | 0.25 to 0.26 V | 0.24 to 0.25 V | extracted core | met |
| good pulses, fires 24 clocks apart (`fire_fast`) | 5 | 5 | 5 | 5 | extracted core | met |
| residual, fires 24 clocks apart (`fire_fast`) | 8 % | 1.15 % | 2.10 % | 1.50 % | extracted core | met |
| largest drain-source voltage, 96 pF (`stress`) | 10.0 V | 8.11 V | 7.32 V | 8.88 V | extracted core | met |
| largest gate-source voltage, 96 pF (`stress`) | 5.5 V | 4.14 V | 3.79 V | 4.58 V | extracted core | met |
| devices beyond their kit rating (`stress`) | 0 | 0 | 0 | 90 | extracted core | out of reach at ff_hot |
| time below -0.3 V and beyond the rails, 96 pF (`stress`) | 2 ns | 0.00 and 0.54 ns | 0.00 and 0.91 ns | 0.00 and 0.30 ns | extracted core | met |
| largest forward bias of a drawn well, 96 pF (`stress`) | 0.3 V | 0.08 V | 0.08 V | 0.07 V | extracted core | met |
| largest drain-source voltage, fires 24 clocks apart (`stress_fast`) | 10.0 V | 8.15 V | 7.35 V | 8.92 V | extracted core | met |
| largest gate-source voltage, fires 24 clocks apart (`stress_fast`) | 5.5 V | 4.14 V | 3.79 V | 4.58 V | extracted core | met |
| largest drain-source voltage, 96 pF, 21.6 uH (`stress_short`) | 10.0 V | 8.87 V | 8.02 V | 9.72 V | extracted core | met |
| largest gate-source voltage, 96 pF, 21.6 uH (`stress_short`) | 5.5 V | 4.33 V | 3.95 V | 4.58 V | extracted core | met |
| devices beyond their kit rating, 21.6 uH (`stress_short`) | 0 | 0 | 0 | 90 | extracted core | out of reach at ff_hot |
| lout where M3 turns on, 21.6 uH and 96 pF (`stress_short`) | -0.3 to 0.5 V | 0.17 to 0.18 V | 0.16 to 0.17 V | 0.15 to 0.17 V | extracted core | met |
| disabled battery current (`disabled`) | 0.5 uA |  |  | 0.020 uA | extracted core | met |
| idle battery current (`idle`) | 25 uA | 7.15 uA |  |  | extracted core | met |
| battery current with vdd absent (`power_up`) | 0.5 uA | 0.103 uA | 0.100 uA | 0.124 uA | extracted core | met |
| inductor current during power-up (`power_up`) | 1 mA | 0.087 mA | 0.111 mA | 0.043 mA | extracted core | met |
| lossy LC model's peak against the transistors, first pulse, code 6 (`model`) | 5 % | 0.25 % | 0.26 % | 0.22 % | model and extracted core | met |
| model's calibrated residual (`model`) | 8 % | 1.03 % | 0.36 % | 0.60 % | model and extracted core | met |
| model's lowest calibrated peak, inductor and load within 20 % (`model`) | at least 4.0 V | 5.93 V | 5.36 V | 6.51 V | model and extracted core | met |
| model's highest calibrated peak, inductor and load within 20 % (`model`) | 10.0 V | 8.28 V | 7.42 V | 9.17 V | model and extracted core | met |
| zero_sense threshold, and over 10 mismatch samples at tt (`zero_sense`) | 0.4 to 0.7 V | 0.569 V (0.553 to 0.580 V) | 0.555 V | 0.577 V | schematic | met |
| lout as zero_b falls, lout at 0.21 and 0.07 V/ns (`zero_sense`) | 0.15 to 0.55 V | 0.342 and 0.455 V | 0.322 and 0.432 V | 0.348 and 0.468 V | schematic | met |
| false armings of zero_sense (`zero_sense`) | 0 | 0 | 0 | 0 | schematic | met |
| sequencer testbench failures (`logic`) | 0 | 0 |  |  | RTL | met |
| unknown outputs after reset (`logic`) | 0 | 0 |  |  | RTL | met |
| worst setup slack, slow and fast, 5 % derate (`flow`) | at least 0 | 1.659 ns |  |  | routed sequencer | met |
| worst hold slack, slow and fast, 5 % derate (`flow`) | at least 0 | 0.121 ns |  |  | routed sequencer | met |
| detailed-route DRC violations (`flow`) | 0 | 0 |  |  | routed sequencer | met |
| largest on-resistance of M1 to M4 (`switch_core`, `ron`) | 3.5 ohm | 2.74 ohm | 2.90 ohm | 2.81 ohm | extracted core alone | met |
| on-resistance of M5 and of the damping switch M6 (`switch_core`, `ron`) | 20 and 200 ohm | 10.89 and 161.54 ohm | 11.10 and 166.11 ohm | 11.28 and 166.52 ohm | extracted core alone | met |
| battery current of the core alone in idle (`switch_core`, `idle`) | 1 nA | 0.344 nA |  |  | extracted core alone | met |

The loads that a patch meets are fired five times at code 6 in the `fire_load` benches, at the spacing that `ready` allows there: 96 pF 24 clocks apart, and 144 pF and a Butterworth-Van Dyke element (100 pF clamped, 20 pF, 202.6 uH and 1061 ohm in its motional branch) 25 clocks apart.

| Row, each load | Limit | 96 pF, tt / ss_cold / ff_hot | 144 pF | BVD element |
|---|---|---|---|---|
| good pulses of five | 5 | 5 / 5 / 5 | 5 / 5 / 5 | 5 / 5 / 5 |
| residual after calibration | 8 % | 1.72 / 2.69 / 2.01 % | 0.04 / 1.16 / 0.45 % | 3.42 / 1.35 / 0.23 % |
| tx from ground between pulses | 0.1 V | 0.03 / 0.03 / 0.04 mV | 0.02 / 0.02 / 0.03 mV | 20.24 / 18.54 / 22.94 mV |
| lout or tx below -0.3 V | 2 ns | 0.00 / 0.00 / 0.00 ns | 0.00 / 0.00 / 0.00 ns | 0.00 / 0.00 / 0.00 ns |
| lin beyond a rail, outside the read | 2 ns | 0.51 / 0.83 / 0.35 ns | 0.54 / 0.87 / 0.38 ns | 0.22 / 0.69 / 0.09 ns |
| lout where M3 turns on, lowest to highest | -0.3 to 0.5 V | 0.20 to 0.22 V | 0.27 to 0.29 V | 0.23 to 0.26 V |

Each case of the protection is fired on its own short bench with the low-loss inductor, at 96 pF or the case's own load. The first pulse, at code 6, gives the code-6 peak of the corner, and the fault meets the second one. The times beyond the rails are judged from that pulse's strobe to the next fire, and every row below holds at the three corners, except the device ratings at ff_hot for the cause of `ratings`.

| Case (bench) | Largest inductor current over the code-6 peak, tt / ss_cold / ff_hot (at most 1.2) | Largest drain-source and gate-source voltage | lout or tx below -0.3 V, lin beyond a rail | Highest lout or tx | fault | Current carried into the next pulse |
|---|---|---|---|---|---|---|
| clock stopped in a charge (`protect_clock_charge`) | 1.00 / 1.00 / 1.00 | 8.60 and 4.57 V | 0.00 and 0.00 ns | 0.03 V | 0 / 0 / 0 |  |
| clock stopped at the top of a transfer (`protect_clock_transfer`) | 1.00 / 1.00 / 1.00 | 8.60 and 4.57 V | 0.00 and 0.00 ns | 8.13 V | 0 / 0 / 0 |  |
| clock stopped in a recycle (`protect_clock_recycle`) | 1.00 / 1.00 / 1.00 | 8.60 and 4.57 V | 0.00 and 0.51 ns | 8.13 V | 0 / 0 / 0 |  |
| vdd lost in a charge, back after 40 us (`protect_vdd_charge`) | 1.00 / 1.00 / 1.00 | 8.60 and 4.57 V | 0.00 and 0.00 ns | 0.02 V | 0 / 0 / 0 | under 0.001 mA, good pulse 1 / 1 / 1 |
| vdd lost at the top of a transfer, back after 40 us (`protect_vdd_transfer`) | 1.00 / 1.00 / 1.00 | 8.60 and 4.57 V | 0.00 and 0.00 ns | 8.13 V | 0 / 0 / 0 | under 0.001 mA, good pulse 1 / 1 / 1 |
| `rst_n` in a charge, released at 42 us (`protect_reset_charge`) | 1.00 / 1.00 / 1.00 | 8.60 and 4.57 V | 0.00 and 0.00 ns | 0.02 V | 0 / 0 / 0 | under 0.001 mA, good pulse 1 / 1 / 1 |
| `rst_n` at the top of a transfer, released at 42 us (`protect_reset_transfer`) | 1.00 / 1.00 / 1.00 | 8.60 and 4.57 V | 0.00 and 0.00 ns | 8.13 V | 0 / 0 / 0 | under 0.001 mA, good pulse 1 / 1 / 1 |
| battery connected in 1 us with vdd absent (`protect_battery`) | 1.00 / 1.00 / 1.00 | 8.62 and 4.57 V | 0.00 and 0.00 ns | 0.44 V | 0 / 0 / 0 |  |
| transducer absent (10 pF) (`protect_open`) | 1.00 / 1.00 / 1.00 | 5.66 and 4.70 V | 0.00 and 0.00 ns | 4.96 V | 1 / 1 / 1 |  |
| tx shorted to ground through 1 ohm (`protect_short`) | 1.00 / 1.00 / 1.00 | 4.46 and 4.36 V | 0.00 and 0.00 ns | 0.05 V | 1 / 1 / 1 |  |

The energy figure leaves out the sequencer, which draws nothing in d_cosim. The flow's power report estimates it at 149.8 pJ a pulse, 76.1 uW while idle and 76.1 uW while disabled (OpenSTA on the routed netlist, typical Liberty corner, activity of gate-level simulations of those windows), and no row holds those estimates. The devices beyond their rating at ff_hot, in every bench that counts them, are the fifteen standard-cell buffers that stand for the sequencer's drivers and its receivers of the comparator's decision, the crossing and the guard's outputs, whose 1.8 V devices sit on the specification's 1.98 V supply, above the kit's 1.95 V for them. No device of the IP's own blocks is a 1.8 V device. `ratings` and `ratings_short` are the only open rows of the pulser with a figure, listed with their reason in `signoff/pending` and recorded as out of reach in `doc/records/`. The bandgap rows of the calibrated-amplitude mode are listed there as not built. The five planted faults of the pulser (a circuit slip caught by the idle current, a circuit slip that moves the model's residual, a slip in `zero_sense`'s arming, a slip in the guard's missing-clock timer caught by the clock-stop bench, and a slip in the RTL caught by the testbench) and the layout slip of the core are each caught in the sign-off. The crossed corners of `doc/crossed_corners.rst` were simulated outside CI, before the resistors became res_high_po.

`.ci/run` took 3880 s (65 min) on 8 cores in a fresh clone of 4f4bfff with `../shared` beside it and an empty HOME: switch_core SIGNOFF PASS, and the pulser SIGNOFF OPEN with 158 of 162 rows passed, the four open ones those of `signoff/pending`, and all five planted faults caught. The figures above come from the run before it, on 115f2c0, which simulated the same circuits and failed only on two fault patches that were then mended (see `doc/design_notes.rst`). That is over the 30 minutes aimed at, for the reasons given there.

![tx, lin and the inductor current of the tt fire run on the extracted core, from make pulse](doc/fire_tt.png)

## Model

`jesper/model.py` solves the lossy LC phase by phase in closed form (series RL charge, underdamped series RLC transfer, RL recycle, body diodes between the phases, and the ring of `lin` that the comparator reads) and runs the sequencer's search. The transfer ends where `lout` falls back through `zero_sense`'s threshold: M3 turns on after the sense delay, the sequencer sees the crossing on the next falling clock edge and starts the recycle on the rising edge after it, and the current runs round M2 and M3 meanwhile. After the comparator's decision `lin` is damped through M6, and the current that is left at the next charge starts that pulse. The `model` bench takes every parameter from block runs at the same corner (`benches/model/`: switch and damping resistances at their own drive, driver, strobe and damping delays, the delay cell's step, the comparator's threshold, `zero_sense`'s threshold and delays from two slopes of `lout`, the blocks' energy a pulse) and fires one transistor pulse to compare the peaks. `make sweep` runs the model over the inductor (±20 %), the load (96 to 144 pF), the battery (3.24 to 3.96 V) and codes 2 to 6 at each corner (`doc/model_sweep.csv`), and fires the transistors at codes 2, 4 and 6 on 120 pF and at code 6 on 96 and 144 pF at tt beside it (`doc/model_transistors.csv`).

## Switch core layout

The switch core is drawn by one Magic script, `cells/switch_core/switch_core.tcl`, from the kit's device generators placed at fixed coordinates, with every strap, via, well, tie and guard ring drawn by the script. M1 sits in an n-well at vbat inside an n+ ring to vbat and a p+ ring to vss. M2, M3 and M5 sit in the substrate inside a p+ ring to vss and an n-well collector ring to vbat, with M6 beside M2 in the same ring. M4 and the floating NMOS share an isolated p-well at `lout` on deep n-well, ringed by the deep n-well and a p+ ring to vss. The floating PMOS and the bootstrap diode sit in the boot well, an n-well at `boot` with an n+ tap ring all round, placed at the top right of the cell, about 39 um from the island and 24 um from M5. It has its own p+ ring to vss and n-well collector ring to vbat, which also enclose the set and clear pull-downs. Each cascode device of those pull-downs has an isolated p-well at its source on a deep n-well of its own at `boot`. The drivers sit in three rows beside the gates that they drive, with the damping logic of M6 at the left of M2's row, and the ten MIM units of the bootstrap capacitor lie below, over no device. The cell is 40,708 um². Each power strap is under 0.1 ohm, with the estimate in `doc/design_notes.rst`.

`signoff/switch_core.toml` (kind analog) runs DRC in the kit's KLayout deck and Magic's full rules, LVS, extraction, the core's own rows and its planted layout fault. It simulates the project's extraction (`make extract`), which groups each transistor's fingers as the schematic does and keeps the bootstrap diode's `rs_int=0`. Magic alone writes about 700 devices, or fingers with a multiplier that the kit's models bin wrongly.

![the drawn switch core](doc/switch_core_layout.png)

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| `vbat` | supply | 3.24 to 3.96 V | battery |
| `vdd` | supply | 1.62 to 1.98 V | logic |
| `vss` | ground | 0 V | ground and substrate |
| `lin` | inout | -0.3 V to vbat + 0.7 V, a junction drop below ground in search pulses | inductor input node |
| `lout` | inout | -0.3 to 9.5 V | inductor output node |
| `tx` | output | -0.3 to 9.5 V | transducer |
| `clk` | input | vdd | 50 MHz clock |
| `rst_n` | input | vdd | asynchronous reset, active low |
| `enable` | input | vdd | asynchronous enable |
| `fire` | input | vdd | asynchronous fire strobe, rising edge |
| `code[2:0]` | input | vdd | static amplitude code, 2 to 6 clocks of charge |
| `ready` | output | vdd | a fire strobe would be accepted |
| `calibrated` | output | vdd | the trim search has finished |
| `trim[3:0]` | output | vdd | trim in force (40, 20, 10, 5 ns) |
| `period[4:0]` | output | vdd | last transfer in half clocks, 0 at the 12-clock limit |
| `fault` | output | vdd | firing stopped by an open or shorted load, cleared by `enable` low |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem schematics of the leaf cells, one folder a cell, and the Magic script of the switch core beside its schematic |
| `spice/` | the upper level `pulser`, hand-written SPICE |
| `rtl/` | the sequencer in SystemVerilog |
| `benches/` | whole-pulser ngspice decks, the load, protection (`protect_*`) and `zero_sense` benches, block benches in `benches/blocks/`, the model's block runs in `benches/model/`, the switch core's own benches in `benches/switch_core/` |
| `layout/` | the extraction of the switch core, its post step, and the layout plot |
| `flow/` | the sequencer's configuration, constraints and script for the stock OpenROAD flow |
| `jesper/` | the lossy LC model, its bench and sweep, the measurements that the benches call after a run, and the plots |
| `tests/` | pytest tests of the measurements and the post step, the sequencer's Icarus testbenches, the planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations of the pulser and the switch core, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes, crossed corners, the model's sweep tables, the plots, and the records of the out-of-reach rows in `doc/records/` |

## Tools

The build needs xschem, Magic, Icarus Verilog, ngspice 45 with d_cosim, Python 3.11 with numpy, pytest, matplotlib and spicelib (which reads ngspice's binary raw files), the SKY130 PDK under `$PDK_ROOT` (sky130A), and the OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD, OpenSTA and Yosys (slang front end) for the sequencer's flow. The layout plot needs the klayout Python module (`$PYTHON_EXE`). Sign-off uses `signoff`, the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

## Use

On a fresh machine, two commands do all the set-up:

```
make pulse      # fires five pulses at tt and writes doc/fire_tt.png
make check      # builds, runs the tests and the whole sign-off
```

`make test` runs the pytest tests alone, `make logic` the sequencer's Icarus testbenches, `CORNER=ss_cold make pulse` fires at another corner, and `make crossed` runs the block benches at the crossed corners of `doc/crossed_corners.rst`. `make layout` draws the switch core into `build/layout/`, `make extract` writes its extraction, `make core` signs off the core alone, and `make plot` writes `doc/switch_core_layout.png`. `make flow` runs the sequencer through the OpenROAD flow, `make timing` writes `doc/timing_diagram.png`, and `make sweep` runs the model bench at each corner, the model's sweeps and five transistor runs, and writes the sweep tables and plots of `doc/`.
