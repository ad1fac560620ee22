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

Stress inside the whole circuit
   Alone, the switch cells read 2.043 V across a device at ff_cold. Inside the whole circuit they
   take their clocks from the clock driver, and the outputs move at the start of hold, so the
   stress benches ``stress_sine`` and ``stress_settle`` measure VGS, VGD and VDS of every device of
   the switch cells and of every switch that they drive, against the supply at the same instant.
   A device counts as boosted when a terminal sits on a bootstrapped gate, a boost capacitor's top
   plate or a pass gate, or when its gate is driven by one of them. The sine and settle benches take
   steps of up to 0.5 ns under the trapezoidal rule, which ring on clock edges of about 50 ps, so
   the stress benches repeat their stimuli with Gear integration and steps of at most 10 ps after
   a lead-in of 0.3 us. On the first whole circuit the largest excess over the supply at ff_cold
   was 95 mV, on the top booster's Xstart 2.17 ns into the period, where the boost capacitor's
   bottom plate fell to -101 mV (``make stress-circuit`` on commit c26f04f, schematic).

Bottom plate released before the gate is up
   In the circuit at ff_cold the booster's delayed clock released the bottom plate before the gate
   had risen far enough to turn on Xlift, so the gate charge pulled the plate below vss. A
   minimum-width Xlaten delayed the release and brought the excess on boosted devices down to
   27 mV, but it lightened clkd, and the fast rise of clkb at turn-off then kicked clkd to 110 mV
   over the supply (``stress_settle`` at ff_cold on commit 4795460 with Xlaten at 0.42 um and the
   bottom-plate switch at 8 um). Xlaten is back at 1 um, and the bottom-plate switch is 12 um
   instead. The wider switch holds the plate harder, and its gate load slows its own release. The
   top booster's plate now falls to -56 mV. The smallest bootstrapped VGS at ss_cold falls from
   1.43 to 1.41 V, because the wider devices load the boost capacitor.

Output short released with the top plates
   At the start of hold the next stage's switch and the flip switches draw charge from the
   outputs as they turn on, which drops the output common mode by about 200 mV while the output
   short's gate is still boosted. Moving the short's gate to the top-plate booster, which falls at
   47 ns, removed that stress, but it left the outputs free for 3 ns while the first stage stays
   shorted, and the second stage's mismatch then drove them apart. Over 10 seeds of the settle
   bench at tt, the largest \|outp - outn\| before the hold rose from 0.6 to 4.6 mV to 2.4 to
   26.5 mV (schematic, on the design of commit 4795460 with and without the move). The short
   therefore stays on its own booster. With the slower clock edges below, its largest VGS at
   ff_cold is 1.971 V, 14 mV under the supply at that instant.

Clock edges into the switch cells
   An inverter whose input moves fast overshoots its own rail through its gate-to-drain
   capacitance, and at ff_cold the clock driver's buffers gave edges of 50 to 80 ps, which kicked
   the cells' inverted clocks and their pass gates by 50 to 100 mV. The buffers into c_in, c_flip,
   c_short and c_zero are now a quarter of their width. c_top rises slowly but still falls fast,
   because its fall sets the sampling instant. The pass gate's holdoff PMOS is 2 um, so the clock
   edge that reaches it through Xstart lifts it less, and each cell's Xinvn is minimum, so clkb
   falls slowly and kicks the discharge cascode's source little. The largest excess on a boosted
   device is now 27 mV, on the top booster's Xstart at the start of track (``make
   stress-circuit`` on commit 4795460, schematic).

Overshoot of the plain inverters
   What is left over the supply is the cells' own inverters. The largest excess on any device is
   94 mV, on the top booster's delay inverter 47.1 ns into the period, where the fast rise of clkb
   that starts the gate discharge at the sampling instant kicks clkd. Slowing that edge would move
   the sampling instant and raise the sine bench's held error, and every inverter still
   overshoots on the edge at its own input, so the cells alone read 2.032 V (``make stress`` on
   commit 4795460). The item stays open in ``signoff/pending``.

OTA, CMFB and bias
------------------

Common-mode latch at start-up
   With the summing nodes floating, the outputs fell to vss and starved the first stage. The
   output common mode couples through Cs into the input common mode, and the tail, with about
   0.2 V across it, has a low output resistance. The full circuit resets the summing nodes and
   shorts the outputs in track, which removes the latched state. The open-loop benches start
   their operating point near the hold levels for the same reason.

Positive common-mode path seen at the first-stage probe
   The loop probed at ctl1 starts near 180 degrees at low frequency. With ctl1 broken, the path
   from the outputs through Cs to the input common mode, the tail and the first-stage outputs has
   a gain of about 30, so the broken loop is unstable on its own and the closed ctl1 loop
   stabilises it. The loop bench takes the margin at the unity crossing with the phase referred to
   -180 degrees, and says when the low-frequency phase is near 180 degrees.

Gain margin of the Ahuja pair
   The first cut's differential loop had only 5.8 to 6.7 dB of gain margin, from the loop bench
   on the schematic in the review of the first whole circuit. Above the Ahuja zero
   the loop gain stopped falling and sat near beta gm1/(gm_c + gmbs), about -5 dB, until its
   phase passed -180 degrees at 430 to 630 MHz. A wider cascode at L = 0.35 um had raised it
   from 3 dB. The redesigned core splits Cc and runs the pair at a lower gm against the cascode's,
   so the shelf sits lower. A pair of 36 um instead of 41.6 um gave only 0.4 dB more on the
   extracted core, on a working tree that was not committed, and was not kept. The whole sign-off
   run on commit 71d4b63 reads 10.1 to 11.3 dB over the five corners on the extracted core, against
   the goal of 10 dB.

Output common mode of the first cut
   The second-stage load replica was 1.5 um wide at 10 uA, and with mismatch the output common
   mode ended up to 31 mV from vcm in 3 of 10 seeds at tt. The lead-in check stopped those runs.
   The replicas of the second-stage load and of the second stage then carried 60 uA with six times
   the area, and so did the PMOS master, which left 1 of 10 seeds at 13.2 mV. The replica width was
   trimmed twice for a nominal common mode within 1 mV of vcm. The bias network then drew about
   230 uA, over the plan's 80 uA, and the sine bench at tt read 2.13 mW in all (schematic, from the
   whole signoff run on commit 2755fd5).

Output common mode of the redesigned core
   A Castello network has no loop gain on an error of its reference levels, so the output common
   mode ends where each control node meets what its devices need, and any error of a replica
   appears one for one at the output. On the first cut the seeds that failed were at the corners
   where the nominal level was centred, so their error was mismatch between the core and the bias
   network. The tail's accuracy set the loads' need against the PMOS master, and the o1 level
   followed it into the drivers. Three attempts on the redesigned core, all from the schematic.
   The first two were runs on working trees that were not committed.

   1. The sinks' reference taken from a copy gated by the first stage's outputs. The copy moved
      with the o1 level at the hot corners, and the output common mode ended 17 mV below vcm at
      ff_hot without mismatch.
   2. An error amplifier inside the output CMFB path. Its own systematic offset left the output
      common mode 14 mV from vcm at tt, and it added a third common-mode loop.
   3. The PMOS master taken from a replica of half the first stage, its tail on the core's tail
      gate and its input device at vcm, and the sinks' gate from a copy of the drivers at the o1
      level. The loads then get the gate voltage for the tail current as it is. An estimate from
      sensitivities put the remaining spread near 2 mV rms, with the replica's tail and the core's
      tail the largest terms. Ten seeds of the offset bench on commit 4d4d915 read 1.9 to 6.7 mV
      at tt, 6.7 to 11.6 mV at ss_cold and -2.6 to 1.9 mV at ff_hot, against -9.4 to 4.6 mV at tt
      and -12.2 to 3.9 mV at ss_cold with that commit's bias replaced by the earlier one. The copy of the drivers was then trimmed 4 mV up so
      that the corners sit about vcm.

   In the whole sign-off run on commit 1fba9a1, with the core extracted, the 100 seeded ripple
   and offset runs ended -7.6 to
   10.6 mV from vcm, and one offset seed at ss_cold stopped at the lead-in check. A further trim of
   1.5 mV, which centres the extremes of the ss_cold and ff_hot seeds, gives -9.5 to 9.3 mV on
   commit 71d4b63, so every seed of both rows now passes. The margin to the check is under 1 mV at
   both ends, because the corners alone still spread the level by about 10 mV (ss_cold highest,
   ff_hot lowest). That spread, not mismatch, is what is left to remove.

   The figures in this paragraph come from the sine and loop benches on the schematic, on commit
   4d4d915 and on copies of it with one change each. The replica's tail first shared an 80 uA
   diode with the core's tail. The stiff gate slowed the
   common-mode settling in hold (the loop bench read 85 degrees on the output CMFB loop, against
   74 with a 10 uA diode), and the sine's pull on the output control node, which follows the
   input's phase, then moved ctl2 by 0.155 mV a period at tt and 0.147 at ff_hot, over the
   lead-in check's 0.1. Master widths from 72 to 82 um gave 0.185 to 0.132 at tt, with the output
   common mode from -4.4 to 11.6 mV, so no width met both, and a 5% larger tail current made it
   worse (0.161). The tail gate now comes from a 10 uA diode again (0.098 mV a period at tt), and
   a 200 kOhm poly resistor
   filters the replica's tail gate, because the core's tail kicks vtail at each hold start by an
   amount that follows the signal (0.080 at tt and 0.094 at ff_hot). That is commit 730e7a5.

Common-mode pull of the sine
   In the whole sign-off run on commit 730e7a5, with the extracted core, the sine bench at tt
   stopped at the lead-in check again, with ctl2 moving 0.114 mV a period. The output stage is class A, so at each hold start the driver of the
   rising output pushes more current than the sink of the falling one can take, and the output
   common mode rises by an amount that grows with the held sample's size. Its residue at the end
   of hold is stored by the output CMFB's refresh, so ctl2 carries a pattern of about 2 mV that
   follows the sine's phase. The check compares ctl2 one ripple period apart, where the sine's
   phase differs by 34 degrees, and reads that pattern as drift. The attempts, each from the sine
   bench on the extracted core, on copies of commit 730e7a5 with one change each:

   1. Output CMFB sense capacitors of 400 fF with 200 fF refresh capacitors, so that a third of
      the stored error is refreshed each period instead of half: 0.070 at tt, 0.103 at ss_cold,
      0.039 at ss_hot, 0.025 at ff_cold and 0.095 at ff_hot. Sense and refresh both at 400 fF gave
      0.074 at tt and both at 800 fF gave 0.110. Sense at 300 fF gave 0.087 at tt and 0.106 at
      ss_cold. Sense at 600 fF gave 0.040 at tt, but the first-stage loop had not converged by
      the end of the lead-in at ff_hot.
   2. Refresh of both networks, or of the output network alone, on the track phase, where the
      outputs are shorted: 0.18 to 0.31 at tt and ff_hot, and the output common mode 11 to 12 mV
      from vcm at ss_cold.
   3. The tail gate's diode at 5 uA instead of 10 uA: 0.175 at tt and 0.288 at ff_hot. At 2.5 uA
      the first-stage control node moved 0.103 mV a period at tt.

   At ss_cold the pattern reads 2.0 mV peak to peak with every one of these networks, so the
   refresh ratio does not reach it there. The first attempt is built (commit 1fba9a1), and the
   whole sign-off run on commit 71d4b63 reads 0.102 at ss_cold. The sine bench at ss_cold
   stays on the pending list, and a class-AB output stage or a faster common-mode loop in hold
   would remove the cause.

   The push-pull stage (Push-pull second stage) and the check's averages over whole ripple periods
   (Drift check on a pattern locked to the input) closed it. The sine bench passes its lead-in at
   every corner in the whole sign-off run on commit f477906.

CMFB convergence in the lead-in
   The first-stage control node carries about 0.5 pF of load gates against 50 fF refresh
   capacitors, so the CMFB settles over many periods from an arbitrary start. The first operating
   point of a transient also left the first stage's outputs at a rail, and at ff_hot the output
   control node still moved 0.17 mV a period after the lead-in. Each transient bench now starts
   each control node, through 10 GOhm, at the level its network holds in steady state (the sensed
   common mode plus the difference of its two references), and each summing node at vcm. The
   lead-in is 20 periods, two ripple periods, so that the drift check compares two converged points
   one ripple period apart. The start resistors were later replaced by bench switches that open in
   the first track phase (Start of the lead-in).

Drift check on a pattern locked to the input
   The lead-in check compared each control node at two single samples one ripple period apart.
   On a sine the output CMFB's control nodes carry a pattern that follows the held value's
   square, about 2 mV peak to peak at ss_cold, and the two samples sit 34 degrees of the sine
   apart, so the check read that pattern as drift (0.102 mV a period at ss_cold in the whole
   sign-off run on commit 71d4b63). A push-pull stage does not remove the pattern, because the
   sinks' balancing gate voltage depends on the held value's square in any class-A or push-pull
   stage. The check now takes each control node's slope between two averages over one ripple
   period each, from period 5 to 15 and from period 10 to 20 of the lead-in, and keeps its
   0.1 mV a period and its 10 mV common-mode window. Whole ripple periods cancel the supply
   ripple, the first five periods hold the start's transient, and what is left of the pattern in
   each average is divided by the five periods between the windows. In the check's unit tests a
   2 mV pattern with the ripple and a 4 mV start that loses a third each period reads at most
   0.036 mV a period, and with 0.15 mV a period of drift under it at least 0.114. The lead-in
   stays at 20 periods, and the check prints what it reads for each node.

   With the push-pull second stage the sine bench at ss_cold still stopped at this check
   (schematic, commit 2df5550): ctl1 read 0.0035 mV a period, but ctl2p and ctl2n read 0.135. Each
   sink's gate follows its side's first-stage output, so the two gates carry 7.7 mV peak to peak at
   the sine's own frequency in opposite phase, and windows five periods apart sit half a sine period
   apart. That differential part is set by the differential loop, not by the common-mode loop whose
   convergence the check judges, and the mean of the two gates reads 0.0001 mV a period on the same
   record. The check now reads the output loop's control node as that mean.

Push-pull second stage
   In the whole sign-off run on commit 20afd53 the step at ss_hot settled in 31.3 ns. At each hold
   start the class-A second stage lifted the output common mode by 25 to 28 mV, because the
   falling output had only the sinks' quiescent 0.36 mA, and the common-mode loops brought it back
   with a time constant near 21 ns, which the differential error followed at about -38 dB. Each
   sink now has its own gate and its own copy of the output CMFB network, which senses both
   outputs, and a 200 fF MIM couples the side's first-stage output onto that gate. The sink of
   the falling output then pulls harder as its driver lets go, and the sense capacitors still set
   the whole gate's level, so the output loop keeps a continuous path to the outputs in hold. The
   lead-in check reads the output loop's control node as the mean of the two gates, since each
   gate also carries its side's differential drive.

   1. With 400 fF and the sharing switches as they were, the step at tt took 20.3 ns instead of
      15.2 ns, with a 0.04% overshoot that halved only every 2.4 ns (schematic, commit 7ca2898).
      The refresh capacitors join each gate through the sharing switches in hold, about 7 kOhm
      against 200 fF, and that pole-zero pair now sat in the differential path. Switches four
      times as wide gave 16.7 ns at tt and 18.7 ns at ss_hot, against 32.8 ns at ss_hot with the
      split networks and no push-pull capacitor (schematic copies of commit 7ca2898).
   2. In the whole circuit at every corner (extracted core, commit 61039ef, no mismatch) the
      start-up bench read 4.90 us at ss_cold against 5. The output common mode swung between 1.6
      and 10.2 mV with the supply ripple there, where it swings 0.4 mV without the push-pull
      capacitor. The first-stage outputs follow vdd by design, and the push-pull capacitors put
      that ripple on the sinks' gates, which are referred to vss. The swing was 4.3, 3.3 and
      2.3 mV peak for 400, 300 and 200 fF, while settling at ss_hot read 20.9, 20.3 and 20.6 ns,
      so the wide sharing switches had done most of the work. The capacitor is 200 fF and the
      sharing switches twice the minimum, and start-up reads 0.50 to 1.00 us.

Settling at ss_hot against the 25 ns goal
   With the push-pull stage the step at ss_hot settles in about 30 ns against the project's goal
   of 25 ns (extracted core). The output common mode is back within 3.4 mV by 20 ns, and the
   differential error crosses zero at 21 ns, overshoots by 0.045% at 24 ns and then decays with a
   time constant of about 8 ns. The first-stage CMFB's refresh capacitors (130 fF) join each
   first-stage output through two minimum sharing switches in hold, about 20 kOhm at ss_hot, which
   puts a slow pole-zero pair on the Ahuja node. Default tolerances, reltol 1e-5 with vntol 1e-7
   and abstol 1e-13, and the same under Gear integration read 30.09, 30.04 and 30.05 ns (settle
   bench at ss_hot, commit f477906), so the tail is the circuit's. The attempts:

   1. First-stage sharing switches four times and then twice the minimum: 18.8 and 17.3 ns at
      ss_hot (schematic). The switches' leakage and charge at 125 C then moved the hold phase's
      operating point at ff_hot by 5 to 8 mV from the transient, over the AC decks' 5 mV check,
      and the output common mode moved 11 mV between ss_cold and ss_hot instead of 7. In the
      seeded ripple and offset benches at ss_cold and ss_hot (10 seeds each, with the output
      common mode trimmed as well as these switches allowed) one seed ended the lead-in 10.83 mV
      from vcm, which would fail the supply rejection row.
   2. Switches one and a half times the minimum: 26.0 ns at ss_hot, with a 9.2 mV split between
      ss_cold and ss_hot (copies of the same runs).
   3. Minimum switches and refresh capacitors of 65 fF, half the sense capacitors: 22.0 ns at
      ss_hot and a 7.1 mV split, but the first-stage loop then refreshes a third of its error a
      period instead of half. The ripple bench's lead-in at ss_cold and ff_cold read the output
      loop's control node moving 0.127 and 0.104 mV a period, from a start 40 mV off that takes
      the first hold's shift of the first-stage common mode.

   The first-stage network is built as it was, and the settling goal at ss_hot is open in
   ``signoff/pending`` with its figure. A lead-in of 24 periods would take the third attempt, at
   the cost of every transient bench's time.

Start of the lead-in
   With the push-pull capacitors the transient benches' start took five periods or more to
   settle at the hot corners, and the output loop's control node still drifted by 1 to 2 mV a
   period in the lead-in at ss_hot and ff_hot. The 10 GOhm start resistors could not hold the
   control and summing nodes against the sharing switches' leakage at 125 C, so the first
   operating point had the first stage railed at vdd, and the push-pull and sense capacitors
   started with charges hundreds of mV from their steady state. Each control node, summing node,
   output and first-stage output is now held at its replica or vcm level, from buffered copies so
   that no reference node is loaded, through a 10 Ohm bench switch that opens at 45 ns, within the
   first track phase. A 1 kOhm switch left the outputs 28 mV high against the OTA. The AC decks
   start the same way and open the switches before their operating point.

Output common mode over the corners and seeds
   The replica copy of the drivers (xdrivebn2) sets the sinks' gate level, and the Castello
   networks pass its error one for one to the output common mode. With the push-pull stage the
   common mode at the end of the lead-in ran from -7.4 to 9.0 mV over the 100 seeded ripple and
   offset runs with the copy at 18.85 um. It is now 18.95 um, which moves it by about -0.9 mV.

Saturation margin at each corner
   The headroom check took each device's smallest VDSAT over the five corners as its floor, so a
   device in triode at its own corner could pass. It now takes each corner's own VDSAT, from the
   saturation bench on the schematic, and the project's goal asks for 50 mV over it. The NMOS
   cascode bias diode ran at 5 uA/um with a 0.5 um length against the cascodes' 1.3 uA/um at
   0.35 um. The margin stays under 50 mV after three attempts, each from ``make saturation`` on the
   schematic at every corner:

   1. The diode at the cascodes' length and current density (7.7/0.35 um at 10 uA): 67.1 mV at
      tt, 36.7 at ss_cold (the PMOS loads), 48.1 at ss_hot (the tail), 70.6 at ff_cold and 27.1 at
      ff_hot (the PMOS cascodes). This is built.
   2. The PMOS cascode bias's triode device as a pfet_01v8_lvt like the loads, at lengths of 1 to
      4 um: the loads reach 42 to 61 mV at ss_cold, but the PMOS cascodes leave saturation at
      ff_hot at every length, because the bias then tracks the loads' threshold and not the
      cascodes'.
   3. PMOS cascodes of 300 um instead of 216 um: the loads reach 55 mV at ss_cold, but the
      cascodes' margin at ff_hot falls to 20.8 mV, since their bias diode copies their current
      density and moves their source with it.

   The loads at ss_cold and the PMOS cascodes at ff_hot share the room between vdd and the
   first-stage output, whose level follows the drivers' VSG. Both have 120 mV or more in total at
   their corners, so a bias that gives each its share at every corner is the next step. The goal
   is open in ``signoff/pending`` with its figures.

Noise in hold
   The input-referred noise row is missed after three recorded attempts, all at 125 C from the
   noise bench on the schematic:

   1. First cut: 573 uV at tt and 705 uV at ss_hot against 200 uV. The output spectrum is flat
      near 15 nV/rtHz to 100 MHz, peaks near 300 MHz at the Ahuja pair, and integrates mostly
      between 100 MHz and 3 GHz. The largest contributors are the channel noise of the
      second-stage sinks, the NMOS cascodes, the input pair and the flip switches.
   2. Half the input pair's width (gm about half the cascode's), twice the tail's width and a
      2 pF MIM load on each output: 359 uV at tt and 412 uV at ss_hot, with the phase margin at
      ss_hot down to 57.8 degrees and settling at ss_hot up to 24 ns. Above the second stage's
      bandwidth the pair's current reaches the output through Cc, so the loop gain flattens at
      about beta gm1/gmc, and the load ends that plateau sooner. It was not adopted, because it
      still misses the row by a factor of two and leaves too little phase margin.
   3. The noise bench's hold of the bootstrapped flip gates was found too weak at 125 C (see
      Benches below), so the flip switches read 13 kOhm and added about half of the low-frequency
      output noise. With that mended, the committed design reads 498 uV at ss_hot.

   The first cut was then left, and the core redesigned. Three further attempts, each from the
   noise bench on the schematic at 125 C:

   Attempts 4 and 5 were runs on working trees that were not committed.

   4. Cc split between the NMOS and PMOS cascode sources, with low-threshold long PMOS loads at
      half the pair's gm: 318 uV at tt.
   5. A first stage at 0.48 mA with 6.7 pF of Cc per side, a 4 pF MIM on each output and larger
      CMFB capacitors: 178 uV at tt, but the headroom check failed at the outer corners.
   6. The sizes of attempt 5 chosen again by the sizing code, which now estimates the hold noise
      from its own network and asks for 10 dB of gain margin, with the headroom of each device
      checked at every corner. This is the design as built, and the row is met. The whole
      sign-off run on commit 71d4b63, with the core extracted, reads 167.8 uV at tt, 160.0 uV at
      the ss corners and 174.8 uV at the ff corners.

Sizing prediction
   The first prediction of the as-built OTA's 0.1 V step was 18.8 ns against 12.9 ns from the
   transistors, 31% off. The three-node model left out the switch resistances, the output
   conductances, the cascode's body effect and the CMFB capacitors, so its complex pair rang longer
   than the circuit's. With a six-node hold network the prediction is 14.2 ns.

Layout of the OTA core
----------------------

Supply return of the second stage
   The second stage's guard ring joined the first stage's ring through one via1 and one via2 cut
   on the axis and 0.41 um met1 bands, and vss was labelled on one band only. The sinks' 0.73 mA
   then dropped about 25 mV on its way to the pin, by a hand estimate from the kit's sheet and cut
   resistances. The output CMFB's Castello network passes a drop at the sinks' sources one for one
   to the output common mode, whose whole budget is 10 mV. The drivers and loads drew their 1.3 mA
   from vdd along the same kind of path. A capacitance-only extraction shows neither drop.

   Each row with a supply source now has a met3 rail across the core over its source bus, joined to
   the bus by a via2 array and labelled vss or vdd as a pin. Connect the top level's supplies to
   every rail. A 2 um met4 strap with via3 arrays at both ends joins the two vss rails on the axis.
   It keeps the net whole but is not a supply path. Fed from the tail's rail alone, the sinks would
   drop about 2.6 mV on it.

   The table gives each rail's hand estimate, from its pin on the axis to the met1 over the farthest
   source region. It takes 1.3 times the typical currents and the high-resistance values of the
   extract section of the kit's Magic technology ("SkyWater SKY130: Open Source rules and DRC"),
   and it leaves out the diffusion contacts, which are each device's own. Most of the drop on the
   drivers' and sinks' rails is in the nine via1 cuts over the middle source region, which carries
   half of its device's current.

   .. list-table::
      :header-rows: 1

      * - Rail
        - Net
        - Current at 1.3 times typical (mA)
        - Drop (mV)
      * - Tail
        - vss
        - 0.72
        - 0.13
      * - Loads
        - vdd
        - 0.36 a side
        - 0.15
      * - Drivers
        - vdd
        - 0.47 a side
        - 0.56
      * - Sinks
        - vss
        - 0.47 a side
        - 0.53

   The redrawn core passes DRC in KLayout and Magic, LVS and extraction, its planted finger swap
   fails LVS, and its DC gain on the extracted core reads 83.3 dB at tt and 75.3 to 83.9 dB over the
   corners (``signoff run signoff/ota_core.toml`` on commit 42be4d8, SIGNOFF PASS).

Sizing code
-----------

Weak cascode
   The model gives an adequate damping of the complex pair only when the cascode's gm is two to
   three times beta gm1. In the same branch current that needs the cascode at a gm/ID near 20.

Solving back from chosen poles
   Solving the pole equations for the circuit from a chosen alpha, zeta and omega_n diverged,
   because slewing sets the least currents and forced gm/ID values outside the tables. The search
   now runs forward over currents, gm/ID and lengths and places each result on the settling map.

Range of the settling map
   Every feasible design has a slow real pole, with alpha near 0.2 to 0.3, so the map runs down to
   an alpha of 0.02, with a horizon scaled to each point.

Screening without the zeros
   Candidates screened on the poles alone passed with an overshoot up to 170 times the band once
   the zeros were included. Screening now uses the whole model.

Gain margin
   The first choice had 82 degrees of phase margin but 6.4 dB of gain margin. The search then
   asked for 6 dB of gain margin and 60 degrees of phase margin, which kept choosing the Ahuja
   shelf of the first cut. It now asks for 10 dB and estimates the hold noise from its own network.

Bump in the pfet tables
   Short pfet devices show a bump of gm/ID in weak inversion, so the table reader uses the part of
   the sweep above the last rise.

Overflow of the fifth-order step
   The companion form of the fifth-order hold network, in seconds, overflowed the matrix
   exponential. Its states are now scaled by the mean pole magnitude. A numerator built as the
   difference of two determinants was off by up to 0.12 of the band and is now built from partial
   fractions.

Targets looser than the goal
   The search accepted 20 ns of linear settling and 3 ns of slewing at 27 C and 37 ns at 125 C,
   so a chosen design could take 27.6 ns at tt within the sizing row's 20%, over the project goal
   of 25 ns. It also counted 0.36 mA beside the OTA, from the first cut, where the datasheet's run
   on commit c07ebfa draws 0.67 mA (3.566 mW at tt less the OTA's 1.31 mA), so its 4 mW ceiling
   admitted about 4.6 mW. Slewing and linear settling now share 25 ns divided by 1.2, which is
   20.8 ns, at 27 C and at 125 C, and the current beside the OTA is 0.67 mA. With these targets
   and a class-A second stage, ``make size`` chooses 950 uA in the OTA instead of 780 uA, which
   settles in 11.6 ns with 7.7 ns of slewing at 27 C (model).

Push-pull term of the hold network
   With each sink's gate coupled to its side's first-stage output through Cpush, the hold network
   takes the second stage's gm as the driver's plus k times the sink's, where k is Cpush over the
   gate's whole capacitance in hold (Cpush, its network's two sense and two refresh capacitors and
   the sink's gate). The first-stage output then carries Cpush in series with the rest, (1 - k)
   Cpush. With 400 fF, k was 0.22 in the as-built core and the predicted 0.1 V step fell from
   16.5 to 16.0 ns at 27 C (model, ``make predict``). The search chose 1050 uA instead of 950 uA,
   because Cpush loads the first-stage output while the slewing estimate still takes the sink's
   quiescent current, as in a class-A stage. The built capacitor is now 200 fF, k is 0.127, and
   the committed prediction is 15.74 ns at 27 C and 18.02 ns at 125 C (model, ``make predict`` on
   commit f477906).

Output CMFB capacitors in the as-built record
   The as-built record kept the output CMFB's sense capacitors at 198 fF after they were doubled
   to 400 fF on commit 1fba9a1. Its test compared each capacitor with the netlist at pytest's
   default absolute tolerance of 1e-12 F, which passes any capacitor of this size. With two output
   networks each output carries 1.19 pF of sense and refresh capacitance in hold, not 0.40 pF.
   The record now holds each output's total, the test compares relatively and counts the networks
   in the top level, and the search takes 1.2 pF. The as-built prediction of the 0.1 V step moves
   from 16.0 to 15.5 ns at 27 C, and the search chooses 1040 uA (model, ``make size predict``).

Benches
-------

CI time
   The first whole ``signoff run`` took 24 minutes of wall time on 8 cores, 4 minutes over the
   plan. The lead-in of 20 periods, which the CMFB convergence needs, costs 0.8 us of simulated
   time in every transient bench over the plan's 1 us lead-in count. With the extracted core and
   the core's own configuration, ``.ci/run`` on a clean clone with an empty HOME now takes 19
   minutes in all, of which the sign-off run of the whole circuit takes 17. The 100 seeded ripple
   and offset runs still take 72% of its simulation time, and ``.ci/run`` prints each bench's runs
   and time at its end.

   With the push-pull design, the model's slew deck and fallback fit, and a fifth planted fault,
   ``.ci/run`` on a clean clone of commit e1d722a with an empty HOME took 27 min 19 s: 17.7 min on
   the whole circuit's benches (the seeded ripple and offset runs take about half the simulation
   time and the model bench a sixth, whose five runs of about 4.8 minutes each are the longest
   single jobs), about 8 min on the faults and under a minute on the core's configuration. A run
   on commit c665703 took 31 min 37 s while other simulations shared the cores.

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

Open-loop gain from a closed loop driven at the output
   Driving the closed hold loop with a current at the outputs and dividing the output by the OTA's
   input gave 1.2 dB, which is 1/beta and not the OTA's gain. The gain bench now drives the loop
   with the differential probe source at the OTA's outputs, inside the loop, and divides the OTA's
   own output by its input.

Weak hold of the bootstrapped gates at 125 C
   The AC and noise decks held each closed switch's bootstrapped gate through 1 GOhm. At 125 C
   junction leakage pulled a flip switch's gate from 2.33 V to 1.58 V in the operating point, so
   the switch read 13 kOhm instead of about 80 Ohm. The holds are now 10 MOhm after the lead-in.

Latched operating point of the hold phase
   At ss_hot the operating point of the noise deck found a second state with both outputs near
   vss, the summing nodes low and the input pair off. Through the summing-node dividers the
   bottom plates' common mode fed back positively at DC, as it does through Cs. Each summing-node
   hold now subtracts 6.7 times the bottom plates' common mode, so the dividers feed back only the
   differential output.

Leakage at 125 C in the operating point
   With 10 GOhm dividers, junction and switch leakage at 125 C moved the summing nodes by hundreds
   of mV in the operating point and the output common mode by 20 mV. The dividers are now 10 MOhm
   and 67 MOhm at the summing nodes (the ratio of Cs to Cp) and 10 MOhm and 5 MOhm at the CMFB
   control nodes. They stay open during the lead-in, where they would upset the CMFB levels, and
   take their values before the operating point.

Operating point of the hold phase at ff_hot
   With the wider sharing switches of the push-pull stage, the loop, gain and noise decks at
   ff_hot stopped at their operating-point check, 5.0 to 6.6 mV from the transient against 5. Two
   causes were found. The resistive dividers of the control nodes carried the switches' leakage at
   125 C, and the transient ended 40 ns into a hold, where the output common mode was still
   returning from the hold start's kick at ff_hot. Each control node is now held through 100 kOhm
   from a buffered level, the sensed common mode times the node's capacitive ratio plus the
   stored difference, which loads no output or first-stage output, and the transient ends 1 ns
   before phi2 falls, where a held value is read. The check then reads 0.3 to 1.2 mV at every
   corner (loop, gain and noise benches on the extracted core, commit 1e05148).

Output loop gain in the loop bench
   The output loop's gain read at 1 kHz comes from the DC holds, not from the capacitors. Each
   sink gate's hold now has the capacitive ratio of its node in hold, 1.2 pF of sense and refresh
   capacitance to the outputs against about 390 fF to the push-pull capacitor, the sink's gate
   (170 fF of Cgg at tt) and wiring, so the figure is the gain that the loop has within a hold.
   With the earlier divider, whose ratio was 0.5, it read 17.9 dB at ss_hot (schematic, with the
   400 fF push-pull capacitors of that time), and with the ratio of 0.75 it reads 21.9 dB
   (extracted core, commit 1e05148). The holds' series resistors, 1 MOhm at the sinks' gates and
   2.5 MOhm at the first-stage node, put their corners a decade or more below the loops'
   crossovers. With 100 kOhm the first-stage loop's phase margin read 82 degrees instead of 71 to
   76, because the hold then shaped the loop near its crossover.

Model and controller
--------------------

Closed-loop fit above the bandwidth
   The model bench first fitted the third-order closed loop up to three times its -3 dB frequency
   and stopped at tt with an rms error of 5% (``signoff sim signoff/lapwing.toml model`` at tt,
   extracted core, on the files that became commit bbf2c1c). Above the crossover the loop gain
   flattens on the Ahuja shelf, so the closed loop has a shelf near -5 dB that no third-order
   response has. The fit now runs up to the -3 dB frequency, where it leaves 0.6 to 0.9% at every
   corner in the whole run on commit c07ebfa. A fit of three real poles (zeta above 1) is not unique
   in that band, but its settling time is, within 1% in the unit test. The fit has since moved to
   the closed loop's step (Model against the transistors).

Switch resistance from an open switch
   The first resistance fit read ron0 = -5e7 Ohm in the first model run at every corner (``signoff
   sim``, schematic switch), because the ramp's first 11 ns hold the input at 0.65 V while the
   switch is still open and reads 5 GOhm. The fit now takes the ramp from 11 ns.

Model against the transistors
   The model_agreement row compares the 0.05% settling time of the model's 1 V step with the
   transistor step of the settle bench (extracted core) at the same corner. With the class-A second
   stage the model settled first at every corner. The figures are \|model - transistors\| /
   transistors.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - tt
        - ss_cold
        - ss_hot
        - ff_cold
        - ff_hot
      * - 1, third-order loop fitted to the AC response
        - 13.4%
        - 15.7%
        - 35.3%
        - 24.6%
        - 17.6%
      * - 2, with the hold-start delay of the clock path
        - 10.4%
        - 11.4%
        - 33.0%
        - 21.8%
        - 15.1%
      * - 3, with a slew limit at the transistors' own peak slope
        - 10.5%
        - 2.9%
        - 30.3%
        - 21.8%
        - 20.4%

   Attempt 2 is the model as built. It was run with ``signoff sim signoff/lapwing.toml model`` at
   every corner on the files of commit bbf2c1c, and the whole sign-off run on commit c07ebfa gave
   the same figures. Attempt 1 is the same run's parameters stepped by the model with the delay set
   to 0. The delay (0.40 to 0.80 ns) is the time from phi2's 50% point to the later of the flip
   switch's VGS reaching vdd/2 and the output short's gate falling to half its level, from a deck of
   the clock driver with its loads.

   Attempt 3 is an analysis and not a model parameter. The transistor step slews at 70 to
   225 V/us in its first nanoseconds, so a slew limit was put on the model's step (a ramp that
   joins the linear response where their slopes match) at each corner's largest slope read from
   the transistor waveform. That is the most that a slew parameter could give, and it leaves
   ss_hot, ff_cold and ff_hot outside 15%.

   What remains is the tail. At ff_cold the transistor error is -0.19% at 12 ns where the model's is
   -0.017%, and the transistor tail decays with a time constant of about 1.6 ns against the model's
   1.3 ns. At ss_hot the transistor step also overshoots by 0.095% at 25 ns, a slow doublet that a
   third-order response cannot show. A loop linearised at the held value was also fitted at tt, from
   the probed hold deck with the inputs at the step's final level. It settles in 14.6 ns against
   15.0 ns for the loop at the common mode, faster and not slower, so the operating point of the
   small-signal loop does not explain the tail. The class-A output stage moves the output common
   mode at each hold start (Common-mode pull of the sine), and the recovery of the output CMFB,
   which no differential small-signal loop shows, is the likely cause. It was not simulated apart.
   The row stayed in ``signoff/pending`` with these figures.

   With the push-pull second stage the model still settled first at every corner. The model bench
   on the files of commit 5530729 (``signoff sim signoff/lapwing.toml model`` at every corner,
   extracted core) was traced against the closed loop's own step, which is computed from the loop
   bench's AC response through a rational fit of the whole sweep and started after the same
   hold-start delay.

   .. list-table::
      :header-rows: 1

      * - 0.05% settling (ns)
        - tt
        - ss_cold
        - ss_hot
        - ff_cold
        - ff_hot
      * - model, fit up to the -3 dB frequency
        - 12.47
        - 15.14
        - 17.11
        - 11.13
        - 12.44
      * - closed loop's own step
        - 15.97
        - 14.93
        - 19.32
        - 12.00
        - 12.36
      * - transistors
        - 18.19
        - 18.79
        - 20.87
        - 13.96
        - 14.99

   Two causes share the gap. The first is the fit. Up to the -3 dB frequency (112 MHz at tt) it
   leaves an rms error of 1.2%, but above it the closed loop falls more slowly (0.60 against 0.45 at
   158 MHz, 0.35 against 0.15 at 316 MHz), and the fit's poles sit at 115 MHz and two at 280 MHz.
   The closed loop's own poles are a real pole at 81.6 MHz, which carries 1.38 of the step, real
   poles at 130 and 231 MHz and a pair at 277 MHz of damping 0.59. The hold poles deck reads the
   same slowest pole, 81.7 MHz. At ss_hot the fit's poles are 85 MHz and two at 191 MHz, against a
   pair at 62 MHz of damping 0.97, a real pole at 165 MHz and a pair at 203 MHz. This costs 3.5 ns
   at tt, 2.2 ns at ss_hot and 0.9 ns at ff_cold, and none at ss_cold and ff_hot, where the fit
   settled within 0.2 ns of the closed loop.

   The second cause is slewing in the first nanoseconds. From 2 to 5 ns at tt the transistor step's
   differential output rises at 75 to 95 V/us (outp rising at 33 to 70 V/us, outn falling at 25 to
   43), where the linear loop rises at up to twice that, and at ss_hot at 57 to 66 V/us from 3 to
   7 ns. Its tail then decays as the linear loop's does (by 2.72 and 2.78 times every 2 ns at tt),
   but about three times as large at tt and two and a half times at ss_hot. Against the closed
   loop's step, slewing costs the transistors 2.2 ns at tt, 1.6 ns at ss_hot, 3.9 ns at ss_cold,
   2.0 ns at ff_cold and 2.6 ns at ff_hot. The differential tail shows no common-mode recovery.

   Two attempts followed, each run with ``signoff sim signoff/lapwing.toml model --corner
   tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`` on the extracted core.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - tt
        - ss_cold
        - ss_hot
        - ff_cold
        - ff_hot
      * - 4, loop fitted to the tail of the closed loop's step (commit fabeec4)
        - 12.1%
        - 19.1%
        - 6.4%
        - 14.3%
        - 18.0%
      * - 5, with the integrator clipped at the OTA's slew rate (commit e765ecb)
        - 3.4%
        - 5.6%
        - 4.2%
        - 4.6%
        - 7.3%

   Attempt 4 fits alpha, zeta and omega_n to the closed loop's unit step, with each point's error
   taken relative to the step error's envelope down to half the band, and stops unless the fit
   settles within 5% of that step. The model then settles within 2% of the closed loop at every
   corner (15.47 against 15.44 ns at tt, without the delay), which leaves the slewing.

   Attempt 5 is the model as built. It splits the fitted loop into an integrator, for the OTA's
   Miller integrator, and the second-order section after it, and clips the integrator's rate at the
   OTA's slew rate. The rate comes from a deck of its own (``benches/model_slew.sp``), the OTA in
   its hold network as in the ota_ac bench with its summing nodes forced 0.6 V apart through 1 Ohm
   switches, read over 0.1 to 0.4 V of the differential output. It reads 88.9, 70.7, 64.8, 112.5 and
   101.0 V/us at tt, ss_cold, ss_hot, ff_cold and ff_hot, close to the tail current over Cc (0.55 mA
   over 6.6 pF a side, 83 V/us at tt). In trial runs of the deck at tt on the files of commit
   5530729 the rate rose from 87.5 to 92.2 V/us as the forced levels went from 0.25 to 0.5 V a side,
   so it is not quite flat. The settle bench's waveform is not used in any parameter. Unlike attempt
   3, the linear part now settles with the closed loop, so the slew limit closes the gap.

   .. list-table::
      :header-rows: 1

      * - Attempt 5
        - tt
        - ss_cold
        - ss_hot
        - ff_cold
        - ff_hot
      * - model's settling (ns)
        - 17.58
        - 17.74
        - 21.74
        - 13.31
        - 13.90
      * - transistors' settling (ns)
        - 18.19
        - 18.79
        - 20.87
        - 13.96
        - 14.99
      * - fit's slowest pole (MHz)
        - 80.8
        - 101.1
        - 74.4
        - 107.6
        - 129.7
      * - hold circuit's slowest pole (MHz)
        - 81.7
        - 69.5
        - 62.1
        - 105.4
        - 129.4

   The fit follows the circuit's slowest pole within 2% at tt, ff_cold and ff_hot. At ss_cold and
   ss_hot that pole is a pair of damping 0.97 that carries 0.71 of the step at ss_hot, and a
   third-order loop with a pair at that damping puts a much larger share of its step there. The
   pair's slow turn (15 MHz at ss_hot) also brings the tail toward zero near the band, so within the
   settling window the tail decays faster than the pair's real part says. The fit follows that
   window instead, with its real pole moved out of the band (alpha at its bound), and settles within
   1.1% (ss_hot) and 2.0% (ss_cold) of the closed loop's step. A zero in the model would be needed
   to place that pair with its share. On that circuit the row was met at every corner.

   Attempts 4 and 5 ran on the files of commit 5530729, whose first-stage CMFB had sharing switches
   twice the minimum. With that network restored (Settling at ss_hot against the 25 ns goal), the
   closed loop's step at ss_cold, ss_hot and ff_hot has the first stage's slow tail, which three
   poles cannot follow within the fit's 0.3 envelopes (0.57 at ss_cold and 0.52 at ss_hot), and at
   ff_cold the rational fit of the sweep gave a step that does not settle to a positive value. The
   whole sign-off run on commit b79dda1 therefore stopped the model bench at four corners.

   6. The bench falls back to attempt 2's fit of the closed-loop response up to its -3 dB frequency
      wherever the step fit stops, says so in its log and prints ``fit_from_step`` as 0 there, and
      keeps the slew limit. On commit fa0d663 (``signoff sim`` of the model bench at every corner,
      extracted core) the model agrees within 2.9% at tt (step fit), 5.6% at ss_cold and 14.3% at
      ff_cold, and misses at ss_hot (22.6 against 30.1 ns, 24.8%) and ff_hot (14.7 against 17.4
      ns, 15.8%), where the transistor step carries the first stage's slow tail. SNDR reads 69.1
      to 72.4 dB. The row is open in ``signoff/pending`` with these figures.

Synchroniser latency learnt from the controller
   The controller bench took the test pins' latency from the controller itself at the first mode
   change, two or three phi2 edges, and checked every later change against it, so a synchroniser
   of one flop passed with no failure. The bench now expects the levels at the third phi2 rising
   edge after a pin change, as the datasheet states, and the planted fault ``sync_one_flop`` turns
   the synchroniser into one flop. ``python3 -m lapwing.logic`` on commit a61c085 reads 0 failures
   in 3239 checks, and on a copy with the fault 54 of 3244 checks fail (failures = 56 with the
   levels record's two problems).

Poles of the hold circuit
   ngspice's pz analysis of the loop bench's hold circuit at tt (schematic, the files of commit
   7ca2898) ran for two minutes and returned 1809 roots, 1578 of them on the positive real axis and
   none in the left half-plane from 20 MHz to 1 GHz, where the loop's poles lie. On a two-section
   RC ladder it gives the exact poles. The pole benches therefore fit the poles to closed-loop AC
   responses from 1 kHz to 10 GHz, the sensitivities at the outputs, at both sinks' gates and at
   ctl1 with every probe at 0, by vector fitting at the lowest order that leaves a relative rms
   error of 1e-5. A pole's weight is \|r/p\| over the response's largest magnitude, its share of a
   step of the response, and a pole of weight under 1e-4 is not taken as the slowest. Poles past
   10 GHz only shape the response above the data and are not judged.

   The bench's DC dividers and gate holds have poles of their own, near 14 to 190 kHz. Each sweep
   is repeated with those resistors at twice and three times their values, and a pole that moves by
   more than 10% is counted as the bench's. In trial runs a single factor of ten failed twice. In
   the long-hold track phase at tt a bench pole that moved tenfold landed on another's place (0.19
   to 0.019 MHz) and passed for a circuit pole, and at ss_hot leakage then moved the top plates by
   8.8 mV and a flip switch's gate by 0.3 V. The slowest circuit pole at every corner is the real
   pole of the replica's filtered tail gate. Halving the filter's 200 kOhm moved it from 0.90 to
   1.75 MHz at tt.

Noise spectrum plot
   The noise bench's first spectrum output stopped every noise run of the whole sign-off run on
   commit bbf2c1c with "no such plot named noise1". The deck runs an op before the noise analysis,
   and ngspice then numbers the noise plots noise2 and noise3. The bench now writes the spectrum
   from ``setplot previous``, the plot before the integrated noise.

Icarus version
   The model reads its parameter file with ``$fgets`` into a string and uses ``break`` and
   ``continue``. Icarus 13 accepts these, and Debian's Icarus 12 does not. The benches need
   Icarus 13 first on PATH.
