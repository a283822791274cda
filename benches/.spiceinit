* ----------------------------------------------------------------------------
* .spiceinit: ngspice settings for the benches
* ----------------------------------------------------------------------------
set ngbehavior=hsa
set num_threads=1
set ng_nomodcheck
