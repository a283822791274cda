* ---------------------------------------------------------------------------
* cell_kit_varactor.spice: a kit varactor in upper case, which the screen cannot judge
* ---------------------------------------------------------------------------

.subckt cell_kit_varactor A B VSS
XC1 A B VSS SKY130_FD_PR__CAP_VAR_LVT W=1 L=1 VM=1
.ends
