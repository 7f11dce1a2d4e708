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
   +----^-------^-------^------^------^----------+
        |p_on   |n_on   |lo_off|set   |clr
   +----+-------+-------+------+------+---+   +-------------+   +-----------+
   | level_up x7 (1.8 V to battery)       |   | comparator  |<--| reference |
   +----^-------------------------------^-+   | lin vs vref |   | 0.9 vbat, |
        |        +------------+         |     +------+------+   | S/H       |
        |        | delay_cell |  fine trim and strobe |          +-----------+
        |        +-----^------+         |            | cmp
   +----+--------------+----------------+------------v-----------+
   | sequencer (SystemVerilog): synchronisers, ready, phases,    |
   | 4-bit trim search                                           |
   +---^-------^--------^--------^--------^----------------------+
      clk    enable    fire    code[2:0] rst_n
```

## Results

The table is filled from sign-off runs of the schematic (no layout yet). Every figure names the run that made it.

RESULTS_TABLE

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
| `doc/` | design review, design notes |

## Tools

The build needs xschem, Icarus Verilog, ngspice 45 with d_cosim, Python 3.11 with numpy, pytest and matplotlib, and the SKY130 PDK under `$PDK_ROOT` (sky130A). Sign-off uses `signoff`, the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

## Use

On a fresh machine, two commands do all the set-up:

```
make pulse      # fires five pulses at tt and writes doc/fire_tt.png
make check      # builds, runs the tests and the whole sign-off
```

`make test` runs the pytest tests alone, `make logic` the sequencer's Icarus testbench, and `CORNER=ss_cold make pulse` fires at another corner.
