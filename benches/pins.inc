* supplies, and the reference through its source resistance with its decoupling capacitor
* behind the package's series resistance and the pad's capacitance on the pin. With the 100 pF
* straight on the pin, Newton failed at vref once a step had been cut, because the cut raises
* that capacitor's companion conductance far above every other entry.
vsa vdda 0 {vdd}
vsd vddd 0 {vdd}
vref vref_s 0 0.6
rref vref_s vref 50
rdec vref vdec 2
cdec vdec 0 100p
cpad vref 0 2p

* clock with 50 ps edges, first rise at period/8, into the pin's wire and pad capacitance
vclk clk_s 0 pulse(0 {vdd} {period/8-25p} 50p 50p {period/2-50p} {period})
rclk clk_s clk 50
cclk clk 0 50f

* input source resistance
rinp inp_s inp 50
rinn inn_s inn 50

* trim code for this corner's passives
.include trim_code.inc
vt0 trim0 0 {b0*vdd}
vt1 trim1 0 {b1*vdd}
vt2 trim2 0 {b2*vdd}
vt3 trim3 0 {b3*vdd}
