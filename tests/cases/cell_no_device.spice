* ---------------------------------------------------------------------------
* cell_no_device.spice: a hand-written cell without devices
* ---------------------------------------------------------------------------

.subckt cell_no_device A B
.ends
