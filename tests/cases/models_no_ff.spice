* ---------------------------------------------------------------------------
* models_no_ff.spice: a model library with a tt section only
* ---------------------------------------------------------------------------

.lib tt
.param corner_factor=1
.endl tt
