# JESPER

JESPER is a transmit pulser macro in SKY130 for a battery-powered ultrasound patch. From a 3.6 V cell and one off-chip 27 uH inductor it drives a 120 pF transducer with a half-sine of about 7 V, with no boosted supply. The inductor is charged from the battery, resonates with the transducer for half a period, and the current that comes back is returned to the battery. A successive-approximation search over the first pulses after enable (four at codes 5 and 6) sets the recycling time from the sign of the residual inductor current.

```
               vbat                                     27 uH (off chip)
                |                                 lin ---^^^^^--- lout
   +------------+--------------------------------+ |               |
   |  switch_core (drawn in Magic)               | |               |
   |   M1 (pfet, lin to vbat)   M2 (lin to vss)  |-+               |
   |   M3 (lout to vss)         M4 (lout to tx) -|-----------------+
   |   drivers with non-overlap                  |                 |
   |   bootstrap: boot cap, diode, floating      |---- tx ---- 120 pF transducer
   |   latch, cascoded set and clear             |
   +----^-------^-------^------^------^-------+--+
        |p_on   |n_on   |lo_off|set   |clr    | m1_gate
   +----+-----+ |       |      |      |  +----v--------+   +-----------+
   |delay_cell| |       |      |      |  | strobe_gate |   | reference |
   |m1 join,  | |       |      |      |  | RC from M1  |   | 0.9 vbat, |
   |5 ns bit  | |       |      |      |  | off, window |   | S/H       |
   |(battery) | |       |      |      |  +--^------+---+   +-----+-----+
   +-^------^-+ |       |      |      |     |window| strobe      | vref
     |      |  ++-------+------+------+-----++    +v-------------v------+
     |      |  | level_up x6 (1.8 V to battery)|   | comparator, lin vs  |
     |      |  +----^-------------------^------+   | vref, 1.8 V output  |
     |      |       |                   |          +----------+----------+
   +-+------+-------+-------------------+---------------------v----------+
   | sequencer (SystemVerilog): synchronisers, ready, phases,            |
   | trim search (10 ns bit on the falling clock edge)                   |
   +---^-------^--------^--------^--------^------------------------------+
      clk    enable    fire    code[2:0] rst_n
```

## Results

The figures below come from `make signoff` on commit 4e9ea65 (both configurations, 14 min 19 s on 8 cores), in the project's folder on 2026-12-20. The switch core is simulated from its extraction (`build/layout/switch_core.pex.spice`, drawn core, capacitance only), and the other blocks from their schematics with estimated wire loads. The sequencer runs as RTL in d_cosim. The corners are those of the specification (tt: 1.8 V, 3.6 V, 27 C; ss_cold: 1.62 V, 3.24 V, 0 C; ff_hot: 1.98 V, 3.96 V, 70 C). `doc/datasheet.rst` is the integrator's reference, with the operation, every figure and the model's sweeps.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| good pulses of five (`fire`) | 5 | 5 | 5 | 5 | extracted core | met |
| calibrated peak on tx, code 6, 120 pF (`fire`) | 5.0 to 8.5 V | 6.61 V | 5.99 V | 7.23 V | extracted core | met |
| energy per calibrated pulse (`fire`) | 0.45 C·Vpk² | 0.272 | 0.270 | 0.277 | extracted core | met, stretch 0.30 met at tt |
| residual after calibration (`fire`) | 8 % | 1.09 % | 0.75 % | 0.77 % | extracted core | met |
| residual, 10 mismatch samples at tt (`fire`) | 8 % | 0.85 to 1.33 % | | | extracted core | met |
| enable to ready (`fire`) | 1000 ns | 660 ns | 660 ns | 660 ns | extracted core | met |
| good pulses, fires 24 clocks apart (`fire_fast`) | 5 | 5 | 5 | 5 | extracted core | met |
| residual, fires 24 clocks apart (`fire_fast`) | 8 % | 1.55 % | 0.62 % | 0.003 % | extracted core | met |
| largest drain-source voltage, 96 pF (`stress`) | 10.0 V | 7.85 V | 7.08 V | 8.61 V | extracted core | met |
| largest gate-source voltage, 96 pF (`stress`) | 5.5 V | 4.29 V | 3.97 V | 4.64 V | extracted core | met |
| largest drain-source voltage, fires 24 clocks apart (`stress_fast`) | 10.0 V | 7.82 V | 7.04 V | 8.60 V | extracted core | met |
| largest gate-source voltage, fires 24 clocks apart (`stress_fast`) | 5.5 V | 4.32 V | 3.97 V | 4.60 V | extracted core | met |
| devices beyond their kit rating (`stress`) | 0 | 0 | 0 | 66 | extracted core | pending at ff_hot |
| disabled battery current (`disabled`) | 0.5 uA | | | 0.012 uA | extracted core | met |
| idle battery current (`idle`) | 25 uA | 7.16 uA | | | extracted core | met |
| battery current with vdd absent (`power_up`) | 0.5 uA | 0.108 uA | 0.073 uA | 0.118 uA | extracted core | met |
| inductor current during power-up (`power_up`) | 1 mA | 0.092 mA | 0.121 mA | 0.049 mA | extracted core | met |
| lossy LC model's peak against the transistors, first pulse, code 6 (`model`) | 5 % | 0.18 % | 0.18 % | 0.18 % | model and extracted core | met |
| model's calibrated residual (`model`) | 8 % | 2.29 % | 1.08 % | 1.51 % | model | met |
| model's lowest calibrated peak, inductor and load within 20 % (`model`) | at least 4.0 V | 5.60 V | 5.04 V | 6.15 V | model | met |
| model's highest calibrated peak, inductor and load within 20 % (`model`) | 10.0 V | 8.14 V | 7.32 V | 8.94 V | model | met |
| sequencer testbench failures (`logic`) | 0 | 0 | | | RTL | met |
| unknown outputs after reset (`logic`) | 0 | 0 | | | RTL | met |
| worst setup slack, slow and fast, 5 % derate (`flow`) | at least 0 | 2.199 ns | | | routed sequencer | met |
| worst hold slack, slow and fast, 5 % derate (`flow`) | at least 0 | 0.094 ns | | | routed sequencer | met |
| detailed-route DRC violations (`flow`) | 0 | 0 | | | routed sequencer | met |
| largest on-resistance of M1 to M4 (`switch_core`, `ron`) | 3.5 ohm | 2.74 ohm | 2.90 ohm | 2.81 ohm | extracted core alone | met |
| battery current of the core alone in idle (`switch_core`, `idle`) | 1 nA | 0.300 nA | | | extracted core alone | met |

The same runs print, at tt, an M4 gate drive of 2.70 V at the top of the calibrated pulse (2.31 V at ss_cold), a pulse width of 170 ns at 10 % of the peak, and at 96 pF about 16 ns a pulse with `lout` and `tx` below -0.3 V at the end of transfer. The stress measurement also holds the core's wells against the substrate (rating 16 V): `boot` reaches 11.8 V and `lout` 8.6 V at ff_hot. The energy figure leaves out the sequencer, which draws nothing in d_cosim. The flow's power report estimates it at 115.6 pJ a pulse (OpenSTA on the routed netlist, typical Liberty corner, activity of a gate-level simulation of pulses 25 clocks apart), which would raise the energy at tt from 1.427 to 1.542 nJ, or from 0.272 to 0.294·C·Vpk². That figure is an estimate and no row holds it. The 66 devices beyond their rating at ff_hot are the eleven standard-cell buffers that stand for the sequencer's drivers and receiver, whose 1.8 V devices sit on the specification's 1.98 V supply, above the kit's 1.95 V for them. No device of the IP's own blocks is a 1.8 V device. The only row still open is `ratings` at ff_hot, listed with its reason in `signoff/pending`. Every part of the specification is built, and the four planted faults (a circuit slip on `function_tt`, a circuit slip that moves the model's residual, a layout slip caught by LVS and a slip in the RTL caught by the testbench) are each caught in `make signoff`. The crossed corners of `doc/crossed_corners.rst` were simulated outside CI.

A fire run simulates 3.6 us and took about 105 s of one core at ss_cold on the extracted core with ngspice's KLU solver (`signoff sim`, beside one other run). The pulser's sign-off now uses ngspice's own sparse solver, which is about 10 % slower but runs through a clock edge where KLU stalled on some netlists (`doc/design_notes.rst`). The whole `.ci/run` on commit 20f4e03, in a fresh clone with an empty HOME, took 1114 s on 8 cores, ended with `SIGNOFF PASS` for the switch core and `SIGNOFF OPEN` for the pulser (the `ratings` row alone), and gave the same figures as the table to the digits shown.

![tx, lin and the inductor current of the tt fire run on the extracted core, from make pulse](doc/fire_tt.png)

## Model

`jesper/model.py` solves the lossy LC phase by phase in closed form (series RL charge, underdamped series RLC transfer, RL recycle, body diodes between the phases, and the ring of `lin` that the comparator reads), and runs the sequencer's search. The `model` bench takes every parameter from block runs at the same corner (`benches/model/`: switch resistances at their own drive, driver and strobe delays, the delay cell's step, the comparator's threshold, the blocks' energy a pulse) and fires one transistor pulse to compare the peaks. In the sign-off run its pulse took 2.5 ms of one core at tt against 38 s for the transistor pulse of the same bench (1.9 ms against 39 s at ss_cold, 6.3 ms against 36 s at ff_hot), 6,000 to 20,000 times faster. `make sweep` runs the model over the inductor (±20 %), the load (96 to 144 pF), the battery (3.24 to 3.96 V) and codes 2 to 6 at each corner, 405 points with 18 that miss a row (`doc/model_sweep.csv`), and fires the transistors at codes 2, 4 and 6 at tt beside it (`doc/model_transistors.csv`).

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
| `lin` | inout | -0.7 V to vbat + 0.7 V | inductor input node |
| `lout` | inout | -0.7 to 9.5 V | inductor output node |
| `tx` | output | -0.7 to 9.5 V | transducer |
| `clk` | input | vdd | 50 MHz clock |
| `rst_n` | input | vdd | asynchronous reset, active low |
| `enable` | input | vdd | asynchronous enable |
| `fire` | input | vdd | asynchronous fire strobe, rising edge |
| `code[2:0]` | input | vdd | static amplitude code, 2 to 6 clocks of charge |
| `ready` | output | vdd | a fire strobe would be accepted |
| `calibrated` | output | vdd | the trim search has finished |
| `trim[3:0]` | output | vdd | trim in force (40, 20, 10, 5 ns) |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem schematics of the leaf cells, one folder a cell, and the Magic script of the switch core beside its schematic |
| `spice/` | the upper level `pulser`, hand-written SPICE |
| `rtl/` | the sequencer in SystemVerilog |
| `benches/` | whole-pulser ngspice decks, block benches in `benches/blocks/`, the model's block runs in `benches/model/`, the switch core's own benches in `benches/switch_core/` |
| `layout/` | the extraction of the switch core, its post step, and the layout plot |
| `flow/` | the sequencer's configuration, constraints and script for the stock OpenROAD flow |
| `jesper/` | the lossy LC model, its bench and sweep, the measurements that the benches call after a run, and the plots |
| `tests/` | pytest tests of the measurements and the post step, the sequencer's Icarus testbenches, the planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations of the pulser and the switch core, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes, crossed corners, the model's sweep tables and the plots |

## Tools

The build needs xschem, Magic, Icarus Verilog, ngspice 45 with d_cosim, Python 3.11 with numpy, pytest, matplotlib and spicelib (which reads ngspice's binary raw files), the SKY130 PDK under `$PDK_ROOT` (sky130A), and the OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD, OpenSTA and Yosys (slang front end) for the sequencer's flow. The layout plot needs the klayout Python module (`$PYTHON_EXE`). Sign-off uses `signoff`, the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

## Use

On a fresh machine, two commands do all the set-up:

```
make pulse      # fires five pulses at tt and writes doc/fire_tt.png
make check      # builds, runs the tests and the whole sign-off
```

`make test` runs the pytest tests alone, `make logic` the sequencer's Icarus testbenches, `CORNER=ss_cold make pulse` fires at another corner, and `make crossed` runs the block benches at the crossed corners of `doc/crossed_corners.rst`. `make layout` draws the switch core into `build/layout/`, `make extract` writes its extraction, `make core` signs off the core alone, and `make plot` writes `doc/switch_core_layout.png`. `make flow` runs the sequencer through the OpenROAD flow, `make timing` writes `doc/timing_diagram.png`, and `make sweep` runs the model bench at each corner, the model's sweeps and three transistor runs, and writes the sweep tables and plots of `doc/`.
