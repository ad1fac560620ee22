# lapwing-hold datasheet

lapwing-hold is a fully differential bootstrapped flip-around track-and-hold on SKY130 (sky130A,
1.8 V devices). It is the front end of a 10-bit, 10 MS/s ADC that senses output voltage and phase
current in a multiphase buck PMIC. It settles to 0.05% within 40 ns of hold while the regulators
disturb a shared 1.8 V supply, from 1.62 to 1.98 V and from -40 to 125 C.

Each side samples its input on a 1 pF MIM capacitor through a constant-VGS bootstrapped NMOS switch,
with bottom-plate sampling. In hold the same capacitors are flipped around a two-stage OTA with
cascode (Ahuja) compensation, so the held output equals the sampled input with no capacitor ratio in
the gain. The OTA's second stage is push-pull: each NMOS sink's gate has its own switched-capacitor
CMFB network, which senses both outputs and sets the whole gate's level, and a 200 fF capacitor
couples the same side's first-stage output onto it, so the sink of a falling output pulls harder as
its driver lets go. A third switched-capacitor network sets the first stage's common mode, and a
cascode bias network runs from a 10 uA reference current. A small controller, `lapwing_ctrl`,
selects the production test modes from two tester pins.

## Block diagram

```
            phi1                Cs 1 pF
  inp ─100Ω─[S_in]─┬── botp ──┤├── topp ──(−)─┐
                   └─[S_flip]── outp          │
                                              ├── ota_core ──┬── outp ──[S_next]── 0.5 pF
                   ┌─[S_flip]── outn          │   (Ahuja Cc) └── outn ──[S_next]── 0.5 pF
  inn ─100Ω─[S_in]─┴── botn ──┤├── topn ──(+)─┘
            phi1                Cs 1 pF

  test[1:0] ──> lapwing_ctrl (phi2) ──> track_en, zero_en ──> clock_driver

  S_in, S_flip: bootstrapped NMOS switches (S_flip on phi2); S_next is the next stage's
  topp, topn: joined and tied to vcm on phi1e by boosted NMOS switches
  outputs and first-stage outputs shorted from phi1 to phi2
  output CMFB once for each sink's gate, with the side's o1 coupled in (push-pull);
  first-stage CMFB on the PMOS loads; bias from iref
```

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, shared with the PMIC's regulators and logic |
| inp, inn | in | 1 Vpp differential around 0.9 V, each from a source of 100 Ohm |
| outp, outn | out | held output into the next stage's bootstrapped switch and 0.5 pF per side |
| vcm | in | 0.9 V reference, through 1 kOhm with 10 pF to vss |
| iref | in | 10 uA reference current flowing into the pin |
| phi1, phi1e, phi2 | in | non-overlapping clocks, 0 to vdd, 200 ps edges |
| test[1:0] | in | tester pins of the controller |
| rst_n | in | controller reset, active low |
| track_en, zero_en | internal | mode levels from the controller to the clock driver |

## Operating conditions

| condition | value |
|---|---|
| supply vdd | 1.62 to 1.98 V, with 20 mVpp of ripple at 1 MHz |
| temperature | -40 to 125 C |
| sample rate | 10 MS/s (period 100 ns) |
| input | 1 Vpp differential full scale, 0.9 V common mode |
| reference current | 10 uA |
| load | the next stage's bootstrapped switch and 0.5 pF per side, reset to vcm during phi1 |

The rows below are measured with the inputs at a 0.9 V common mode, and the sine bench also passes
with it at 0.8 and 0.95 V at every corner (Common mode, under Performance). Keep the inputs' common
mode within 0.8 to 0.95 V.

## Timing

The clocks are supplied from outside at 10 MHz. Each time is a 50% point within the 100 ns period.

| event | time |
|---|---|
| phi1 and phi1e rise, output shorts close | 2 ns |
| phi1e falls (sampling instant) | 47 ns |
| phi1 falls | 48 ns |
| phi2 rises (hold starts), shorts open | 50 ns |
| settled to 0.05% | by 90 ns |
| phi2 falls (the next stage samples) | 98 ns |

## Modes

The controller takes test[1:0] through a two-flop synchroniser clocked by phi2 rising and drives
track_en and zero_en from registers clocked by phi2 rising. A pin change reaches the levels at the
third phi2 rising edge after it. The levels change only at phi2 rising, while the flip switches are
already closed, so no mode change and no reset can cut a phase short.

| test[1:0] | mode | track_en | zero_en | what the circuit does |
|---|---|---|---|---|
| 00 | normal | 1 | 0 | tracks the inputs on phi1, holds on phi2 |
| 01 | zero-input | 1 | 1 | the bottom plates track vcm instead of the inputs, so the held output is the offset and pedestal |
| 10 | long-hold | 1 for one period in 64, else 0 | 0 | each sample is held for 64 periods |
| 11 | reserved | 1 | 0 | acts as normal |

With track_en at 0 the input and top-plate switches stay open, the flip switches stay closed and the
output shorts are not set, so the output is one steady held value that droops slowly. The CMFB
networks keep refreshing on the ungated clocks. A long-hold entered from another mode, or from
reset, starts with its track period.

rst_n clears the controller asynchronously, but the level registers take their reset values,
normal mode (1, 0), only at the next phi2 rising edge, and the release is synchronous. Hold rst_n
low for at least one phi2 rising edge.

### Using the modes on a tester

1. Reset, then set test to 01 and wait three periods. Read the held output at the end of phi2. Its
   differential value is the offset and pedestal, whatever the inputs carry.
2. Set test to 10 and wait three periods. The output is held for 64 periods at a time, so reading
   it at the end of each of those periods gives the droop of one sample.
3. Set test to 00 to return to normal sampling.

## Performance

Every figure below comes from one run of `signoff run signoff/lapwing.toml` on commit b79dda1,
read from its `spec/values.csv` and bench logs, except the model's two rows, which come from the
model bench at every corner on commit fa0d663 (`signoff sim signoff/lapwing.toml model`).
Transistor figures are simulated with the OTA core's extracted layout (capacitance only) inside the
whole circuit, and the other cells as schematic with junction areas and estimated wire loads. The
corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C), ff_cold (1.98 V,
-40 C) and ff_hot (1.98 V, 125 C), with high resistors and capacitors at the slow corners and low
ones at the fast corners. Every transient bench carries 20 mVpp of 1 MHz ripple on vdd through
1 Ohm.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | source |
|---|---|---|---|---|---|---|---|
| held error of a 1 Vpp sine (mV) | at most 3 | 0.240 | 0.216 | 0.497 | 0.116 | 0.380 | transistors, extracted core |
| settling of a 1 V step to 0.05% (ns) | at most 40 | 16.89 | 17.80 | 30.09 | 13.67 | 17.44 | transistors, extracted core |
| OTA DC gain (dB) | at least 66 | 83.26 | 79.11 | 77.04 | 84.20 | 75.02 | extracted core |
| hold-loop phase margin, differential (deg) | at least 55 | 75.70 | 77.54 | 75.45 | 74.90 | 67.27 | extracted core |
| hold-loop phase margin, lower CMFB loop (deg) | at least 55 | 74.94 | 75.45 | 75.56 | 72.38 | 71.27 | extracted core |
| THD, 64-sample coherent record (dBc) | at most -64 | -106.1 | -102.8 | -96.2 | -99.6 | -98.8 | transistors, extracted core |
| held ripple, worst of 10 seeds (mVpp) | at most 0.2 | 0.0132 | 0.0294 | 0.0098 | 0.0085 | 0.0170 | transistors, extracted core, mismatch |
| input-referred noise at 125 C (uVrms) | at most 200 | 164.1 | 156.3 | 156.3 | 172.5 | 172.5 | .noise estimate plus kT/C, extracted core |
| power at 10 MS/s (mW) | at most 4 at tt | 3.568 | 2.992 | 2.991 | 4.261 | 4.221 | transistors, extracted core |
| THD, stretch (dBc) | at most -70 | -106.1 | -102.8 | -96.2 | -99.6 | -98.8 | transistors, extracted core |
| zero-input offset, worst of 10 seeds (mV) | stretch, within 5 | 4.299 | 4.286 | 4.345 | 4.195 | 4.222 | transistors, extracted core, mismatch |
| start-up from vdd at 1.62 V on a 1 us supply ramp (us) | at most 5 | 0.897 | 0.497 | 0.898 | 0.979 | 1.079 | transistors, extracted core |
| sizing prediction error of the OTA step (%) | at most 20 | 7.94 | | | | | transistors, extracted core |
| model against transistors, 0.05% settling (%) | at most 15 | 2.92 | 5.65 | 24.82 | 14.29 | 15.81 | model and transistors |
| model SNDR, 4096 samples (dB) | at least 61.44 | 70.86 | 72.37 | 70.27 | 71.12 | 69.11 | model |
| controller bench failures | 0 | 0 | | | | | Icarus, no corners |
| unknown outputs after reset | 0 | 0 | | | | | Icarus, no corners |
| worst setup slack (ns) | at least 0 | 77.63 | | | | | OpenROAD, its own corners |
| worst hold slack (ns) | at least 0 | 0.156 | | | | | OpenROAD, its own corners |
| violations after routing | 0 | 0 | | | | | OpenROAD |
| input switch on-resistance (Ohm) | at most 150 | 85.8 | 94.4 | 145.1 | 43.4 | 101.3 | schematic |
| gain margin, differential (dB) | goal, at least 10 | 10.70 | 10.41 | 10.63 | 10.86 | 11.75 | extracted core |
| gain margin, lower CMFB loop (dB) | goal, at least 10 | 38.56 | 38.94 | 40.00 | 36.98 | 39.47 | extracted core |
| settling of the 1 V step (ns) | goal, at most 25 | 16.89 | 17.80 | 30.09 | 13.67 | 17.44 | transistors, extracted core |
| saturation margin over own VDSAT (mV) | goal, at least 50 | 69.7 | 44.2 | 50.3 | 72.7 | 20.8 | extracted core |

Power is a row at tt only. The other corners' power is printed for information, and at the fast
corners it exceeds 4 mW. The noise row is taken at 125 C at every corner, so the two slow and the
two fast corners read the same. The start-up row is measured on a 1 us supply ramp with vcm and
iref present from the start, and its figures hold for that ramp alone.

### Common mode

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| output common mode's kick at the hold start (mV) | 30.2 | 14.6 | 17.5 | 31.7 | 82.8 |
| common mode 20 ns into a stretched hold, from its level 1 us later (mV) | 11.0 | 7.2 | 13.0 | 11.3 | 11.1 |
| output common-mode loop, unity crossing (MHz) | 8.98 | 9.51 | 6.78 | 11.50 | 7.93 |
| output common-mode loop, DC gain (dB) | 24.5 | 24.3 | 21.9 | 25.5 | 24.3 |
| first-stage common-mode loop, unity crossing (MHz) | 12.3 | 13.1 | 9.9 | 14.5 | 9.4 |
| differential loop, unity crossing (MHz) | 60.5 | 59.2 | 43.0 | 83.9 | 58.5 |

The output common mode is held within 10 mV of vcm, the window of every transient bench's lead-in.
Over the 100 seeded ripple and offset runs it ends the lead-in between -8.5 and 8.2 mV from vcm. It
moves further within a hold: the figures above are printed, not gated, and the 20 ns figure is
mostly the held value's own common-mode shift, which the CMFB does not refresh away in a stretched
hold.

The rows hold with the inputs' common mode from 0.8 to 0.95 V. The sine bench was run at both ends
at every corner (`make input-cm`): at 0.8 V the held error is 0.22 to 0.58 mV and THD -102.1 to
-89.5 dBc, and at 0.95 V 0.11 to 0.50 mV and -106.1 to -91.8 dBc. At 1.0 V it stops at ss_cold and
ff_cold, where the output common-mode loop has not settled by the end of the lead-in.

### Open items

- At ss_hot the step settles in 30.1 ns against the project's goal of 25 ns. The first-stage CMFB's
  refresh capacitors join the Ahuja node through its sharing switches in hold and leave a slow
  tail, which wider switches or smaller capacitors removed only at a cost to the output common
  mode's accuracy or to the CMFB's convergence.
- The model's settling time is more than 15% from the transistors' at ss_hot and ff_hot (see
  Real-number model).
- The smallest saturation margin over a device's own VDSAT is 44.2 mV at ss_cold (PMOS loads) and
  20.8 mV at ff_hot (PMOS cascodes), against the project's goal of 50 mV.
- Outside these rows, the switch cells put up to 52 mV more than vdd across a device at ff_cold,
  and 95 mV inside the whole circuit on the class-A design (not run again), from the overshoot of
  their own inverters on fast clock edges. The boosted devices see at most 29 mV over vdd.

The seeded runs outside CI are recorded in the design review. In ten seeds of the sine bench at tt
and at ss_hot the seed with the largest offset (4.2 mV) misses the held-error limit, because its
offset adds to the held value. Use the zero-input mode to measure and subtract the offset.

## Plots

The plots are drawn by `make plots` (`python3 -m lapwing.plots`) from the whole run named under
Performance, with the model's step and sine from the model bench run named there, whose folders
were put in place of the whole run's model folders before the plots were drawn.

![Settling of the 1 V step at the slowest corner, transistors and model](settling.png)

![Differential hold-loop gain at tt with its phase and gain margins](loop_gain.png)

![Differential output noise density in hold at ss_hot and 125 C](noise_spectrum.png)

![Held samples and spectrum of the model's 4096-sample sine at tt](model_sine.png)

![Layout of the OTA core, 160 by 130 um](ota_core_layout.png)

`make layout-png` draws the layout picture from the layout script, not from the whole run. The core
measures 160 by 130 um. Each row with a supply source has a met3 rail labelled vss or vdd, and each
sink's gate is its own port, ctl2p or ctl2n. Connect the supplies to every rail. From each rail's
pin, the hand estimate of the drop to any source is at most 0.56 mV at 1.3 times the typical
current.

## Real-number model

`model/lapwing_th_model.sv` is a SystemVerilog model with real-valued ports (vinp, vinn in,
voutp, voutn out) and the same clock and mode pins as the circuit. Each side tracks its input
through a first-order lag whose time constant is (100 Ohm + ron(v)) Cs, where ron is a quadratic in
the input voltage. At phi1e falling it samples the differential value plus a kT/C draw of variance
2kT(Cs + Cp)/Cs^2 from a seeded generator. In hold the output settles toward the sample times
1/(1 + 1/(a0 beta)) through the closed loop H(s) = alpha wn^3 / ((s + alpha wn)(s^2 + 2 zeta wn s +
wn^2)), starting after the hold-start delay of the clock path. The model splits that loop into an
integrator, which stands for the OTA's Miller integrator, and the second-order section after it.
The integrator's rate is clipped at the OTA's slew rate, so a large step first ramps and then
settles linearly. A step too small to reach the slew rate follows the closed loop's step response in
closed form, and a larger one is stepped by the exact maps of the free and the clipped loop over
each output step.

The model bench (`python3 -m lapwing.model_bench`, bench `model`) simulates the blocks at each
corner through the sign-off's models and netlists: the OTA's DC gain in its hold network, the
closed loop from the hold loop's return ratio, the input switch's resistance over 0.65 to 1.15 V, Cs
and the feedback factor, the hold-start delay, and the OTA's slew rate in its hold network with its
summing nodes forced 0.6 V apart (`benches/model_slew.sp`, read over 0.1 to 0.4 V of the
differential output). The closed loop's unit step is computed from a rational fit of the whole AC
sweep, and alpha, zeta and wn are fitted to that step with each point's error taken relative to the
error's envelope, so that the fit follows the tail that sets the 0.05% settling time. Where three
poles cannot follow that step (the fit leaves more than 0.3 envelopes of rms error, settles more
than 5% away from the step, or the step does not settle), the bench fits the closed-loop response
up to its -3 dB frequency instead, says so in its log and prints fit_from_step as 0. It writes the
parameters, runs the model on a 1 V step and on a 4096-sample coherent sine (449 cycles, 1.096 MHz),
and simulates the whole circuit's step on transistors with the extracted core for the comparison.
It also fits the hold circuit's own closed-loop poles (`benches/hold_poles.sp`) and prints the
fitted loop's slowest pole beside the circuit's slowest differential and common-mode poles.

The parameters below come from the model bench at each corner on commit fa0d663, read from its
command logs. The closed loop and the OTA's gain are simulated with the extracted OTA core, and the
other blocks as schematic.

| parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| OTA DC gain (dB) | 83.26 | 79.11 | 77.04 | 84.20 | 75.02 |
| fit | step | band | band | band | band |
| alpha | 148.4 | 2.298 | 1.948 | 1.847 | 0.578 |
| zeta | 1.008 | 1.366 | 1.231 | 1.194 | 0.560 |
| omega_n / 2 pi (MHz) | 114.6 | 189.0 | 130.5 | 250.7 | 167.3 |
| OTA slew rate in its hold network (V/us) | 86.6 | 70.7 | 62.9 | 110.2 | 98.6 |
| input switch, largest ron over 0.65 to 1.15 V (Ohm) | 85.8 | 94.5 | 145.3 | 43.4 | 101.5 |
| hold-start delay (ns) | 0.53 | 0.80 | 0.73 | 0.40 | 0.43 |
| feedback factor beta | 0.795 | 0.777 | 0.818 | 0.743 | 0.798 |
| Cs (pF) | 0.999 | 1.123 | 1.123 | 0.882 | 0.882 |
| sampled kT/C noise, differential (uVrms) | 102.2 | 85.9 | 109.4 | 99.2 | 125.0 |
| fitted loop's slowest pole (MHz) | 100.8 | 82.3 | 67.0 | 135.7 | 167.3 |
| hold circuit's slowest differential pole (MHz) | 70.1 | 34.4 | 43.3 | 113.3 | 93.4 |
| model's 0.05% settling (ns) | 16.40 | 18.80 | 22.62 | 11.71 | 14.68 |
| transistors' 0.05% settling (ns) | 16.89 | 17.80 | 30.09 | 13.67 | 17.44 |
| model against transistors (limit 15%) | 2.9% | 5.6% | 24.8% | 14.3% | 15.8% |
| model SNDR, 4096 samples (dB, limit 61.44) | 70.86 | 72.37 | 70.27 | 71.12 | 69.11 |

The model's SNDR is set by the sampled kT/C noise, and its distortion lies below the noise floor.
At ss_hot and ff_hot the transistor step carries the first-stage CMFB's slow tail (Open items),
which a three-pole loop cannot follow, and the model settles 24.8% and 15.8% first. The design
notes give the trace and each attempt (Model against the transistors). Use the model for long
records such as the 4096-sample SNDR, and take the settling time from the transistor figures.

## Controller implementation

The controller is synthesisable SystemVerilog (`rtl/lapwing_ctrl.sv`). Its self-checking bench
(`tb/lapwing_ctrl_tb.sv`) runs it around the real-number model in every mode, across all twelve mode
changes and across resets at several points of the period, including rst_n falling at 46.9 ns inside
phi1 in every mode. The reset test (`tb/lapwing_ctrl_reset_tb.sv`) counts every unknown output after
the first phi2 rising edge in reset.

The stock OpenROAD flow takes the controller to a routed sky130hd layout (`python3 -m lapwing.flow`).
It times phi2 at 100 ns with a 5% derate at two Liberty corners, ss_100C_1v60 and ff_n40C_1v95.
The kit's sky130hd Liberty reaches neither 125 C nor 1.98 V, so these are the slowest and fastest
corners that can be timed. The 5% derate stands in for the difference. It makes every delay 5%
longer in setup checks, for 125 C at the slow corner, and 5% shorter in hold checks, for 1.98 V at
the fast corner, as an allowance and not a timed corner. Setup slack is most of the 100 ns period,
but hold slack does not grow with the period, because a hold check compares the shortest path with
the same phi2 edge. The 0.156 ns of hold slack at ff_n40C_1v95 in the whole run named under
Performance is all the margin that 1.98 V has beyond the early derate and the 0.5 ns clock
uncertainty.

The flow run inside the whole run above reads:

| figure | slow (ss_100C_1v60) | fast (ff_n40C_1v95) | limit |
|---|---|---|---|
| setup slack (ns) | 77.63 | 78.86 | at least 0 |
| hold slack (ns) | 1.44 | 0.16 | at least 0 |
| violations after detailed routing | 0 | | 0 |

The controller synthesises to 14 flip-flops and 37 cells, 102 cells after placement, clock tree and
hold repair, on a die of 60 by 60 um. The flow's layout is not checked in DRC or LVS here, and no
gate-level simulation of the routed netlist was run.

## What was not run

- The model bench was run without mismatch. The crossing corners of the ranges were not run on the
  model, the controller or the flow.
- The input common mode was run at 0.8 and 0.95 V on the sine bench alone, without mismatch. Every
  row was measured with the inputs at 0.9 V.
- The stress of the boosted devices inside the whole circuit (`make stress-circuit`) was not run
  again on the push-pull design.
- The model's two rows come from the model bench run alone at the five corners, after the whole
  run named under Performance, in which the bench stopped at four corners before its fit had a
  fallback.
- The controller was not co-simulated with the transistors. The transistor benches take its levels
  from `benches/controller_levels.spice`, which its bench writes, and the long-hold run at ff_hot
  (`make long-hold`) uses the same file.
- The controller's routed layout was not checked in DRC or LVS, and its routed netlist was not
  simulated. The flow cannot time it at 125 C or 1.98 V because the kit's Liberty stops at 100 C
  and 1.95 V.
- The noise figure is an estimate from .noise of the hold phase plus the sampled kT/C term, because
  ngspice has no periodic noise analysis.
- Mismatch was run only where the specification asks for it (supply rejection and offset, 10 seeds
  at each corner). The seeded sine and settle runs are records outside CI, listed in the design
  review.
