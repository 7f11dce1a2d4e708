Ratings at ff_hot, third change
===============================

On a copy of commit 5e53d30, not kept, each of the eleven port buffers was rebuilt as two inverters of g5v0d10v5 devices on vdd. The stress run at ff_hot (``signoff sim``) then counted 0 devices beyond their rating. The change was not kept, because the sequencer itself is synthesised into sky130_fd_sc_hd cells on the same 1.98 V supply, and the kit here has no thick-oxide standard-cell library. Those cells run as RTL in every bench, so the change would only take the over-rated devices out of the simulated netlist while they stay on 1.98 V in silicon. The specification's logic supply reaches 1.98 V, above the kit's 1.95 V for its 1.8 V devices, so no design on that supply meets the row at ff_hot.
