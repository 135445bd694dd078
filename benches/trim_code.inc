* trim code for this corner's passives, from the kit's rppd sheet resistance and cmim capacitance
* per area. The constant 0.9952 puts the code's continuous value where the 27 C trim search crosses
* the nominal time constant, fitted over typ, slow and fast (6.51, 0.76 and 14.25); the trim bench
* prints its own pick beside this one.
.param trim_ratio={rsh_rppd/260 * cap_carea/1.5e-15}
.param code={max(0, min(15, floor((0.9952/trim_ratio - 0.80)/0.03 + 0.5)))}
.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)} b2={floor(code/4) - 2*floor(code/8)} b3={floor(code/8)}
