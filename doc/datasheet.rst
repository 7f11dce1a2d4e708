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
       |      |  ++-------+------+------+------+-----------+     |
       |      |  | guard: transfer latch, abnormal end,    |     |
       |      |  | missing beat, open load, transfer timer |     |
       |      |  ++-------+------+------+------+-----^-----+     |
       |      |  | level_up x6 (vdd to vbat)   |  beat, high_b   |
       |      |  +----^-------------------^----+  halt, overload |
     +-+------+-------+-------------------+-------------------------v--+
     | sequencer: synchronisers, ready, phases, crossing, trim search, |
     | fault, clock gate                                               |
     +---^-------^--------^--------^--------^--------------------------+
        clk    enable    fire    code[2:0] rst_n

Every block but the sequencer is a transistor-level leaf cell. The switch core is drawn and extracted, the other leaves are schematics. Every request to M1 to M5 and the power of ``zero_sense`` pass ``guard`` on their way from the level shifters to the core.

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
     - -0.3 V to vbat + 0.7 V, a junction drop below ground in search pulses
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
   * - ``fault``
     - output
     - vdd
     - firing stopped by an open or shorted load, cleared by ``enable`` low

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

Here r = k-1 less 2 for trim bit 3 and 1 for bit 2. ``zero_sense``, powered from M4's keep line from clock k-2 to E and by the guard's transfer latch, watches ``lout`` through a cascode whose gate is at the battery. It arms once ``lout`` has risen past about 0.87 V, and when ``lout`` falls back through its threshold of about 0.56 V it turns M3 and M5 on directly in the battery domain and reports the crossing to the sequencer. The sequencer samples that report on the falling clock edge and ends the transfer at the next rising edge, so the recycle starts at a clock edge 10 to 30 ns after the crossing, with M2 and M3 both on meanwhile. M4 is cleared one clock later. A transfer that has not crossed after 12 clocks is not followed by a recycle: the sequencer raises ``fault``, and the guard ends the transfer with the abnormal end (see Protection). ``period`` gives the transfer's length in half clocks, 19 on the nominal load.

M1 and M2 are never on together, and M3 turns on before M4 turns off. M5 holds ``tx`` at ground in every phase but the transfer, so a transducer's motional branch rings into ground. M6, about 160 ohm from ``lin`` to ground, turns on once the comparator has decided or once neither the strobe window nor M4's keep is up, and off with the next charge command, before M1 turns on. It takes the current that the ring of ``lin``'s own capacitance would otherwise drive through M2's drain junction.

``ready`` is high in the last settle clock, so at code 6 on 120 pF with a trim of one whole clock, fire strobes 24 clocks apart start a pulse each. A longer transfer, or a trim with no whole clock, needs 25. A strobe that arrives during a pulse is ignored. ``ready`` is also held low while the guard holds an abnormal end and while ``fault`` is high. A low ``enable`` takes effect after the pulse in progress and clears the trim and ``fault``. While vdd is absent and the battery is present, the level shifters and drivers hold M1 and M4 off and draw no static current.

.. figure:: timing_diagram.png

   Sequencer outputs of one calibrated pulse at code 6 with trim 0100 (``make timing``, Icarus).

Trim search
~~~~~~~~~~~

The recycle is (k-1) clocks plus a half-clock tail plus one step of the delay cell, less the trim. Bits 3 and 2 take whole clocks off, bit 1 removes the half-clock tail that the sequencer takes from the falling clock edge, and bit 0 removes the 5 ns step of the delay cell. When M1 is released, ``lin`` rises above the battery if current still flows toward it (recycle too short) and falls if the current has reversed. The comparator compares ``lin`` with 0.9·vbat about 9 ns after M1's gate has really turned off (6.6 to 10.9 ns over the corners), clocked by ``strobe_gate`` from that gate inside a window that stays open from the end of the recycle command to the falling edge after the sense clock, where the sequencer takes the answer. A decision of "too short" clears the bit under test.

The search tests one bit a pulse from 40 ns down and finishes after four pulses at codes 5 and 6. A bit that would leave no whole clock of recycle is skipped, so the search takes two pulses at code 2, three at code 3 and three or four at code 4. ``calibrated`` is asserted when it has finished. A change of code restarts it.

.. figure:: search.png

   Residual at each release over the first five pulses at code 6: the model at the three corners, and the transistors at tt (``make sweep``).

Protection
~~~~~~~~~~

``guard`` keeps the battery domain safe whatever the clock, the logic, vdd or the load do. It works from the battery alone, draws no static current, and sits between the level shifters and the switch core, so that ``rst_n`` and the loss of vdd reach M2 to M5 only through it.

The transfer latch is set when the sequencer asks for M2 while M4 is kept on. It holds M2 and M4 on, M3 and M5 off and ``zero_sense`` powered until the crossing, whatever the requests from the logic do meanwhile, so a reset or a loss of vdd at the top of a transfer neither dumps ``tx`` into M5 nor turns M3 on before ``lout`` is back at ground. A battery-domain timer clears it after about 290 ns (253 to 289 ns over the corners in the block bench), longer than any half-sine and than the sequencer's own 12-clock limit.

The abnormal end turns M2 on beside M3 and holds M1 and M4 off, so the inductor current freewheels through the two channels with ``lin`` and ``lout`` near ground, for about 30 us from a battery-domain timer (21.5 to 38.9 us over the corners in ``protect_reset_charge``, the timer's resistor and capacitor following the corner's own), four to eight L/R of the low-loss inductor. It starts on any of these:

* no edge of ``beat`` for about 33 ns (32 to 35 ns over the corners in the block bench ``benches/blocks/guard_tb.sp``) while ``hold`` is high. The sequencer toggles ``beat`` at every clock of a pulse, so a stopped clock ends a charge within two periods;
* ``hold`` falling while M1 is on or within about 15 ns of its release, as it does on ``rst_n`` or a loss of vdd in a charge or a recycle. A normal pulse ends at least two clocks after the last release;
* the transfer latch still set when the sequencer has dropped its M2 request, as on ``rst_n``, a loss of vdd or the sequencer's own limit inside a transfer. The abnormal end then waits for the crossing or the transfer timer;
* a load fault: ``lout``, seen through ``zero_sense``'s cascode, passing about 1.4 V within 6 ns of the transfer latch (an open load), or the transfer timer running out (a shorted load). A load fault turns M3 on at once and raises ``overload``.

The sequencer aborts a pulse in progress when it sees ``halt``, decides no trim bit in it, and keeps ``ready`` low until ``halt`` falls. On ``overload``, or on its own transfer limit with no crossing, it raises ``fault`` and fires no more pulses until ``enable`` goes low. The sequencer's clock is gated off while disabled and while idle.

.. list-table::
   :header-rows: 1

   * - Case (bench)
     - What the pulser does
     - Largest inductor current over the code-6 peak, tt / ss_cold / ff_hot
     - ``fault``
   * - clock stopped in a charge (``protect_clock_charge``)
     - M1 released within two periods, then the abnormal end
     - 1.00 / 1.00 / 1.00
     - 0 / 0 / 0
   * - clock stopped at the top of a transfer (``protect_clock_transfer``)
     - the transfer runs to its crossing, then the abnormal end
     - 1.00 / 1.00 / 1.00
     - 0 / 0 / 0
   * - clock stopped in a recycle (``protect_clock_recycle``)
     - M1 released within two periods, then the abnormal end
     - 1.00 / 1.00 / 1.00
     - 0 / 0 / 0
   * - vdd lost in a charge, back after 40 us (``protect_vdd_charge``)
     - the abnormal end, then a normal pulse after vdd returns
     - 1.00 / 1.00 / 1.00
     - 0 / 0 / 0
   * - vdd lost at the top of a transfer (``protect_vdd_transfer``)
     - the transfer latch to the crossing, the abnormal end, a normal pulse after
     - 1.00 / 1.00 / 1.00
     - 0 / 0 / 0
   * - ``rst_n`` in a charge (``protect_reset_charge``)
     - the abnormal end, then a normal pulse after the reset
     - 1.00 / 1.00 / 1.00
     - 0 / 0 / 0
   * - ``rst_n`` at the top of a transfer (``protect_reset_transfer``)
     - the transfer latch to the crossing, the abnormal end, a normal pulse after
     - 1.00 / 1.00 / 1.00
     - 0 / 0 / 0
   * - battery connected in 1 us with vdd absent (``protect_battery``)
     - every control stays off, then a normal pulse once vdd is up
     - 1.00 / 1.00 / 1.00
     - 0 / 0 / 0
   * - transducer absent, 10 pF (``protect_open``)
     - M3 on at once, the abnormal end, ``fault``
     - 1.00 / 1.00 / 1.00
     - 1 / 1 / 1
   * - ``tx`` shorted to ground through 1 ohm (``protect_short``)
     - no crossing, the transfer timer, the abnormal end, ``fault``
     - 1.00 / 1.00 / 1.00
     - 1 / 1 / 1

Each bench fires a first pulse at code 6 with the low-loss inductor on 96 pF (the case's own load for the open and shorted ones), whose charge gives the code-6 peak of the corner. The fault meets the second pulse, or the first on the open and shorted loads, and the returning benches fire once more after the abnormal end. In every case the largest inductor current is the peak of a normal charge. Every device stays within 10 V drain-source (8.62 V at worst) and 5.5 V gate-source (4.70 V), with no device beyond its kit rating at tt and ss_cold, ``lout`` and ``tx`` never go below -0.3 V, and ``lin`` spends at most 0.51 ns beyond the rails outside the 10 ns after a release, in the span from the pulse that meets the fault to the next fire. The returning benches carry under 0.001 mA into the next charge and give a good pulse. The figures come from the sign-off run of ``.ci/run`` on 115f2c0.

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

The figures come from the sign-off run of ``.ci/run`` on 115f2c0, both configurations, and the limits are those of the specification or, for the fast-fire, load, rail, vdd-absent and power-up rows, the project's own. "Extracted core" means the switch core from its extraction and the other blocks from their schematics.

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
     - 6.92 V
     - 6.17 V
     - 7.58 V
     - 5.0 to 8.5 V
     - extracted core
   * - pulse width at 10 % of the peak
     - code 6, 120 pF
     - 169.9 ns
     - 169.9 ns
     - 169.9 ns
     - 140 to 200 ns
     - extracted core
   * - energy a calibrated pulse
     - battery and vdd pins, 25 clocks
     - 1.773 nJ
     - 1.396 nJ
     - 2.196 nJ
     - 
     - extracted core
   * - energy over 120 pF times the peak squared
     - code 6
     - 0.309
     - 0.306
     - 0.319
     - 0.45 (0.30 at tt, stretch)
     - extracted core
   * - residual inductor current at the release
     - after calibration, code 6
     - 0.61 %
     - 1.72 %
     - 0.96 %
     - 8 % of Ipk
     - extracted core
   * - residual, fires 24 clocks apart
     - code 6
     - 1.15 %
     - 2.10 %
     - 1.50 %
     - 8 %
     - extracted core
   * - enable to ``ready``
     - 
     - 660 ns
     - 660 ns
     - 660 ns
     - 1000 ns
     - extracted core
   * - ``lout`` where M3 turns on
     - code 6, 120 pF, five pulses
     - 0.25 to 0.26 V
     - 0.25 to 0.26 V
     - 0.24 to 0.25 V
     - -0.3 to 0.5 V
     - extracted core
   * - ``lout`` or ``tx`` below -0.3 V
     - calibrated pulse, 120 pF
     - 0 ns
     - 0 ns
     - 0 ns
     - 2 ns
     - extracted core
   * - ``lin`` more than 0.3 V beyond a rail, outside the 10 ns read
     - calibrated pulse, 120 pF
     - 0.50 ns
     - 0.84 ns
     - 0.35 ns
     - 2 ns
     - extracted core
   * - ``tx`` from ground between pulses
     - from 100 ns after each transfer
     - 0.03 mV
     - 0.02 mV
     - 0.03 mV
     - 100 mV
     - extracted core
   * - largest drain-source voltage
     - code 6, 96 pF, low-loss inductor
     - 8.11 V
     - 7.32 V
     - 8.88 V
     - 10.0 V
     - extracted core
   * - largest gate-source voltage
     - code 6, 96 pF, low-loss inductor
     - 4.14 V
     - 3.79 V
     - 4.58 V
     - 5.5 V
     - extracted core
   * - largest drain-source and gate-source voltage
     - code 6, 96 pF, low-loss inductor at 21.6 uH
     - 8.87 and 4.33 V
     - 8.02 and 3.95 V
     - 9.72 and 4.58 V
     - 10.0 and 5.5 V
     - extracted core
   * - devices beyond their kit rating
     - code 6, 96 pF, at 27 and at 21.6 uH
     - 0 and 0
     - 0 and 0
     - 90 and 90
     - 0
     - extracted core
   * - largest forward bias of a drawn well
     - code 6, 96 pF, at 27 and at 21.6 uH
     - 0.08 and 0.08 V
     - 0.08 and 0.08 V
     - 0.07 and 0.07 V
     - 0.3 V
     - extracted core
   * - gate-source voltage of M4 at the peak
     - code 6, 120 pF
     - 2.68 V
     - 2.29 V
     - 3.11 V
     - 
     - extracted core
   * - on-resistance, worst of M1 to M4
     - 15 mA, own drivers
     - 2.74 ohm
     - 2.90 ohm
     - 2.81 ohm
     - 3.5 ohm
     - extracted core alone
   * - on-resistance of M5 and M6
     - 5 mA and 1 mA, own drivers
     - 10.89 and 161.54 ohm
     - 11.10 and 166.11 ohm
     - 11.28 and 166.52 ohm
     - 20 and 200 ohm
     - extracted core alone
   * - battery current, disabled
     - clock running
     - 
     - 
     - 0.020 uA
     - 0.5 uA
     - extracted core
   * - battery current, enabled and idle
     - clock running
     - 7.15 uA
     - 
     - 
     - 25 uA
     - extracted core
   * - logic power from vdd, enabled and idle, estimate
     - clock running, gate closed
     - 76.1 uW
     - 
     - 
     - 
     - routed sequencer, ``flow``
   * - logic power from vdd, disabled, estimate
     - clock running, gate closed
     - 76.1 uW
     - 
     - 
     - 
     - routed sequencer, ``flow``
   * - battery current with vdd absent
     - after the battery ramp
     - 0.103 uA
     - 0.100 uA
     - 0.124 uA
     - 0.5 uA
     - extracted core
   * - inductor current during power-up
     - battery, then vdd ramped
     - 0.087 mA
     - 0.111 mA
     - 0.043 mA
     - 1 mA
     - extracted core

Mismatch. Ten fixed-seed mismatch samples of the comparator, divider, ``zero_sense`` and every other device at tt gave a calibrated residual of 0.23 to 0.60 % (``fire`` bench, same run).

Loads. The ``fire_load`` benches fire five pulses at code 6 at the spacing that ``ready`` allows on each load: 96 pF 24 clocks apart, and 144 pF and a Butterworth-Van Dyke element 25 clocks apart. The element is the four-element model of "An Amplitude-Programmable Energy-Recycling High-Voltage Resonant Pulser for Battery-Powered Ultrasound Devices" (section II-A) with the bench's own values for 2.5 MHz: 100 pF clamped, and 20 pF, 202.6 uH and 1061 ohm in the motional branch (a coupling factor squared of 1/6 and a mechanical Q of 3).

.. list-table::
   :header-rows: 1

   * - Parameter (tt / ss_cold / ff_hot)
     - 96 pF
     - 144 pF
     - BVD element
     - Limit
   * - good pulses of five
     - 5 / 5 / 5
     - 5 / 5 / 5
     - 5 / 5 / 5
     - 5
   * - residual after calibration
     - 1.72 / 2.69 / 2.01 %
     - 0.04 / 1.16 / 0.45 %
     - 3.42 / 1.35 / 0.23 %
     - 8 %
   * - ``tx`` from ground between pulses
     - 0.03 / 0.03 / 0.04 mV
     - 0.03 mV
     - 0.02 mV
     - 0.03 mV
   * - ``lout`` or ``tx`` below -0.3 V
     - 0.00 / 0.00 / 0.00 ns
     - 0 ns
     - 0 ns
     - 0 ns
   * - ``lin`` beyond a rail, outside the read
     - 0.51 / 0.83 / 0.35 ns
     - 0.54 / 0.87 / 0.38 ns
     - 0.22 / 0.69 / 0.09 ns
     - 2 ns
   * - ``lout`` where M3 turns on, over the corners
     - 0.20 to 0.22 V
     - 0.27 to 0.29 V
     - 0.23 to 0.26 V
     - -0.3 to 0.5 V

Zero sense. ``zero_sense`` alone, in its own bench with ``lout`` falling through ground at 0.21 and 0.07 V/ns (the fastest and slowest falls at code 6 over ±20 % of L and C) and its next stages as loads:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - threshold on ``lout`` (0.01 V/ns)
     - 0.569 V
     - 0.569 V
     - 0.555 V
     - 0.577 V
   * - threshold over ten mismatch samples at tt
     - 0.553 to 0.580 V
     - 0.553 to 0.580 V
     - 
     - 0.4 to 0.7 V
   * - ``lout`` as ``zero_b`` falls, 0.21 V/ns
     - 0.342 V
     - 0.342 V
     - 0.322 V
     - 0.348 V
   * - ``lout`` as ``zero_b`` falls, 0.07 V/ns
     - 0.455 V
     - 0.455 V
     - 0.432 V
     - 0.468 V
   * - false armings over five enables
     - 0
     - 0
     - 0
     - 0
   * - ``cross`` above vdd and below ground
     - 7.17 mV, -0.01 V
     - 7.17 mV, -0.01 V
     - 11.52 mV, -0.02 V
     - 7.88 mV, -0.01 V

At tt the sign-off run on 4c7d840 printed a delay from the threshold to ``zero_b`` of 1.08 ns at 0.21 V/ns and 1.63 ns at 0.07 V/ns, a static arming level of 0.88 V, a battery current of 20.2 uA while enabled (from clock k-2 to E) and 0.79 nA 700 ns after ``en`` falls.

Energy of the logic. The sequencer draws nothing in the simulations above, because it runs as RTL. The flow's power report (OpenSTA on the routed netlist at the typical Liberty corner, with the activity of a gate-level simulation of pulses 25 clocks apart) estimates 149.8 pJ a pulse (``flow`` bench, same run), which would raise the energy at tt from 1.773 to 1.923 nJ, or from 0.309 to 0.335·C·Vpk². This is an estimate and no row holds it.

.. figure:: fire_tt.png

   ``tx``, ``lin`` and the inductor current of the fire bench at tt on the extracted core (``make pulse``).

Model
-----

A lossy LC model (``jesper/model.py``) solves each phase in closed form: the charge as a series RL from the battery, the transfer as an underdamped series RLC into the load, and the recycle as the same RL with the current reversed. The transfer ends where ``lout`` falls back through ``zero_sense``'s threshold. M3 turns on after the sense delay, the sequencer sees the crossing after its own delay on the next falling clock edge and ends the transfer on the rising edge after it, and the current runs round M2 and M3 meanwhile. Between the phases the body diodes of M1 and M2 carry the current while neither switch is on, and ``tx`` is clamped a diode below ground. After the release, ``lin`` rings with the inductor on its own capacitance between the same two diode clamps, and the comparator reads it at the strobe delay against its threshold. M6 then holds ``lin`` through its resistance, and the current that is left when the next charge starts, at the bench's spacing, starts that pulse. The model runs the sequencer's search over the first pulses and gives the peak, the residual and the energy of the calibrated pulse. Its energy adds the battery and vdd energy of every block over one pulse and its idle clocks, from a block run.

Its parameters come from block runs at the same corner, in the ``model`` bench: the on-resistance of M1 to M4 at 15 mA and of M6 at 1 mA with their own drivers, the body-diode drops, the capacitance of ``lin``, the delays of every driver from the sequencer's edge to the switch's gate, the step of the delay cell, the strobe delay after the release and the damping delay after the strobe, the comparator's threshold on ``lin`` (reference and offset together) and its sign, ``zero_sense``'s threshold and its delays to M3's gate and to the sequencer (from where ``lout`` stands as M3 turns on at falls of 0.21 and 0.07 V/ns), and the energy of the blocks over one pulse. The same bench fires one transistor pulse at code 6 and compares the peaks.

The lowest and highest peaks of the two tolerance rows are taken over the inductor (±20 %) and the load (96 to 144 pF) at the corner's own battery. At every corner the lowest falls at 32.4 uH and 144 pF and the highest at 21.6 uH and 96 pF. These rows are the project's own.

.. list-table::
   :header-rows: 1

   * - Figure (model bench, ``make signoff`` on 4c7d840)
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - peak of the first pulse, model
     - 6.631 V
     - 5.968 V
     - 7.289 V
     - 
   * - peak of the first pulse, transistors
     - 6.615 V
     - 5.953 V
     - 7.273 V
     - 
   * - peak error (``model_agreement``)
     - 0.25 %
     - 0.25 %
     - 0.22 %
     - 5 %
   * - Ipk, model and transistors
     - 14.85 and 14.91 mA
     - 13.37 and 13.42 mA
     - 16.32 and 16.40 mA
     - 
   * - calibrated residual, model (``model_residual``)
     - 1.21 %
     - 0.11 %
     - 0.75 %
     - 8 %
   * - calibrated trim, model
     - 0101
     - 0110
     - 0101
     - 
   * - current carried into the calibrated pulse, model
     - 0.76 mA
     - 0.59 mA
     - 0.78 mA
     - 
   * - lowest calibrated peak, inductor and load ±20 % (``model_peak_low``)
     - 5.93 V
     - 5.36 V
     - 6.51 V
     - at least 4.0 V
   * - highest calibrated peak, inductor and load ±20 % (``model_peak_high``)
     - 8.28 V
     - 7.42 V
     - 9.05 V
     - 10.0 V
   * - energy over C·Vpk², model
     - 0.302
     - 0.300
     - 0.307
     - 
   * - on-resistance of M1, M2, M3, M4
     - 2.74, 2.71, 2.71, 1.60 ohm
     - 2.90, 2.75, 2.76, 1.73 ohm
     - 2.72, 2.81, 2.81, 1.58 ohm
     - 
   * - on-resistance of M6 at 1 mA
     - 164.5 ohm
     - 169.8 ohm
     - 169.2 ohm
     - 
   * - capacitance of ``lin`` at 0.9·vbat
     - 3.32 pF
     - 3.34 pF
     - 3.30 pF
     - 
   * - M1 on and off delay, charge
     - 1.76 and 2.09 ns
     - 2.09 and 2.57 ns
     - 1.65 and 1.88 ns
     - 
   * - M1 release after the recycle command
     - 7.65 ns
     - 9.11 ns
     - 6.70 ns
     - 
   * - step of the delay cell (5 ns bit)
     - 4.80 ns
     - 6.73 ns
     - 3.41 ns
     - 
   * - strobe after the release, and M6 after the strobe
     - 8.59 and 2.70 ns
     - 10.92 and 3.28 ns
     - 6.60 and 2.38 ns
     - 
   * - comparator threshold on ``lin``, and its offset from ``vref``
     - 3235.2 mV, -5.4 mV
     - 2911.2 mV, -5.2 mV
     - 3559.2 mV, -5.9 mV
     - 
   * - ``zero_sense`` threshold, and its delays to M3 and to the sequencer
     - 519 mV, 1.75 and 3.70 ns
     - 494 mV, 1.84 and 4.73 ns
     - 536 mV, 1.75 and 3.00 ns
     - 
   * - transfer, model
     - 10 clocks
     - 10 clocks
     - 10 clocks
     - 
   * - energy of the blocks over one pulse and 25 clocks
     - 360 pJ
     - 269 pJ
     - 471 pJ
     - 

The threshold of ``zero_sense`` in the model bench is solved from two slopes with M3's driver in the loop, so it reads 40 to 60 mV lower than the static threshold of the cell's own bench, which the ramp of 0.01 V/ns crosses with the comparator alone.

.. figure:: pulse_model.png

   The fifth pulse at code 6 and tt: the transistors (fire run of ``make sweep``, extracted core) and the model with its own calibrated trim, from the start of charge.

In the model bench of ``make signoff`` on 4c7d840, the model's pulse took 3.8 to 4.8 ms of one core and the transistor pulse of the same bench 99 to 105 s, beside the bench's four block runs, about 20,000 times longer (``model_pulse_ms`` and ``transistor_pulse_s``). The model's residual differs from the transistors' at each corner (1.21 % against 0.40 % at tt) because the two searches part where a bit is read near the comparator's threshold, and the model's static threshold leaves out the comparator's behaviour with a moving input. No row compares residuals.

Sweeps
~~~~~~

``make sweep`` runs the model bench at each corner, then the model over the inductor (21.6, 27 and 32.4 uH, with the same Q), the load (96, 120 and 144 pF) and the battery (3.24, 3.6 and 3.96 V) at codes 2 to 6, 405 points in all, and writes ``doc/model_sweep.csv``. Every point at code 6 is held to the specification's rows (the peak row at 120 pF alone), and every point at any code to the residual limit of 8 %.

.. figure:: sweep.png

   Range of the calibrated peak, and the worst residual, over the tolerances at each code and corner (model, ``make sweep``).

Of the 405 points, 29 miss a row (``make sweep`` on 4c7d840), every one on the residual at a low code: seven at code 2 and tt, eleven at code 3 and ss_cold, nine at code 2 and two at code 4 at ff_hot, with 8.07 to 12.69 %. There Ipk is a third to two thirds of its value at code 6, so each nanosecond of recycle error and each part of the current carried from the pulse before costs more of the percentage, while the trim steps stay the same. No point at code 6 misses. There the calibrated peak spans 5.33 to 9.14 V over every point and 5.73 to 8.30 V at 120 pF, the worst residual is 6.03 % and the worst energy 0.41·C·Vpk². Because the transfer ends at the crossing, ``tx`` is never clamped below ground in the model, and the charge left on ``tx`` when M3 turns on is at most 0.012 nJ at 144 pF or 32.4 uH (``dumped_nj``), against 0.17 nJ with the fixed transfer of 9 clocks.

The same target fired five pulses on the transistors at tt (extracted core, ``doc/model_transistors.csv``), at codes 2, 4 and 6 on 120 pF 25 clocks apart and at code 6 on 96 pF 24 clocks apart and on 144 pF 25 clocks apart, each beside the model at the same load and spacing:

.. list-table::
   :header-rows: 1

   * - Code and load
     - Peak, transistors
     - Peak, model
     - Residual, transistors
     - Residual, model
     - Energy, transistors
     - Energy, model
   * - 2, 120 pF
     - 2.50 V
     - 2.42 V
     - 1.99 %
     - 7.10 %
     - 0.685
     - 0.716
   * - 4, 120 pF
     - 4.68 V
     - 4.64 V
     - 7.71 %
     - 4.83 %
     - 0.345
     - 0.352
   * - 6, 120 pF
     - 6.92 V
     - 6.92 V
     - 0.49 %
     - 1.21 %
     - 0.300
     - 0.302
   * - 6, 96 pF
     - 7.76 V
     - 7.69 V
     - 1.64 %
     - 2.14 %
     - 0.288
     - 0.311
   * - 6, 144 pF
     - 6.35 V
     - 6.38 V
     - 0.11 %
     - 0.25 %
     - 0.312
     - 0.297

The energy ratios are taken over each run's own load. At code 2 the pulse is below the 4 V of a good pulse by design, so the fire measurement counts no good pulse there. The model reads 3.4 % low at code 2, where the delays of the drivers are a larger part of the 40 ns charge. At code 4 the transistors' search ended 7.71 % off, close to the residual limit, which holds at code 6 only.

.. figure:: peak_energy_code.png

   Calibrated peak and energy against code at tt, model and transistors (``make sweep``).

Logic
-----

The sequencer goes through the kit's stock OpenROAD flow (sky130hd) in the ``flow`` bench (``flow/run.py``, ``make flow``): synthesis with Yosys's slang front end, floorplan, placement, clock tree, timing repair after the tree at both corners and detailed routing. The SDC clocks ``clk`` at 50 MHz with a 5 % early and late derate, and times the outputs ``m1_rec`` and ``strobe``, which also come from registers on the falling edge, as half-cycle paths, and the comparator's decision as an input taken on the falling edge. The asynchronous inputs, the crossing among them, meet synchronisers or falling-edge first stages and are bounded only by a 5 ns maximum delay.

.. list-table::
   :header-rows: 1

   * - Figure (``flow`` bench, the sign-off run of ``.ci/run`` on 115f2c0)
     - Value
     - Limit
   * - standard cells, fill and tap cells left out
     - 448
     - 
   * - cell area
     - 4,486 um²
     - 
   * - worst setup slack, slow and fast corners
     - 1.659 ns
     - 0
   * - worst hold slack, slow and fast corners
     - 0.121 ns
     - 0
   * - detailed-route DRC violations
     - 0
     - 0
   * - energy a pulse at tt, estimate
     - 149.8 pJ
     - 
   * - power while enabled and idle, estimate
     - 76.1 uW
     - 
   * - power while disabled, estimate
     - 76.1 uW
     - 

The energy is OpenSTA's power report on the routed netlist at the typical Liberty corner, with the activity of a gate-level simulation of four pulses at code 6 after calibration, 500 ns apart, times 500 ns. The idle and disabled powers come the same way from 2 us windows of the same simulation with ``ready`` high and no fire, and with ``enable`` low. Every flop but the input synchronisers runs from one sky130_fd_sc_hd__dlclkp_1 clock gate, which opens for a pulse and for every change of state, so in those windows only the synchronisers and the clock tree up to the gate switch. The clock tree is built with ``-no_insertion_delay``, because the stock settings put six delay buffers on the always-running branch and more than doubled the idle power. The flow extracts one nominal parasitic file and times both corners on it. It stops at the final report, so no GDS of the logic is written and no DRC of the logic's layout is run.

The self-checking testbench (``tests/logic/tb_sequencer.sv``) checks the phase table at every clock and the search at codes 0 to 7, with a behavioural ``zero_sense`` that reports each load's crossing 1.5 to 7.25 ns late (transfers of 9 to 12 clocks, and the limit with no report) and a comparator that answers from the sign of the residual of a lossy LC model of the transfer it was given, with the freewheel to the end of the transfer. It fires strobes 24 and 25 clocks apart at several clock phases and checks each against ``ready``. It also halts pulses in a charge, a transfer and a recycle, raises ``overload`` while idle, in a halt and in a transfer, runs transfers with no crossing, checks that ``beat`` toggles at every clock of a pulse and rests low between pulses, counts no gated-clock edge while idle or disabled, and compares the gated sequencer with one whose gate is held open. A reset test fails on any unknown output, ``period`` and ``fault`` among them (``logic`` bench, 3,303,367 checks with 0 failures, and 0 unknown outputs).

Layout
------

The switch core (M1 to M6, their drivers, the bootstrap and the floating latch) is drawn by one Magic script from the kit's device generators and is 223.3 by 182.3 um (40,708 um²). M1 sits in an n-well at vbat inside an n+ ring to vbat and a p+ ring to ground. M2, M3, M5 and M6 sit in the substrate inside a p+ ring and an n-well collector ring to vbat. M4 and the floating NMOS share an isolated p-well at ``lout`` on deep n-well. The floating PMOS and the bootstrap diode sit in an n-well at ``boot`` with an n+ tap ring all round it, in a corner of their own behind a p+ ring and a collector ring, 45 um from the island's deep n-well and 24 to 38 um from M2, M3 and M5 (the distances are in ``doc/design_notes.rst``), so the junctions that conduct when ``lin`` or ``lout`` dip below ground are far from the diode's anode at the battery. The deep n-wells of the set and clear cascodes are tied to ``boot``, which stays above their sources. The ten MIM units of the bootstrap capacitor lie over no device. Each power strap is below 0.1 ohm. The core passes DRC (KLayout and Magic), LVS and extraction in ``signoff/switch_core.toml``, and every whole-pulser figure above is simulated on its extraction.

.. figure:: switch_core_layout.png

   The drawn switch core (``make plot``).

Unmet
-----

Devices beyond their kit rating at ff_hot (rows ``ratings`` and ``ratings_short``, and the count that every protection bench prints): 90. They are the fifteen sky130_fd_sc_hd__buf_2 that stand in the simulations for the sequencer's drivers, ``beat`` among them, and its receivers of the comparator's decision, the crossing, ``halt`` and ``overload``, six devices each. The specification's logic supply reaches 1.98 V, above the kit's 1.95 V for 1.8 V devices, and every one of these devices sees the whole rail while it is off. The sequencer's own cells share that supply. No device of the analog blocks is a 1.8 V device, and the count is 0 at tt and ss_cold. The three changes tried and their counts are recorded in ``doc/records/``. The rows are met only with a logic supply held at or below 1.95 V. The bandgap rows of the calibrated-amplitude mode (``bandgap_start`` and ``bandgap_stability``) are pending as not built.

Known limits
------------

The threshold of ``zero_sense`` is a share of the battery mixed with a diode voltage, so it moves by about 0.13 V for each volt of the battery at tt, and over crossed corners outside CI it spanned 0.49 to 0.65 V. On code-2 pulses, whose ``lout`` falls at about 0.025 V/ns, M3 turns on with ``lout`` near 0.5 V. Nothing is dumped either way, because M4 still joins ``tx`` to ``lout`` when M3 turns on.

In a pulse with no whole clock of recycle, which only search pulses at codes 2 to 4 have, the reversed current leaves through M1's body diode until M4's keep falls, and then through M6, so its energy is not returned.

The energy at code 2 is about 0.6·C·Vpk², because the drivers cost the same at every code while the pulse is small.

The search pulses take ``lin`` beyond a rail outside the 10 ns read for longer than the calibrated pulse does. In a too-short trial ``lin`` is clamped above the battery by M1's body diode. In a too-long trial the recycle leaves current flowing toward ``lout`` at M1's release, and ``lin`` falls onto M2's drain junction, which carries that current into the substrate until M6 closes. At ss_cold either lasts several nanoseconds. The fire and stress rows judge only the calibrated pulse, and the protection rows only the span from the strobe of the pulse that meets the fault to the next fire, so no run of the project's gives a figure for the search pulses.

A clock that stops for longer than the freewheel (about 30 us) and then runs again lets the sequencer finish the pulse it was in, from the clock where it stopped, with the inductor empty.

The model still starts a recycle after a transfer that reaches the 12-clock limit, which the circuit now ends with the abnormal end and ``fault``. No point of the model's sweeps comes near the limit (the longest half-sine there is about 217 ns), and the protection is judged on the transistors alone.

The design has no feedback amplifier and no self-biased block. The reference is a resistive divider, the comparators are a clocked latch and a common-gate stage biased from a resistor, and the delay cells are biased from resistors, so no stability or start-up row applies.
