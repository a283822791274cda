* ---------------------------------------------------------------------------
* models_missing_include.spice: a tt section that includes a missing file
* ---------------------------------------------------------------------------

.lib tt
.param corner_factor=1
.include models_missing.spice
.endl tt
