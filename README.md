# JESPER

JESPER is a transmit pulser macro in SKY130 for a battery-powered ultrasound patch. From a 3.6 V cell and one off-chip 27 uH inductor it drives a 120 pF transducer with a half-sine of about 7 V, with no boosted supply. The inductor is charged from the battery, resonates with the transducer for half a period, and the current that comes back is returned to the battery. A successive-approximation search over the first four pulses sets the recycling time from the sign of the residual inductor current.

```
               vbat                                     27 uH (off chip)
                |                                 lin ---^^^^^--- lout
   +------------+--------------------------------+ |               |
   |  switch_core                                | |               |
   |   M1 (pfet, lin to vbat)   M2 (lin to vss)  |-+               |
   |   M3 (lout to vss)         M4 (lout to tx) -|-----------------+
   |   drivers with non-overlap                  |                 |
   |   bootstrap: boot cap, diode, floating      |---- tx ---- 120 pF transducer
   |   latch, cascoded set and clear             |
   +----^-------^-------^------^------^-------+--+
        |p_on   |n_on   |lo_off|set   |clr    | m1_gate
        |       |       |      |      |  +----v--------+   +-----------+
        |       |       |      |      |  | strobe_gate |   | reference |
        |       |       |      |      |  | RC from M1  |   | 0.9 vbat, |
        |       |       |      |      |  | off, window |   | S/H       |
        |       |       |      |      |  +----+--------+   +-----+-----+
        |       |       |      |      |       | strobe           | vref
   +----+-------+-------+------+------+--+ +-v------------------v-+
   | level_up x7 (1.8 V to battery)      | | comparator, lin vs   |
   +----^-------------------------^------+ | vref                 |
        |   +------------+        | window +----------+-----------+
        |   | delay_cell | last 5 ns of trim           | cmp
        |   +-----^------+        |                    |
   +----+---------+---------------+--------------------v---------+
   | sequencer (SystemVerilog): synchronisers, ready, phases,    |
   | 4-bit trim search (10 ns bit on the falling clock edge)     |
   +---^-------^--------^--------^--------^----------------------+
      clk    enable    fire    code[2:0] rst_n
```

## Results

The figures below come from the `signoff run signoff/jesper.toml` inside `.ci/run` on commit 30329f3, in a fresh clone on 2026-12-20, on the schematic netlists (no layout yet). The whole pulser runs as transistors with the sequencer in d_cosim, at the three corners of the specification (tt: 1.8 V, 3.6 V, 27 C; ss_cold: 1.62 V, 3.24 V, 0 C; ff_hot: 1.98 V, 3.96 V, 70 C).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| good pulses of five (`fire`) | 5 | 5 | 5 | 5 | met |
| calibrated peak on tx, code 6, 120 pF (`fire`) | 5.0 to 8.5 V | 6.66 V | 6.01 V | 7.26 V | met |
| energy per calibrated pulse (`fire`) | 0.45 C·Vpk² | 0.265 | 0.264 | 0.269 | met, stretch 0.30 met at tt |
| residual after calibration (`fire`) | 8 % | 0.37 % | 1.76 % | 0.69 % | met |
| residual, 10 mismatch samples at tt (`fire`) | 8 % | 0.02 to 2.42 % | | | met |
| enable to ready (`fire`) | 1000 ns | 660 ns | 660 ns | 660 ns | met |
| good pulses, fires 24 clocks apart (`fire_fast`) | 5 | 5 | 5 | 5 | met |
| residual, fires 24 clocks apart (`fire_fast`) | 8 % | 1.52 % | 3.14 % | 2.17 % | met |
| largest drain-source voltage, 96 pF (`stress`) | 10.0 V | 7.85 V | 7.05 V | 8.62 V | met |
| largest gate-source voltage, 96 pF (`stress`) | 5.5 V | 4.29 V | 3.97 V | 4.61 V | met |
| largest drain-source voltage, fires 24 clocks apart (`stress_fast`) | 10.0 V | 7.82 V | 7.05 V | 8.67 V | met |
| largest gate-source voltage, fires 24 clocks apart (`stress_fast`) | 5.5 V | 4.29 V | 3.97 V | 4.61 V | met |
| devices beyond their kit rating (`stress`) | 0 | 1 | 0 | 111 | pending |
| disabled battery current (`disabled`) | 0.5 uA | | | 0.011 uA | met |
| idle battery current (`idle`) | 25 uA | 7.2 uA | | | met |
| battery current with vdd absent (`power_up`) | 0.5 uA | 0.096 uA | 0.094 uA | 0.112 uA | met |
| inductor current during power-up (`power_up`) | 1 mA | 0.061 mA | 0.088 mA | 0.030 mA | met |
| sequencer testbench failures (`logic`) | 0 | 0 | | | met |
| unknown outputs after reset (`logic`) | 0 | 0 | | | met |

The same runs print, at tt, an M4 gate drive of 2.73 V at the top of the calibrated pulse (2.33 V at ss_cold), a pulse width of 170 ns at 10 % of the peak, and at 96 pF about 16 ns a pulse with `lout` and `tx` below -0.3 V at the end of transfer. The energy figure leaves out the sequencer, which draws nothing in d_cosim. The devices beyond their rating at ff_hot are the 1.8 V devices of the logic on the specification's 1.98 V supply, above the kit's 1.95 V for them. The rows that are still open, and every part not built yet (the model, the OpenROAD flow, the layout, the planted faults, the datasheet), are listed with their reasons in `signoff/pending`. The crossed corners of `doc/crossed_corners.rst` were simulated once outside CI.

A fire run simulates 3.6 us and took 253 s of one core at tt in that run, with eight runs sharing the machine, against the 4 minutes planned. The whole `.ci/run` took 16 minutes (951 s) on 8 cores.

![tx, lin and the inductor current of the tt fire run](doc/fire_tt.png)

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
| `cells/` | xschem schematics of the leaf cells, one folder a cell |
| `spice/` | the upper level `pulser`, hand-written SPICE |
| `rtl/` | the sequencer in SystemVerilog |
| `benches/` | whole-pulser ngspice decks, and block benches in `benches/blocks/` |
| `jesper/` | measurements that the benches call after a run, and the plot |
| `tests/` | pytest tests of the measurements, and the sequencer's Icarus testbench |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, crossed corners |

## Tools

The build needs xschem, Icarus Verilog, ngspice 45 with d_cosim, Python 3.11 with numpy, pytest and matplotlib, and the SKY130 PDK under `$PDK_ROOT` (sky130A). Sign-off uses `signoff`, the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

## Use

On a fresh machine, two commands do all the set-up:

```
make pulse      # fires five pulses at tt and writes doc/fire_tt.png
make check      # builds, runs the tests and the whole sign-off
```

`make test` runs the pytest tests alone, `make logic` the sequencer's Icarus testbench, `CORNER=ss_cold make pulse` fires at another corner, and `make crossed` runs the block benches at the crossed corners of `doc/crossed_corners.rst`.
