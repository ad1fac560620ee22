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
     - Not built yet: the controller's bench (listed in ``signoff/pending``).
   * - DR-11
     - low
     - model_sndr was locked 0.04 dB easier than the THD and noise limits allow.
     - Locked at 61.44 dB.
     - model_sndr (not built yet).
   * - DR-12
     - low
     - The stress budget counted gate to bulk, which is harmless with the channel inverted.
     - VGS, VGD and VDS are counted against vdd, junctions against breakdown.
     - ``switch_stress`` bench at every corner, recorded at ff_cold by ``make stress``.
   * - DR-13
     - low
     - The kit's sky130hd Liberty reaches neither 125 C nor 1.98 V.
     - The flow's corners are ss_100C_1v60 and ff_n40C_1v95, as the datasheet will state.
     - Not built yet: the flow (listed in ``signoff/pending``).
   * - DR-14
     - low
     - Once ota_core is drawn, CI no longer judges the schematic's phase margin.
     - A make target keeps the schematic's phase margin at every corner on record.
     - Not built yet: the layout (listed in ``signoff/pending``).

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
     - Not built yet: a 64-period transistor run at ff_hot (listed in ``signoff/pending``).
   * - DR-18
     - medium
     - The levels of track_en and zero_en in zero-input mode were not defined, so the controller and
       the clock driver could each assume a different encoding.
     - The truth table in the datasheet: (1, 0) normal, (1, 1) zero-input, (0, x) hold without
       track. The offset bench drives (1, 1).
     - The offset bench; the controller's outputs are not built yet (listed in
       ``signoff/pending``).

Recorded runs
-------------

The runs that the first review names were made once on the schematic with ``signoff sim`` and
are recorded here. They are not part of CI.

.. list-table::
   :header-rows: 1
   :widths: 10 30 60

   * - Id
     - Run
     - Result
   * - DR-1
     - ``make ron`` (``switch_ron`` at ss_cold and ff_cold)
     - Largest on-resistance over each switch's terminal range, ss_cold then ff_cold: input
       switch 91 and 42 Ohm, flip switch 91 and 42 Ohm, one top-plate switch 237 and 143 Ohm,
       top plates differentially 116 and 63 Ohm, first-stage short 567 and 250 Ohm, output short
       483 and 293 Ohm. The smallest bootstrapped VGS is 1.43 V (0.89 vdd) and 1.69 V (0.85 vdd).
   * - DR-6
     - ``make settle-seeds`` (``settle`` at ss_hot, 10 seeds)
     - Settling of the 1 V step from 17.7 to 19.4 ns over the 10 seeds, with the seed-free run at
       18.3 ns. Every seed passed the lead-in check, so the first stage started each hold balanced.
   * - DR-12
     - ``make stress`` (``switch_stress`` at ff_cold)
     - Largest VGS 2.042 V, VGD 2.043 V and VDS 2.042 V, which is 63 mV over the 1.98 V supply.
       The excess comes from edge overshoot on the internal delayed clocks of the bootstrap cells
       and a 22 mV dip of the boost capacitor's bottom plate. It is listed in
       ``signoff/pending``.
