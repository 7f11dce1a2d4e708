Ratings at ff_hot, second change
================================

Commit c648942 strengthened the delay cell's hold while vdd is absent (a wider ramp pull-up and a hold device shortened from 10 to 2 um). The stress run on the schematic (``signoff sim``) still counted 66 devices beyond their rating at ff_hot, the same standard-cell buffers, and 0 at tt and ss_cold.
