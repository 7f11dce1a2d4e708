Ratings at ff_hot, first change
===============================

Commit 5a48b21 moved every device of the IP's own blocks off the 1.8 V devices: the level shifters lost their input inverter, the delay cell moved into the battery domain and joins ``m1`` itself, the and2b of the strobe was removed, and the comparator's output became two thick-oxide stages. The stress run on the schematic (``signoff sim``) counted 0 devices beyond their rating at tt and ss_cold, and 66 at ff_hot, down from 111. The 66 are the eleven sky130_fd_sc_hd__buf_2 that stand for the sequencer's drivers and its receiver of the comparator decision, each of whose 1.8 V devices sees the whole 1.98 V logic supply of ff_hot while it is off, above the kit's 1.95 V.
