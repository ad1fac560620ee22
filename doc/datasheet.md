# lapwing-hold datasheet

lapwing-hold is a fully differential bootstrapped flip-around track-and-hold on SKY130 (sky130A,
1.8 V devices). It is the front end of a 10-bit, 10 MS/s ADC that senses output voltage and phase
current in a multiphase buck PMIC. It settles to 0.05% within 40 ns of hold while the regulators
disturb a shared 1.8 V supply, from 1.62 to 1.98 V and from -40 to 125 C.

Each side samples its input on a 1 pF MIM capacitor through a constant-VGS bootstrapped NMOS switch,
with bottom-plate sampling. In hold the same capacitors are flipped around a two-stage OTA with
cascode (Ahuja) compensation, so the held output equals the sampled input with no capacitor ratio in
the gain. Two switched-capacitor CMFB loops set the output and first-stage common modes, and a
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
  cmfb twice (output and first stage), bias from iref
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

The rows below hold with the inputs at a 0.9 V common mode. The benches do not sweep the input
common mode, so keep it at vcm within a few tens of mV.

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

RESULTS

## Plots

The plots are drawn by `make plots` (`python3 -m lapwing.plots`) from the whole run named above.

PLOTS

## Real-number model

`model/lapwing_th_model.sv` is a SystemVerilog model with real-valued ports (vinp, vinn in,
voutp, voutn out) and the same clock and mode pins as the circuit. Each side tracks its input
through a first-order lag whose time constant is (100 Ohm + ron(v)) Cs, where ron is a quadratic in
the input voltage. At phi1e falling it samples the differential value plus a kT/C draw of variance
2kT(Cs + Cp)/Cs^2 from a seeded generator. In hold the output follows the step response of the
closed loop H(s) = alpha wn^3 / ((s + alpha wn)(s^2 + 2 zeta wn s + wn^2)), in closed form, toward
the sample times 1/(1 + 1/(a0 beta)). The response starts after the hold-start delay of the clock
path.

The model bench (`python3 -m lapwing.model_bench`, bench `model`) simulates the blocks at each
corner through the sign-off's models and netlists: the OTA's DC gain in its hold network, the
closed loop from the hold loop's return ratio (fitted up to its -3 dB frequency), the input switch's
resistance over 0.65 to 1.15 V, Cs and the feedback factor, and the hold-start delay. It writes the
parameters, runs the model on a 1 V step and on a 4096-sample coherent sine (449 cycles, 1.096 MHz),
and simulates the whole circuit's step on transistors with the extracted core for the comparison.

MODEL

## Controller implementation

The controller is synthesisable SystemVerilog (`rtl/lapwing_ctrl.sv`). Its self-checking bench
(`tb/lapwing_ctrl_tb.sv`) runs it around the real-number model in every mode, across all twelve mode
changes and across resets at several points of the period, including rst_n falling at 46.9 ns inside
phi1 in every mode. The reset test (`tb/lapwing_ctrl_reset_tb.sv`) counts every unknown output after
the first phi2 rising edge in reset.

The stock OpenROAD flow takes the controller to a routed sky130hd layout (`python3 -m lapwing.flow`).
It times phi2 at 100 ns with a 5% derate at two Liberty corners, ss_100C_1v60 and ff_n40C_1v95.
The kit's sky130hd Liberty reaches neither 125 C nor 1.98 V, so these are the slowest and fastest
corners that can be timed. The 100 ns period leaves a wide margin for the difference.

FLOW

## What was not run

NOTRUN
