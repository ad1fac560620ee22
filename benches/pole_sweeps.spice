* closed-loop sweeps of the circuit and of the scaled bench

* Sweep the circuit as the probe check left it
set pole_tag = circuit
.include pole_responses.spice

* Keep the operating point to compare after each change below
op
let level = v(outp)
set pole_outp = "$&level"
let level = v(outn)
set pole_outn = "$&level"
let level = v(o1p)
set pole_o1p = "$&level"
let level = v(o1n)
set pole_o1n = "$&level"
let level = v(topp)
set pole_topp = "$&level"
let level = v(topn)
set pole_topn = "$&level"

* Sweep with the bench's DC equivalents at twice, then three times, their values
* Their poles then move lower while the circuit's stay, which tells the two apart. Two factors keep
* a bench pole that lands on another's place from passing for a circuit pole. Larger factors let
* junction leakage at 125 C move the top plates and the held switch gates: ten times moved the top
* plates by 8.8 mV and a flip switch's gate by 0.3 V at ss_hot.
set pole_scale = 2
set pole_tag = double
.include pole_scaling.spice
set pole_scale = 1.5
set pole_tag = triple
.include pole_scaling.spice
