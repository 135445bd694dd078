* trim code for this corner's passives, from the kit's rppd sheet resistance and cmim capacitance
* per area. With integ1 extracted the 27 C search crosses the nominal time constant at codes 6.32,
* 1.29 and 14.15 at typ, slow and fast; 0.9905 lies inside the range (0.986 to 0.995) that rounds
* all three to the search's pick. The trim bench prints its own pick beside this one.
.param trim_ratio={rsh_rppd/260 * cap_carea/1.5e-15}
.param code={max(0, min(15, floor((0.9905/trim_ratio - 0.80)/0.03 + 0.5)))}
.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)} b2={floor(code/4) - 2*floor(code/8)} b3={floor(code/8)}
