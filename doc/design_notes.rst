Design notes
============

Each design failure met while building lapwing-hold is kept here with its cause and its fix. Figures
come from schematic simulations in ngspice 45 with the kit's models, at the corner named.

Switches and clocks
-------------------

Gate booster level
   With a 0.7 pF boost capacitor the top-plate booster reached only 4.8% under vcm + vdd at
   ff_cold. About 35 fF of switch gates and parasitics take their charge from the boost capacitor.
   The capacitor is now 1 pF, and the level is 3 to 4% low at every corner.

Bottom plate below vss
   The boost capacitor's bottom plate went 0.3 V below vss at turn-on and 0.15 V below at turn-off,
   which put about 175 mV over vdd across devices at ff_cold. At turn-on the gate charge was drawn
   through the floating bottom plate, and at turn-off the gate discharge pulled the whole capacitor
   down. The bottom-plate switch now gets a delayed clock and is 8 um wide, the discharge path is
   1.5 um with a 3 um cascode, the pass PMOS is 2.5 um, and the pass-gate pull-up is stronger than
   its keeper. The dip is now 22 to 33 mV.

Delay inverter overshoot
   A long-channel delay inverter overshot by 0.22 V from the Miller kick into its weak output.
   Minimum-length inverters replaced it.

Pre-lift of the cascode source
   A PMOS that lifted the discharge cascode's source early coupled that node above vdd. It was
   removed.

Benches
-------

Time step
   The first settle run had a 10 ps print step, which ngspice also takes as its largest time step,
   and it needed 30 s for each 100 ns period. A step of 0.2 to 1 ns, with the source edges as
   breakpoints, runs ten times faster. The held values at the read times agree with the 10 ps run
   within 25 uV.

Operating point of the hold phase
   Holding the summing nodes at their transient levels left the OTA open loop at DC, because its
   only feedback in hold is capacitive. The operating point then sat on a rail. Each capacitive loop
   of the hold phase (sampling capacitors, both CMFB sense networks) now has a noiseless 10 GOhm
   divider that closes it at DC and reproduces the transient's levels. Its corners lie below 20 Hz.

Latched operating point of the open-loop bench
   With unity DC feedback from each output to the opposite input, the open-loop gain bench found a
   second operating point with both outputs at vss and the input pair off. A divider from each
   output to vcm now keeps the input common mode near vcm, with node sets at 0.9 V.
