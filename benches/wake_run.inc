.include macro_rig.inc

* every node tied to ground by 1 Gohm, as in the core rig; the macro rig's 1 Tohm serves the
* power-down figure
.option rshunt=1e9

.param period=6.25n step=1.26u

* pd falls at the time the deck gives as release
vpd pd_s 0 pwl(0 {vdd} {release} {vdd} {release + 50p} 0)

* zero input, then right after the 64 codes that follow valid a step to +0.5 FS that checks
* the code pins' order and polarity
vinp inp_s 0 pwl(0 0.6 {step} 0.6 {step+1n} 0.8)
vinn inn_s 0 pwl(0 0.6 {step} 0.6 {step+1n} 0.4)

.save v(code0) v(code1) v(code2) v(valid)
.tran 0.78125n 1.865u

.control
* XSPICE devices would cut trtol to 1, so the sequencer's d_cosim keeps the project's 20
set xtrtol=20
run
linearize v(code0) v(code1) v(code2) v(valid)
wrdata pins.txt v(code0) v(code1) v(code2) v(valid)
.endc
.end
