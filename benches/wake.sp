wake: power-down release to valid, then codes at zero input and at +0.5 FS
.include ../spice/oriel.spice
.include ../spice/oriel_core.spice
.include ../spice/flash.spice
.include ctrl_cosim.inc

* pd falls a quarter period after the fifth rising clock edge, mid-way through the high phase
.param release={6.25n/8 + 4*6.25n + 6.25n/4}
.include wake_run.inc
