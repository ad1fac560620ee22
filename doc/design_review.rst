Design review
=============

The plan was reviewed against the specification before any design work, and again by a second
reading of the plan. Each finding below is a failing case worked through the plan. The fix was made
in the plan or the circuit, and the last column names the test or run that covers it. Where that run
has not been made yet, the row says so and the item is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - At ss_cold and 1.62 V a transmission gate at 0.9 V is nearly off (about 10 kOhm for 20 um),
       and a pfet_01v8 second stage leaves the first stage no headroom.
     - Boosted gates for every switch near mid-rail (bootstrapped input and flip switches, a
       vcm-referred gate booster for the rest). The second stage and its replica are
       pfet_01v8_lvt.
     - ``switch_ron`` bench at every corner, recorded at ss_cold and ff_cold by ``make ron``; the
       function row.
   * - DR-2
     - high
     - At ss_cold a 2.8 ns track time constant gives 6 to 10 mV of held error at the sine's zero
       crossing.
     - Track time constant of 0.6 ns or less, with boosted top-plate switches and a switch that
       joins the two top plates.
     - function_tt and function (held error of the sine bench).
   * - DR-3
     - high
     - At ss_hot the crossover falls to about 32 MHz and linear settling alone takes 37 to 39 ns.
       A final value taken 400 ns later sits at another phase of the supply ripple.
     - Crossover of 60 MHz or more at ss_hot. The measured hold is stretched by one ripple period
       and compared with the output one ripple period later.
     - settling at every corner; the settle bench's final-value rule.
   * - DR-4
     - high
     - The CMFB control nodes and the hold summing nodes have no DC path, so a plain .op leaves the
       OTA railed and AC figures come from a dead circuit.
     - Each AC and noise deck converges in a transient first, holds every floating node through a
       noiseless divider that closes each capacitive loop at DC (the plan asked for 1 GOhm, which
       leakage at 125 C defeats), and stops unless the operating point matches within 5 mV with
       every OTA device saturated.
     - The operating-point check inside ``ota_ac``, ``loop`` and ``noise`` at every corner.
   * - DR-5
     - high
     - With Cc of 0.89 pF and the sampled term taken as 2kT/Cs, noise at ff and 125 C reaches about
       208 uV.
     - Cc near 1.4 pF, feedback factor 0.85 or more, and the sampled term 2kT(Cs + Cp)/Cs^2 with Cs
       and Cp found in the deck.
     - noise at 125 C; the unit test in which a feedback factor of 0.5 doubles the sampled power.
   * - DR-6
     - medium
     - With a 2 mV offset the first stage rails during track, so hold starts up to 0.2 V from its
       common mode.
     - Shorts across the first-stage outputs and the OTA outputs from the start of track to the
       start of hold, set by a latch in ``clock_driver``.
     - The settle bench with 10 seeds at ss_hot (``make settle-seeds``).
   * - DR-7
     - medium
     - On a fixed iref, gm/ID falls at 125 C and costs about 7 dB of gain.
     - 75 dB or more at tt, and gm/ID tables at 27 C and 125 C.
     - ota_gain at every corner.
   * - DR-8
     - medium
     - A Castello loop takes 18 to 41 periods to settle, longer than the lead-in of the records.
     - Refresh capacitance at least half the sense capacitance, and a lead-in of 20 periods that
       fails the bench unless both loops have converged.
     - The lead-in check of every transient bench; startup at every corner.
   * - DR-9
     - medium
     - The least-power pole set sits on the settling-time jump, so the sizing and model rows pass
       or fail by chance.
     - The sizing code keeps the overshoot at 0.7 of the band or less for 10% moves of alpha, zeta
       and omega_n and at both capacitor corners.
     - The unit test that straddles the jump; the sizing row.
   * - DR-10
     - low
     - In long-hold, a reset inside phi1 cuts phi1e to a runt.
     - track_en and zero_en come from registers clocked on phi2 rising.
     - logic_bench: resets with rst_n falling at 46.9 ns, inside phi1, in every mode, and a check
       that the levels change only at phi2 rising.
   * - DR-11
     - low
     - model_sndr was locked 0.04 dB easier than the THD and noise limits allow.
     - Locked at 61.44 dB.
     - model_sndr at every corner.
   * - DR-12
     - low
     - The stress budget counted gate to bulk, which is harmless with the channel inverted.
     - VGS, VGD and VDS are counted against vdd, junctions against breakdown.
     - ``switch_stress`` bench at every corner, recorded at ff_cold by ``make stress``.
   * - DR-13
     - low
     - The kit's sky130hd Liberty reaches neither 125 C nor 1.98 V.
     - The flow's corners are ss_100C_1v60 and ff_n40C_1v95, as the datasheet states.
     - flow_setup and flow_hold from the flow bench, and the datasheet's timing section.
   * - DR-14
     - low
     - Once ota_core is drawn, CI no longer judges the schematic's phase margin.
     - A make target keeps the schematic's phase margin at every corner on record.
     - ``make margins``, recorded below.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-15
     - high
     - At ss_cold the first-stage outputs sit near 0.85 V, so a first-stage short made of a PMOS
       with its gate at vss has about 0.85 V of VSG against a body-raised threshold and barely
       conducts. A seeded offset then rails the first stage during track, which a settle run
       without mismatch cannot show.
     - The first-stage short is an NMOS on the short's boosted gate (VGS near vcm + vdd less the
       node voltage).
     - ``switch_ron`` (ron_short1_max_ohm) at every corner; the seeded settle run of DR-6.
   * - DR-16
     - medium
     - One common-mode phase margin stood for two CMFB loops, measured at a point that says little
       about either.
     - The loop bench probes each CMFB loop at its control node with the other loops closed and the
       hold load in place, reports the lower margin, and stops if a crossover is missing.
     - phase_margin_cm at every corner.
   * - DR-17
     - medium
     - Long-hold did not say which clocks run, so the latch and the CMFB refresh could either stop
       or short the held output every period.
     - While track_en is 0, phi1 and phi1e are gated off, the flip switches stay closed, the latch
       is never set, and the CMFB refresh keeps running on the ungated clocks. The output is then a
       steady held value.
     - ``make long-hold``, a 64-period transistor run at ff_hot, recorded below.
   * - DR-18
     - medium
     - The levels of track_en and zero_en in zero-input mode were not defined, so the controller and
       the clock driver could each assume a different encoding.
     - The truth table in the datasheet: (1, 0) normal, (1, 1) zero-input, (0, x) hold without
       track. The offset bench drives (1, 1).
     - The logic bench records the controller's levels in each mode and writes
       ``benches/controller_levels.spice``, which the offset bench and the long-hold run include.
       logic_bench counts a failure when a fresh copy differs from the committed one.

Review of the first whole circuit
---------------------------------

The first whole circuit was read netlist by netlist, and its noise, loop, sine and settle benches
were run again at several corners. DR-19 to DR-24 are its findings. DR-25 to DR-29 come from a
further reading of the plan and of the work that followed it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-19
     - high
     - Above the Ahuja zero the differential loop gain stopped falling and sat near
       beta gm1/(gm_c + gmbs), about -5 dB, until its phase passed -180 degrees at 430 to 630 MHz.
       Gain margin was 5.8 to 6.7 dB, and the phase-margin rows, which read the first crossing
       only, would pass an oscillating loop.
     - The loop bench reports the gain margin and every unity crossing of each loop and stops on a
       second crossing past -180 degrees. The sizing code asks for 10 dB, and the core was
       redesigned so that the shelf sits lower.
     - The loop bench at every corner on the extracted core, with a goal of at least 10 dB on the
       differential and common-mode loops; ``make margins`` on the schematic.
   * - DR-20
     - high
     - Noise read 498 to 585 uV against 200. Most of the output noise power lay between 100 MHz and
       1 GHz, on the shelf of DR-19, and the PMOS loads ran at nearly the pair's gm.
     - A new core with more cascode gm against the pair's, a larger Cc with more first-stage
       current, loads and sinks at low gm/ID, and output MIMs. The noise bench prints its largest
       contributors.
     - The noise row at every corner on the extracted core. The attempts are in the design notes.
   * - DR-21
     - high
     - Two benches included the cells, and the gm/ID sweep named the kit, by a path of one machine.
     - Relative includes, and the kit through ``$PDK_ROOT``.
     - ``.ci/run`` on a clean clone.
   * - DR-22
     - medium
     - The switch stress was judged on each cell alone. Inside the circuit the output short's
       device saw 1.807 V at the hold start at tt.
     - Stress figures of every boosted device inside the whole circuit at ff_cold, from the
       sine and settle benches.
     - ``make stress-circuit``, recorded below. The switch_stress row stays open.
   * - DR-23
     - medium
     - A Castello network has no gain on an error of its reference levels, so the error of a
       replica appears one for one at the output common mode. With mismatch 7 of 50 seeds ended
       12.8 to 20.5 mV from vcm.
     - The loads' gate comes from a replica of half the first stage, so the o1 level no longer
       follows the tail's accuracy, and the sinks' gate from a copy of the drivers at the o1 level.
     - The seeded ripple and offset rows, with the lead-in check unchanged, and the loop bench's
       common-mode margins.
   * - DR-24
     - low
     - THD of -103 dBc was the record's floor, because without mismatch the switch's even orders
       cancel.
     - THD is quoted from a seeded run.
     - ``make thd-seeds``, recorded below.
   * - DR-25
     - medium
     - The planted circuit fault halved Cc in the OTA core. Once the core is drawn, LVS fails against
       the patched schematic, which is a crash and not a catch.
     - The circuit fault lengthens the first CMFB's sense capacitors, in a cell that stays
       schematic. The layout fault is a patch to the layout script.
     - The faults check of both configurations.
   * - DR-26
     - medium
     - The operating-point checks probed device names that extraction renumbers.
     - The layout labels every probed inner net, CI checks the headroom from those nets, and the
       per-device check runs on the schematic.
     - ``core_headroom.spice`` in every AC and noise bench; ``make saturation``.
   * - DR-27
     - low
     - An output series resistor, offered as a noise lever, leaves the next stage's kT/C at the pins
       and costs about 24 ns of settling at ss_hot.
     - The lever was dropped.
     - The noise bench's node stays the output pins with the next stage connected.
   * - DR-28
     - medium
     - A replica held at vcm centres the replica, not the core, and an added amplifier makes a third
       common-mode loop whose stability no bench shows.
     - The dominant mismatch was found first. Any loop that is added gets its own Tian break in the
       loop bench.
     - The design notes, Output common mode; the loop bench.
   * - DR-29
     - medium
     - CI at 24 minutes could not take the extraction, a second configuration, the layout fault and
       the model and the flow that were still to come within 30.
     - Cheaper transients, never fewer seeds or corners, and a measured whole run of at most
       22 minutes.
     - ``.ci/run`` on a clean clone took 19 minutes on 8 cores with the model, controller and flow
       benches and their faults (commit 2edb9b3), with each bench's runs and time printed at its
       end.

Review of the drawn core, the model and the controller
------------------------------------------------------

The drawn core, the model, the controller and the datasheet were read again, and the settle bench
at ss_hot was run at three solver settings with its waveforms plotted. DR-30 to DR-38 are its
findings. DR-39 to DR-44 come from a further reading of the plan and the work that followed.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-30
     - high
     - At ss_hot the step settled in 31.3 ns. The class-A second stage lifted the output common
       mode 25 to 28 mV at each hold start, and its 21 ns return reached the differential error at
       about -38 dB. The linear model settled 15 to 33% first for the same reason.
     - A push-pull second stage: each sink's gate has its own output CMFB network and a 200 fF
       capacitor from its side's first-stage output. The sharing switches of the output networks
       are twice the minimum, so that the refresh capacitors put no slow pair into the
       differential path. A project goal of 25 ns on settling.
     - The settle bench at every corner, with the kick and the common mode's residue 20 ns into
       the hold printed, and the settling goal; the loop bench prints each loop's crossover and
       DC gain; model_agreement. The goal is open at ss_hot (Settling at ss_hot against the
       25 ns goal, in the design notes).
   * - DR-31
     - high
     - The lead-in check compared two single samples one ripple period apart and read the output
       CMFB's pattern locked to the sine as drift, which stopped the sine bench at ss_cold.
     - The check takes the slope between averages over whole ripple periods after the start's
       first five periods, and reads the output loop's control node as the mean of the two sinks'
       gates.
     - The check's unit tests (pattern, ripple and start with and without drift); the sine bench
       at every corner; ``make thd-seeds`` and ``make crossings``.
   * - DR-32
     - high
     - The second stage's ground return ran through one via1 and one via2 cut and 0.41 um met1
       bands, about 25 mV for 0.73 mA, and vss was labelled on one band only.
     - Supply rails over each row with cut arrays sized for their currents, labelled on every
       rail, with a hand estimate of at most 0.56 mV beside the drawing code.
     - The core's DRC and LVS in ``signoff/ota_core.toml``; the seeded ripple and offset runs.
   * - DR-33
     - medium
     - The headroom floors were each device's smallest VDSAT over the corners, and the NMOS
       cascode bias diode did not match the cascodes' length and density.
     - Floors at each corner's own VDSAT, a goal of 50 mV over them, and the diode at 0.35 um and
       1.3 uA/um.
     - The loop bench's headroom at every corner and ``make saturation``. The goal is open, with
       three attempts in the design notes.
   * - DR-34
     - medium
     - The controller bench learnt the synchroniser's latency from the controller, so a one-flop
       synchroniser passed.
     - The bench expects the documented three phi2 edges.
     - logic_bench and the planted fault ``tests/faults/sync_one_flop.patch``.
   * - DR-35
     - medium
     - The first-stage common-mode loop has a positive path of its own, so its phase margin does
       not show stability, and long-hold removes the track-phase reset.
     - Closed-loop poles of the hold phase and of a long-hold's track phase, fitted to
       closed-loop responses, since ngspice's pz analysis fails on this circuit.
     - ``make poles`` at every corner, recorded below.
   * - DR-36
     - medium
     - The model's closed-loop fit could hide a slow pole-zero pair.
     - The model bench prints its fitted slowest pole beside the hold circuit's own.
     - The model bench at every corner.
   * - DR-37
     - low
     - ``make sim`` failed on a fresh clone, because nothing built the core's GDS.
     - Every target that simulates the extracted core depends on the GDS.
     - ``.ci/run`` on a clean clone.
   * - DR-38
     - low
     - The datasheet said the period leaves margin for the flow's untimed corners, but hold slack
       does not depend on the period.
     - The datasheet says what the 5% derate stands for.
     - The datasheet.
   * - DR-39
     - medium
     - A goal on the common-mode loops' crossovers would cost about 1.1 mA a side.
     - Crossovers are printed, and the goal is on settling.
     - The loop bench's printed crossovers.
   * - DR-40
     - low
     - A goal on the hold-start kick would count the corners' static spread and the switches'
       charge within their gate rise.
     - The kick is printed, not gated.
     - The settle bench's printed kick.
   * - DR-41
     - high
     - Moving part of each sink off the output loop would cut its DC gain to about 12 dB and add a
       reference passed one for one.
     - Each sink's whole gate is set by its own output network, and the push-pull path is a
       capacitor.
     - The loop bench's DC gain of the output loop (at least 18 dB at ss_hot); the 100 seeded
       ripple and offset runs.
   * - DR-42
     - medium
     - A done-when that let any row fall open after three attempts could lose rows met today.
     - Only the named rows may stay open.
     - ``signoff/pending``.
   * - DR-43
     - medium
     - The sizing code's settling targets and its current beside the OTA were looser than the
       goal and the measured bias.
     - Targets from 25 ns with the sizing row's 20%, and 0.67 mA beside the OTA.
     - The sizing code's tests and the sizing row.
   * - DR-44
     - low
     - The start-up row named no supply ramp, and its figures hold for the bench's 1 us ramp alone.
     - The row names the ramp, and the datasheet states its conditions.
     - The README and the datasheet.

Recorded runs
-------------

The runs below are too long for CI, so each has a make target that runs ``signoff sim`` outside it.
Unless its row names another commit, each run was made on commit b79dda1 (the push-pull design) and
read from its bench logs under ``build/records``. The OTA core is extracted from its layout
(capacitance only) in every run except ``make margins``, ``make saturation`` and ``make poles``,
which run on the schematic, and the other cells are schematic throughout. A run that misses a limit
or stops at a check is recorded as a miss. The records configuration, ``benches/records.toml``,
includes the sign-off configuration and adds the stress, long-hold, ramp, saturation and pole
benches and the crossing corners, so CI runs none of them.

.. list-table::
   :header-rows: 1
   :widths: 10 30 60

   * - Id
     - Run
     - Result
   * - DR-1
     - ``make ron`` (``switch_ron`` at ss_cold and ff_cold, commit 5e7114c; the switch cells have
       not changed since)
     - Largest on-resistance over each switch's terminal range, ss_cold then ff_cold: input
       switch 94 and 43 Ohm, flip switch 94 and 43 Ohm, one top-plate switch 240 and 144 Ohm,
       top plates differentially 118 and 63 Ohm, first-stage short 587 and 254 Ohm, output short
       488 and 295 Ohm. The smallest bootstrapped VGS is 1.41 V (0.87 vdd) and 1.65 V (0.83 vdd).
   * - DR-6
     - ``make settle-seeds`` (``settle`` at every corner, 10 seeds each)
     - Settling to 0.05% over the seeds: 15.4 to 18.4 ns at tt, 17.7 to 22.7 at ss_cold, 29.4 to
       30.3 at ss_hot, 12.5 to 14.8 at ff_cold and 17.0 to 18.3 at ff_hot, against 16.9, 17.8,
       30.1, 13.7 and 17.4 ns without mismatch. The differential kick at the hold start reaches
       5.0 mV, the second stage's offset before the shorts open. The common-mode kick stays within
       about 6 mV of its figure without mismatch (13.4 to 85.2 mV over the corners). Miss: seed 2 at
       ss_hot stops at the lead-in check with the output common mode 10.35 mV from vcm, where this
       bench holds a full-scale -0.5 V sample through its lead-in.
   * - DR-6
     - ``make settle-ramp`` (``settle_ramp`` at every corner)
     - The input ramps through the track phase at twice the full-scale sine's largest slope.
       Settling to 0.05% takes 14.6 ns at tt, 21.8 at ss_cold, 27.1 at ss_hot, 11.6 at ff_cold and
       15.5 at ff_hot. The held value lies 0.17 to 1.03 mV from the input at phi1e falling.
   * - DR-12
     - ``make stress`` (``switch_stress`` at ff_cold, commit 5e7114c; the switch cells have not
       changed since)
     - Largest VGS, VGD and VDS 2.032 V, which is 52 mV over the 1.98 V supply, on the switch
       cells' own inverters. It is listed in ``signoff/pending``.
   * - DR-14
     - ``make margins`` (``loop`` at every corner on the schematic)
     - Differential phase margin 66.9 to 76.7 degrees and gain margin 11.1 to 12.3 dB. The lower
       common-mode loop's phase margin is 71.2 to 75.7 degrees, and the common-mode loops' gain
       margins are 34.1 dB or more. The output loop crosses unity at 7.2 to 12.2 MHz with 22.0 to
       25.6 dB of DC gain.
   * - DR-17
     - ``make long-hold`` (``long_hold`` at ff_hot)
     - One sample held for 64 periods, with track_en low for 63 of them and the full-scale sine
       still at the input. The held differential output droops by 0.095 mV over the long hold
       (0.015 mV/us), the sample lies 0.19 mV from the input at its sampling edge, and the output
       common mode stays within 6.2 mV of vcm.
   * - DR-22
     - ``make stress-circuit`` (``stress_sine`` and ``stress_settle`` at ff_cold, commit 5e7114c)
     - Not run again on the push-pull design. On the class-A design both benches read VGS
       2.074 V, VGD 2.072 V and VDS 2.074 V, 95 mV over the supply, on the top booster's delay
       inverter, and at most 29 mV over it on boosted devices. It is listed in ``signoff/pending``.
   * - DR-24
     - ``make thd-seeds`` (``sine`` at tt and ss_hot, 10 seeds each)
     - Every seed passes the lead-in check. THD from -108.5 to -96.3 dBc at tt and from -98.8 to
       -93.7 dBc at ss_hot, against -106.1 and -96.2 dBc without mismatch. The held error reaches
       0.30 to 4.54 mV at tt and 0.57 to 4.86 mV at ss_hot, because the seeded offset appears in
       it. Miss: seed 10, whose offset is the largest of the seeds (4.2 to 4.3 mV in the offset
       bench), is over the 3 mV of the held error at both corners.
   * - DR-26, DR-33
     - ``make saturation`` (``saturation`` at every corner on the schematic, commit 685d9ff)
     - Every OTA device is saturated in the hold phase's operating point, with at least 67.1 mV of
       VDS over its own VDSAT at tt, 36.7 at ss_cold (PMOS loads), 48.1 at ss_hot (tail), 70.6 at
       ff_cold and 27.1 at ff_hot (PMOS cascodes). The headroom check from the labelled nets, with
       each corner's own floors, reads 38.2 to 71.6 mV. The 50 mV goal is open.
   * - DR-31
     - ``make crossings`` (each block's bench at ff_hot_low_vdd, ss_hot_fast_passives and
       ff_cold_slow_passives)
     - Every bench runs and passes its lead-in check, the settle bench at ff_hot_low_vdd included.
       Settling 21.5, 23.9 and 16.5 ns; held error 0.41, 0.33 and 0.22 mV; THD -100.3, -97.9 and
       -102.6 dBc; gain 72.7, 77.1 and 84.1 dB; differential phase margin 68.7, 74.0 and 76.0
       degrees with gain margin 10.8, 10.4 and 11.1 dB; start-up 0.90, 0.90 and 0.98 us. Miss: the
       input switch's on-resistance reads 157.5 Ohm at ss_hot_fast_passives against its 150 Ohm
       budget (135.2 and 41.7 Ohm at the other two). The switch cells' stress reads 2.032 V at
       ff_cold_slow_passives, as at ff_cold.
   * - DR-35
     - ``make poles`` (``hold_poles`` and ``hold_poles_long`` at every corner on the schematic)
     - No pole of normal hold or of a long-hold's track phase lies in the right half-plane at any
       corner, with the first-stage common-mode loop's positive path through Cs included. The
       slowest pole everywhere is the real pole of the replica's filtered tail gate, at 0.78 to
       1.04 MHz. The slowest differential pole in normal hold is 73.2 MHz (damping 0.96) at tt,
       118.1 MHz (0.97) at ff_cold, 96.2 MHz (0.90) at ff_hot, 46.0 MHz (0.98) at ss_hot and a real
       pole at 35.4 MHz at ss_cold. In the track phase it is a real pole at 52.3 to 96.7 MHz, and at
       ff_hot the output common-mode loop's slowest pair lies at 5.5 MHz with damping 0.88.
   * - Input range
     - ``make input-cm`` (``sine`` at every corner with ``--at input_cm``, run at 0.8 and 1.0 V and
       then at 0.95 V on commit b79dda1)
     - The sine bench passes at both ends at every corner: held error 0.22 to 0.58 mV and THD
       -102.1 to -89.5 dBc at 0.8 V, 0.11 to 0.50 mV and -106.1 to -91.8 dBc at 0.95 V. Miss at
       1.0 V, which the datasheet does not claim: at ss_cold the output common mode ends the lead-in
       10.58 mV from vcm, at ff_cold the output loop's control node moves 0.117 mV a period, and at
       ss_hot ngspice wrote a record whose time does not increase.

The crossing corners combine the ends of the specification's ranges that the locked corners leave
out. ff_hot_low_vdd is fast transistors at 1.62 V and 125 C with low resistance and capacitance,
ss_hot_fast_passives is slow transistors at 1.62 V and 125 C with low resistance and capacitance,
and ff_cold_slow_passives is fast transistors at 1.98 V and -40 C with high resistance and
capacitance. The smallest bootstrapped VGS at ff_hot_low_vdd is 1.29 V, 0.80 vdd, on its budget's
edge. The noise bench and the seeded ripple and offset benches were not run at the crossings.
