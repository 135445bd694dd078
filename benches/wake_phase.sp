wake_phase: power-down release at a chosen time, then codes at zero input and at +0.5 FS
.include ../spice/oriel.spice
.include ../spice/oriel_core.spice
.include ../spice/flash.spice
.include ../build/logic/oriel_ctrl.spice

* pd falls at the time given as release (the fifth rising clock edge is at period/8 + 4*period)
.include wake_run.inc
