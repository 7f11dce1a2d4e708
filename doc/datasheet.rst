JESPER transmit pulser
======================

JESPER drives one capacitive ultrasound transducer with a half-sine of about 7 V, taken straight from a 3.6 V battery through one off-chip inductor. The inductor is charged from the battery, resonates with the transducer for half a period, and the current that comes back is returned to the battery. No supply above the battery exists, so the only high voltages on the chip are the pulse itself and the bootstrapped gate of the switch that passes it. The transfer ends at the zero crossing of the inductor's output node, sensed in the battery domain, so the pulse ends at its own half period on any load, and the transducer is then held at ground between pulses. A successive-approximation search over the first pulses after enable sets the length of the recycling phase from the sign of the inductor current left when it ends, and the inductor's input node is damped to ground once the comparator has read it.

The macro is built in SKY130 (sky130A) with 5 V devices (g5v0d10v5) in every analog block, a MIM bootstrap capacitor and res_high_po resistors. The sequencer is synthesisable SystemVerilog for the sky130_fd_sc_hd standard cells.

Off-chip parts
--------------

.. list-table::
   :header-rows: 1

   * - Part
     - Value
     - Between
   * - inductor
     - 27 uH, Q of 16 at the resonance (29.6 ohm in series)
     - ``lin`` and ``lout``
   * - transducer
     - 120 pF ±20 %
     - ``tx`` and ground
   * - battery decoupling
     - 1 uF at the pin
     - ``vbat`` and ``vss``

With 120 pF the characteristic impedance is 474 ohm and the half-sine lasts 179 ns.

Block diagram
-------------

::

                 vbat                                    27 uH (off chip)
                  |                                lin ---^^^^^--- lout
     +------------+-------------------------------+ |              |
     |  switch_core                               | |              |
     |   M1 (pfet, lin to vbat)   M2 (lin to vss) |-+              |
     |   M3 (lout to vss)         M4 (lout to tx)-|----------------+
     |   M5 (tx to vss)           M6 (lin damping)|                |
     |   tapered drivers with non-overlap         |---- tx ---- transducer
     |   bootstrap: MIM capacitor, diode,         |                |
     |   floating latch, cascoded set and clear   |   +------------+-------+
     +----^-------^-------^------^------^-----^---+   | zero_sense         |
          |p_on   |n_on   |lo_off|set   |clr  |zero_b | cascode on lout,   |
          |       |       |      |      |     +-------+ crossing comparator|
     +----+-----+ |       |      |      |             +--^---------+-------+
     |delay_cell| |       |      |      | keep (power)   |         | cross
     | m1 join, | |       |      |      +----------------+         |
     | 5 ns bit | |       |      |      |  strobe_gate, reference, |
     +-^------^-+ |       |      |      |  comparator (done to M6) |
       |      |  ++-------+------+------+------+                   |
       |      |  | level_up x6 (vdd to vbat)   |                   |
       |      |  +----^-------------------^----+                   |
     +-+------+-------+-------------------+-------------------------v--+
     | sequencer: synchronisers, ready, phases, crossing, trim search  |
     +---^-------^--------^--------^--------^--------------------------+
        clk    enable    fire    code[2:0] rst_n

Every block but the sequencer is a transistor-level leaf cell. The switch core is drawn and extracted, the other leaves are schematics.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Range
     - Function
   * - ``vbat``
     - supply
     - 3.24 to 3.96 V
     - battery
   * - ``vdd``
     - supply
     - 1.62 to 1.98 V
     - logic
   * - ``vss``
     - ground
     - 0 V
     - ground and substrate
   * - ``lin``
     - inout
     - -0.3 V to vbat + 0.7 V
     - inductor input node
   * - ``lout``
     - inout
     - -0.3 to 9.5 V
     - inductor output node
   * - ``tx``
     - output
     - -0.3 to 9.5 V
     - transducer
   * - ``clk``
     - input
     - vdd
     - 50 MHz clock
   * - ``rst_n``
     - input
     - vdd
     - asynchronous reset, active low
   * - ``enable``
     - input
     - vdd
     - asynchronous enable
   * - ``fire``
     - input
     - vdd
     - asynchronous fire strobe, rising edge
   * - ``code[2:0]``
     - input
     - vdd
     - static amplitude code, 2 to 6 clocks of charge (other codes clamp)
   * - ``ready``
     - output
     - vdd
     - a fire strobe would be accepted
   * - ``calibrated``
     - output
     - vdd
     - the trim search has finished
   * - ``trim[3:0]``
     - output
     - vdd
     - trim in force (40, 20, 10 and 5 ns), for test
   * - ``period[4:0]``
     - output
     - vdd
     - length of the last transfer in half clocks, 0 when it ended at the 12-clock limit

Operation
---------

After ``rst_n`` is released and ``enable`` is asserted, the reference divider and the bootstrap settle for 32 clocks and ``ready`` is asserted 660 ns after ``enable``. Each rising edge of ``fire`` is synchronised in two clocks, and when ``ready`` is high it starts one pulse at the code then present. A pulse is a sequence of phases counted in clocks from the synchronised edge, with code k and E the first clock after the transfer.

.. list-table::
   :header-rows: 1

   * - Phase
     - Clocks
     - ``lin``
     - ``lout``
     - Switches on
     - Inductor current
   * - idle
     - until a fire strobe
     - damped to ground
     - ground
     - M3, M5, M6
     - what the last pulse left, decaying
   * - charge
     - 0 to k-1
     - battery
     - ground
     - M1, M3, M5 (M4 from clock k-2)
     - ramps to Ipk
   * - transfer
     - k to E-1, E at most k+12
     - ground
     - ``tx``
     - M2, M4
     - half-sine, ``tx`` peaks near Ipk times 474 ohm, current reverses
   * - crossing to E
     - 10 to 30 ns before E
     - ground
     - ground
     - M2, M3, M4, M5
     - the reversed current runs round M2 and M3
   * - recycle
     - E to E+r-1, then 10 ns and 5 ns less the trim
     - battery
     - ground
     - M1, M3, M5
     - reversed current returns to the battery
   * - sense
     - E+r to half of E+r+2
     - floating, then damped
     - ground
     - M3, M5, then M6
     - the comparator reads the sign of what is left, and M6 holds ``lin`` near ground after its decision
   * - settle
     - E+r+1 and E+r+2
     - damped
     - ground
     - M3, M5, M6
     - decays through M6 and the inductor's loss

Here r = k-1 less 2 for trim bit 3 and 1 for bit 2. ``zero_sense``, powered from M4's keep line from clock k-2 to E, watches ``lout`` through a cascode whose gate is at the battery. It arms once ``lout`` has risen past about 0.87 V, and when ``lout`` falls back through its threshold of about 0.56 V it turns M3 and M5 on directly in the battery domain and reports the crossing to the sequencer. The sequencer samples that report on the falling clock edge and ends the transfer at the next rising edge, so the recycle starts at a clock edge 10 to 30 ns after the crossing, with M2 and M3 both on meanwhile. M4 is cleared one clock later. A transfer that has not crossed after 12 clocks ends there. ``period`` gives the transfer's length in half clocks, 19 on the nominal load.

M1 and M2 are never on together, and M3 turns on before M4 turns off. M5 holds ``tx`` at ground in every phase but the transfer, so a transducer's motional branch rings into ground. M6, about 160 ohm from ``lin`` to ground, turns on once the comparator has decided or once neither the strobe window nor M4's keep is up, and off with the next charge command, before M1 turns on. It takes the current that the ring of ``lin``'s own capacitance would otherwise drive through M2's drain junction.

``ready`` is high in the last settle clock, so at code 6 on 120 pF with a trim of one whole clock, fire strobes 24 clocks apart start a pulse each. A longer transfer, or a trim with no whole clock, needs 25. A strobe that arrives during a pulse is ignored. A low ``enable`` takes effect after the pulse in progress and clears the trim. While vdd is absent and the battery is present, the level shifters and drivers hold M1 and M4 off and draw no static current.

.. figure:: timing_diagram.png

   Sequencer outputs of one calibrated pulse at code 6 with trim 0100 (``make timing``, Icarus).

Trim search
~~~~~~~~~~~

The recycle is (k-1) clocks plus a half-clock tail plus one step of the delay cell, less the trim. Bits 3 and 2 take whole clocks off, bit 1 removes the half-clock tail that the sequencer takes from the falling clock edge, and bit 0 removes the 5 ns step of the delay cell. When M1 is released, ``lin`` rises above the battery if current still flows toward it (recycle too short) and falls if the current has reversed. The comparator compares ``lin`` with 0.9·vbat about 7 ns after M1's gate has really turned off, clocked by ``strobe_gate`` from that gate inside a window that stays open from the end of the recycle command to the falling edge after the sense clock, where the sequencer takes the answer. A decision of "too short" clears the bit under test.

The search tests one bit a pulse from 40 ns down and finishes after four pulses at codes 5 and 6. A bit that would leave no whole clock of recycle is skipped, so the search takes two pulses at code 2, three at code 3 and three or four at code 4. ``calibrated`` is asserted when it has finished. A change of code restarts it.

.. figure:: search.png

   Residual at each release over the first five pulses at code 6: the model at the three corners, and the transistors at tt (``make sweep``).

Electrical characteristics
--------------------------

Conditions: the corners of the table below, a 50 MHz clock, a battery of 0.1 ohm and 2 nH with 1 uF at the pin, vdd through 1 ohm, inputs with 200 ps edges through 50 ohm and 1 pF of pad on ``lin``, ``lout`` and ``tx``. Pulses are fired every 25 clocks after enable and the fifth, calibrated pulse is measured. The switch core is simulated from its extraction, the other analog blocks from their schematics, and the sequencer runs as RTL.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - vbat
     - Temperature
   * - tt
     - tt
     - 1.80 V
     - 3.60 V
     - 27 C
   * - ss_cold
     - ss, high R and C
     - 1.62 V
     - 3.24 V
     - 0 C
   * - ff_hot
     - ff, low R and C
     - 1.98 V
     - 3.96 V
     - 70 C

The figures come from ``make signoff`` on commit 4e9ea65, both configurations, and the limits are those of the specification or, for the fast-fire, vdd-absent and power-up rows, the project's own. "Extracted core" means the switch core from its extraction and the other blocks from their schematics.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Source
   * - peak on ``tx``
     - code 6, 120 pF
     - 6.61 V
     - 5.99 V
     - 7.23 V
     - 5.0 to 8.5 V
     - extracted core
   * - pulse width at 10 % of the peak
     - code 6, 120 pF
     - 169.7 ns
     - 169.7 ns
     - 169.7 ns
     - 140 to 200 ns
     - extracted core
   * - energy a calibrated pulse
     - battery and vdd pins, 25 clocks
     - 1.427 nJ
     - 1.161 nJ
     - 1.738 nJ
     - 
     - extracted core
   * - energy over 120 pF times the peak squared
     - code 6
     - 0.272
     - 0.270
     - 0.277
     - 0.45 (0.30 at tt, stretch)
     - extracted core
   * - residual inductor current at the release
     - after calibration, code 6
     - 1.09 %
     - 0.75 %
     - 0.77 %
     - 8 % of Ipk
     - extracted core
   * - residual, fires 24 clocks apart
     - code 6
     - 1.55 %
     - 0.62 %
     - 0.003 %
     - 8 %
     - extracted core
   * - enable to ``ready``
     - 
     - 660 ns
     - 660 ns
     - 660 ns
     - 1000 ns
     - extracted core
   * - largest drain-source voltage
     - code 6, 96 pF, low-loss inductor
     - 7.85 V
     - 7.08 V
     - 8.61 V
     - 10.0 V
     - extracted core
   * - largest gate-source voltage
     - code 6, 96 pF, low-loss inductor
     - 4.29 V
     - 3.97 V
     - 4.64 V
     - 5.5 V
     - extracted core
   * - devices beyond their kit rating
     - code 6, 96 pF
     - 0
     - 0
     - 66
     - 0
     - extracted core
   * - gate-source voltage of M4 at the peak
     - code 6, 120 pF
     - 2.70 V
     - 2.31 V
     - 3.13 V
     - 
     - extracted core
   * - on-resistance, worst of M1 to M4
     - 15 mA, own drivers
     - 2.74 ohm
     - 2.90 ohm
     - 2.81 ohm
     - 3.5 ohm
     - extracted core alone
   * - battery current, disabled
     - clock running
     - 
     - 
     - 0.012 uA
     - 0.5 uA
     - extracted core
   * - battery current, enabled and idle
     - clock running
     - 7.16 uA
     - 
     - 
     - 25 uA
     - extracted core
   * - battery current with vdd absent
     - after the battery ramp
     - 0.108 uA
     - 0.073 uA
     - 0.118 uA
     - 0.5 uA
     - extracted core
   * - inductor current during power-up
     - battery, then vdd ramped
     - 0.092 mA
     - 0.121 mA
     - 0.049 mA
     - 1 mA
     - extracted core

Mismatch. Ten fixed-seed mismatch samples of the comparator, divider and every other device at tt gave a calibrated residual of 0.85 to 1.33 % (``fire`` bench, same run).

Energy of the logic. The sequencer draws nothing in the simulations above, because it runs as RTL. The flow's power report (OpenSTA on the routed netlist at the typical Liberty corner, with the activity of a gate-level simulation of pulses 25 clocks apart) estimates 115.6 pJ a pulse (``flow`` bench, same run), which would raise the energy at tt from 1.427 to 1.542 nJ, or from 0.272 to 0.294·C·Vpk². This is an estimate and no row holds it.

.. figure:: fire_tt.png

   ``tx``, ``lin`` and the inductor current of the fire bench at tt on the extracted core (``make pulse``).

Model
-----

A lossy LC model (``jesper/model.py``) solves each phase in closed form: the charge as a series RL from the battery, the transfer as an underdamped series RLC into the load, and the recycle as the same RL with the current reversed. Between them, the body diodes of M1 and M2 carry the current while neither switch is on, and ``tx`` is clamped a diode below ground. After the release, ``lin`` rings with the inductor on its own capacitance between the same two diode clamps, and the comparator reads it at the strobe delay against its threshold. The model runs the sequencer's search over the first pulses and gives the peak, the residual and the energy of the calibrated pulse. Its energy adds the battery and vdd energy of every block over one pulse and its idle clocks, from a block run.

Its parameters come from block runs at the same corner, in the ``model`` bench: the on-resistance of M1 to M4 at 15 mA with their own drivers, the body-diode drops, the capacitance of ``lin``, the delays of every driver from the sequencer's edge to the switch's gate, the step of the delay cell, the strobe delay after the release, the comparator's threshold on ``lin`` (reference and offset together) and its sign, and the energy of the blocks over one pulse. The same bench fires one transistor pulse at code 6 and compares the peaks.

The lowest and highest peaks of the two tolerance rows are taken over the inductor (±20 %) and the load (96 to 144 pF) at the corner's own battery. At every corner the lowest falls at 32.4 uH and 144 pF and the highest at 21.6 uH and 96 pF. These rows are the project's own.

.. list-table::
   :header-rows: 1

   * - Figure (model bench, ``make signoff`` on 4e9ea65)
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - peak of the first pulse, model
     - 6.632 V
     - 5.968 V
     - 7.290 V
     - 
   * - peak of the first pulse, transistors
     - 6.620 V
     - 5.958 V
     - 7.277 V
     - 
   * - peak error (``model_agreement``)
     - 0.18 %
     - 0.18 %
     - 0.18 %
     - 5 %
   * - Ipk, model and transistors
     - 14.85 and 14.90 mA
     - 13.38 and 13.42 mA
     - 16.32 and 16.39 mA
     - 
   * - calibrated residual, model (``model_residual``)
     - 2.29 %
     - 1.08 %
     - 1.51 %
     - 8 %
   * - calibrated trim, model
     - 0110
     - 0110
     - 0101
     - 
   * - lowest calibrated peak, inductor and load ±20 % (``model_peak_low``)
     - 5.60 V
     - 5.04 V
     - 6.15 V
     - at least 4.0 V
   * - highest calibrated peak, inductor and load ±20 % (``model_peak_high``)
     - 8.14 V
     - 7.32 V
     - 8.94 V
     - 10.0 V
   * - energy over C·Vpk², model
     - 0.270
     - 0.268
     - 0.275
     - 
   * - on-resistance of M1, M2, M3, M4
     - 2.74, 2.71, 2.71, 1.58 ohm
     - 2.90, 2.75, 2.76, 1.69 ohm
     - 2.72, 2.81, 2.81, 1.58 ohm
     - 
   * - capacitance of ``lin`` at 0.9·vbat
     - 3.31 pF
     - 3.33 pF
     - 3.28 pF
     - 
   * - M1 on and off delay, charge
     - 1.64 and 1.99 ns
     - 1.97 and 2.46 ns
     - 1.52 and 1.78 ns
     - 
   * - M1 release after the recycle command
     - 7.59 ns
     - 9.34 ns
     - 6.42 ns
     - 
   * - step of the delay cell (5 ns bit)
     - 4.78 ns
     - 7.03 ns
     - 3.23 ns
     - 
   * - strobe after the release
     - 7.42 ns
     - 9.69 ns
     - 5.57 ns
     - 
   * - comparator threshold on ``lin``, and its offset from ``vref``
     - 3240.1 mV, -1.2 mV
     - 2916.1 mV, -0.7 mV
     - 3564.0 mV, -1.8 mV
     - 
   * - energy of the blocks over one pulse and 25 clocks
     - 285 pJ
     - 213 pJ
     - 379 pJ
     - 

.. figure:: pulse_model.png

   The fifth pulse at code 6 and tt: the transistors (fire run of ``make sweep``, extracted core) and the model with its own calibrated trim, from the start of charge.

In the model bench of ``make signoff`` on 4e9ea65, the model's pulse took 1.9 to 6.3 ms of one core and the transistor pulse of the same bench 36 to 39 s, 6,000 to 20,000 times longer (``model_pulse_ms`` and ``transistor_pulse_s``). The model's calibrated residual differs from the transistors' at tt (2.29 % against 1.09 %) because the two searches part at the third pulse. With trim 0110 the model leaves -2.3 % of Ipk, and ``lin`` at the strobe lies 5 mV below the comparator's threshold, so the model keeps the bit. The transistors left -3.0 % there and cleared it, and settled at 0101. A residual that close to the threshold turns on the comparator's behaviour with a moving input, which the model's static threshold leaves out. No row compares residuals.

Sweeps
~~~~~~

``make sweep`` runs the model bench at each corner, then the model over the inductor (21.6, 27 and 32.4 uH, with the same Q), the load (96, 120 and 144 pF) and the battery (3.24, 3.6 and 3.96 V) at codes 2 to 6, 405 points in all, and writes ``doc/model_sweep.csv``. Every point at code 6 is held to the specification's rows (the peak row at 120 pF alone), and every point at any code to the residual limit of 8 %.

.. figure:: sweep.png

   Range of the calibrated peak, and the worst residual, over the tolerances at each code and corner (model, ``make sweep``).

Of the 405 points, 18 miss a row (``make sweep`` on 0299fdf). Seventeen are at codes 2 and 3 (one at tt, nine at ss_cold, seven at ff_hot) with a residual of 8.05 to 10.84 %. There Ipk is a third to a half of its value at code 6, so each nanosecond of recycle error costs two to three times the percentage, while the trim steps stay the same. One is at code 6, ff_hot, 32.4 uH, 144 pF and 3.24 V, at 0.454·C·Vpk². At code 6 the calibrated peak spans 5.03 to 8.95 V over every point and 5.49 to 8.07 V at 120 pF, the worst residual is 4.23 % and the worst energy 0.454·C·Vpk².

The same target fired five pulses on the transistors at codes 2, 4 and 6 at tt (extracted core, ``doc/model_transistors.csv``):

.. list-table::
   :header-rows: 1

   * - Code
     - Peak, transistors
     - Peak, model
     - Residual, transistors
     - Residual, model
     - Energy, transistors
     - Energy, model
   * - 2
     - 2.42 V
     - 2.33 V
     - 3.08 %
     - 4.96 %
     - 0.626
     - 0.602
   * - 4
     - 4.60 V
     - 4.54 V
     - 2.15 %
     - 1.27 %
     - 0.306
     - 0.303
   * - 6
     - 6.61 V
     - 6.63 V
     - 1.08 %
     - 2.29 %
     - 0.272
     - 0.270

At code 2 the pulse is below the 4 V of a good pulse by design, so the fire measurement counts no good pulse there. The model reads 3.9 % low at code 2, where the delays of the drivers are a larger part of the 40 ns charge.

.. figure:: peak_energy_code.png

   Calibrated peak and energy against code at tt, model and transistors (``make sweep``).

Logic
-----

The sequencer goes through the kit's stock OpenROAD flow (sky130hd) in the ``flow`` bench (``flow/run.py``, ``make flow``): synthesis with Yosys's slang front end, floorplan, placement, clock tree, timing repair after the tree at both corners and detailed routing. The SDC clocks ``clk`` at 50 MHz with a 5 % early and late derate, and times the output ``m1_rec``, which also comes from the register on the falling edge, as a half-cycle path. The asynchronous inputs meet synchronisers and are bounded only by a 5 ns maximum delay.

.. list-table::
   :header-rows: 1

   * - Figure (``flow`` bench, ``make signoff`` on 4e9ea65)
     - Value
     - Limit
   * - standard cells, fill and tap cells left out
     - 361
     - 
   * - cell area
     - 3,392 um²
     - 
   * - worst setup slack, slow corner (ss_100C_1v60)
     - 2.199 ns
     - 0
   * - worst setup slack, fast corner (ff_n40C_1v95)
     - 3.956 ns
     - 0
   * - worst hold slack, slow corner
     - 0.202 ns
     - 0
   * - worst hold slack, fast corner
     - 0.094 ns
     - 0
   * - detailed-route DRC violations
     - 0
     - 0
   * - energy a pulse at tt, estimate
     - 115.6 pJ
     - 

The energy is OpenSTA's power report on the routed netlist at the typical Liberty corner, with the activity of a gate-level simulation of four pulses at code 6 after calibration, 500 ns apart, times 500 ns. The flow extracts one nominal parasitic file and times both corners on it. It stops at the final report, so no GDS of the logic is written and no DRC of the logic's layout is run.

The self-checking testbench (``tests/logic/tb_sequencer.sv``) checks the phase table at every clock and the search at codes 0 to 7, with a comparator that answers from the sign of the residual of a lossy LC model of each pulse, and a reset test fails on any unknown output (``logic`` bench, 0 failures and 0 unknown outputs).

Layout
------

The switch core (M1 to M6, their drivers, the bootstrap and the floating latch) is drawn by one Magic script from the kit's device generators and is 223.3 by 182.3 um (40,708 um²). M1 sits in an n-well at vbat inside an n+ ring to vbat and a p+ ring to ground. M2, M3, M5 and M6 sit in the substrate inside a p+ ring and an n-well collector ring to vbat. M4 and the floating NMOS share an isolated p-well at ``lout`` on deep n-well. The floating PMOS and the bootstrap diode sit in an n-well at ``boot`` with an n+ tap ring all round it, in a corner of their own behind a p+ ring and a collector ring, 45 um from the island's deep n-well and 24 to 38 um from M2, M3 and M5 (the distances are in ``doc/design_notes.rst``), so the junctions that conduct when ``lin`` or ``lout`` dip below ground are far from the diode's anode at the battery. The deep n-wells of the set and clear cascodes are tied to ``boot``, which stays above their sources. The ten MIM units of the bootstrap capacitor lie over no device. Each power strap is below 0.1 ohm. The core passes DRC (KLayout and Magic), LVS and extraction in ``signoff/switch_core.toml``, and every whole-pulser figure above is simulated on its extraction.

.. figure:: switch_core_layout.png

   The drawn switch core (``make plot``).

Unmet
-----

Devices beyond their kit rating at ff_hot (row ``ratings``): 66. They are the eleven sky130_fd_sc_hd__buf_2 that stand in the simulations for the sequencer's drivers and its receiver of the comparator decision, six devices each. The specification's logic supply reaches 1.98 V, above the kit's 1.95 V for 1.8 V devices, and every one of these devices sees the whole rail while it is off. The sequencer's own cells share that supply. No device of the analog blocks is a 1.8 V device, and the count is 0 at tt and ss_cold. The three changes tried and their counts are in ``doc/design_notes.rst``. The row is met only with a logic supply held at or below 1.95 V.

Known limits
------------

The threshold of ``zero_sense`` is a share of the battery mixed with a diode voltage, so it moves by about 0.13 V for each volt of the battery at tt, and over crossed corners outside CI it spanned 0.49 to 0.65 V. On code-2 pulses, whose ``lout`` falls at about 0.025 V/ns, M3 turns on with ``lout`` near 0.5 V. Nothing is dumped either way, because M4 still joins ``tx`` to ``lout`` when M3 turns on.

In a pulse with no whole clock of recycle, which only search pulses at codes 2 to 4 have, the reversed current leaves through M1's body diode until M4's keep falls, and then through M6, so its energy is not returned.

The energy at code 2 is about 0.6·C·Vpk², because the drivers cost the same at every code while the pulse is small.

The pulser does not yet protect itself against a stopped clock, loss of vdd or ``rst_n`` inside a pulse, a missing or shorted transducer, or a battery connected in under a microsecond with vdd absent. A transfer that does not cross zero ends at the 12-clock limit, with M3 turned on into whatever is left on ``tx``.

The design has no feedback amplifier and no self-biased block. The reference is a resistive divider, the comparators are a clocked latch and a common-gate stage biased from a resistor, and the delay cells are biased from resistors, so no stability or start-up row applies.
