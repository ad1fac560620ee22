# lapwing-hold

lapwing-hold is a fully differential bootstrapped flip-around track-and-hold on SKY130. It is the
front end of a 10-bit, 10 MS/s ADC that senses output voltage and phase current in a multiphase buck
PMIC, and it must settle to 0.05% within 40 ns of hold while the regulators shake a shared 1.8 V
supply, from 1.62 to 1.98 V and -40 to 125 C.

Each side samples its input on a 1 pF MIM capacitor through a constant-VGS bootstrapped switch, with
bottom-plate sampling. In hold the same capacitors are flipped around a two-stage OTA with cascode
(Ahuja) compensation, so the held output equals the sampled input with no capacitor ratio in the
gain. Full scale is 1 Vpp differential around a 0.9 V common mode. The second stage is push-pull:
each sink's gate has its own switched-capacitor CMFB network, which sets the whole gate's level,
and a 200 fF capacitor from its side's first-stage output, so a falling output is not limited to
the sinks' quiescent current.

```
            phi1                Cs 1 pF
  inp ─100Ω─[S_in]─┬── botp ──┤├── topp ──(−)─┐
                   └─[S_flip]── outp          │
                                              ├── ota_core ──┬── outp ──[S_next]── 0.5 pF
                   ┌─[S_flip]── outn          │   (Ahuja Cc) └── outn ──[S_next]── 0.5 pF
  inn ─100Ω─[S_in]─┴── botn ──┤├── topn ──(+)─┘
            phi1                Cs 1 pF

  S_in, S_flip, S_next: bootstrapped NMOS switches (S_flip and S_next on phi2)
  topp, topn: joined and tied to vcm on phi1e by boosted NMOS (gate_booster)
  outputs and first-stage outputs shorted from phi1 to phi2 (latch in clock_driver)
  output CMFB once for each sink's gate, with the side's o1 coupled in (push-pull);
  first-stage CMFB on the PMOS loads; bias from iref
```

## Operation

The bench supplies three non-overlapping clocks at 10 MHz. During phi1 (track) the bootstrapped
switches connect the bottom plates to the inputs, and the top plates are joined to each other and to
vcm on phi1e. phi1e falls at 47 ns and freezes the charge on the top plates, then phi1 opens the input
switches at 48 ns. During phi2 (hold, from 50 ns) the flip switches join each bottom plate to its OTA
output, and the next stage samples the output when phi2 falls at 98 ns. A latch in `clock_driver`,
set by phi1 and cleared by phi2, shorts the OTA outputs and the first-stage outputs from the start of
track to the start of hold, so each hold starts balanced.

### Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | in | 1 Vpp differential around 0.9 V, from 100 Ohm per side |
| outp, outn | out | held output into the next stage's bootstrapped switch and 0.5 pF |
| vcm | in | 0.9 V reference, through 1 kOhm with 10 pF to vss |
| iref | in | 10 uA reference current flowing into the pin |
| phi1, phi1e, phi2 | in | clocks, 0 to vdd |
| track_en, zero_en | in | mode levels from the controller |

### Modes

The levels of track_en and zero_en select what the internal clocks do. The controller
`lapwing_ctrl` (`rtl/lapwing_ctrl.sv`) drives them from two tester pins, test[1:0], through a
two-flop synchroniser clocked by phi2: 00 normal, 01 zero-input, 10 long-hold, 11 reserved and
normal. The transistor benches drive the levels through 1 kOhm. The offset bench and the long-hold
run take them from `benches/controller_levels.spice`, which the controller's bench writes from the
levels that it checks, so both sides use one encoding.

| track_en | zero_en | mode | top plates to vcm | input switches | zero-input switches | flip switches | output shorts |
|---|---|---|---|---|---|---|---|
| 1 | 0 | normal | on phi1e | on phi1 | off | on phi2 | phi1 rise to phi2 rise |
| 1 | 1 | zero-input | on phi1e | off | on phi1 | on phi2 | phi1 rise to phi2 rise |
| 0 | x | hold without track | off | off | off | always on | off |

In a long hold the controller keeps track_en at 0 for 63 of 64 periods. The flip switches then stay
closed, the output is one steady held value that droops slowly, and the CMFB networks keep refreshing
on the ungated clocks. track_en and zero_en change only at phi2 rising, while the flip switches are
already closed.

## Results

The OTA core is drawn, and every row below is judged with its extracted layout (capacitance only)
inside the whole circuit, with the other cells as schematic. The figures come from one run of
`signoff run signoff/lapwing.toml` on commit b79dda1, read from its `spec/values.csv` and bench
logs, except the model's two rows, which come from the model bench at every corner on commit
fa0d663 (`signoff sim signoff/lapwing.toml model`), after its fit was given a fallback. The
datasheet, `doc/datasheet.md`, gives every row at every corner, the modes and how a tester uses
them, and the main plots. The seeded column gives the range over 10 seeds at each of the five
corners from the same run. Noise is the .noise estimate of the hold phase plus the sampled kT/C
term, at 125 C at each corner, so the two ss corners and the two ff corners read the same.

| figure | limit | tt | corner range | seeded range | status |
|---|---|---|---|---|---|
| held error of a 1 Vpp sine (mV) | at most 3 | 0.240 | 0.116 to 0.497 | | met |
| THD, 64-sample coherent record (dBc) | at most -64, stretch -70 | -106.1 | -106.1 to -96.2 | | met |
| settling of a 1 V step to 0.05% (ns) | at most 40 | 16.9 | 13.7 to 30.1 | | met |
| settling, project goal (ns) | at most 25 | 16.9 | 13.7 to 30.1 | | open at ss_hot |
| OTA DC gain (dB) | at least 66 | 83.3 | 75.0 to 84.2 | | met |
| hold-loop phase margin, differential (deg) | at least 55 | 75.7 | 67.3 to 77.5 | | met |
| hold-loop phase margin, lower CMFB loop (deg) | at least 55 | 74.9 | 71.3 to 75.6 | | met |
| hold-loop gain margin, differential (dB) | goal, at least 10 | 10.70 | 10.41 to 11.75 | | met |
| hold-loop gain margin, lower CMFB loop (dB) | goal, at least 10 | 38.6 | 37.0 to 40.0 | | met |
| held ripple for 20 mVpp at 1 MHz on vdd (mVpp) | at most 0.2 | | | 0.0017 to 0.029 | met |
| input-referred noise at 125 C (uVrms) | at most 200 | 164.1 | 156.3 to 172.5 | | met |
| power at 10 MS/s (mW) | at most 4 at tt | 3.57 | | | met |
| zero-input offset, magnitude (mV) | stretch, within 5 | | | 0.001 to 4.34 | met |
| start-up from vdd at 1.62 V on a 1 us supply ramp (us) | at most 5 | 0.90 | 0.50 to 1.08 | | met |
| sizing prediction error of the OTA step (%) | at most 20 | 7.9 | | | met |
| model against transistors, 0.05% settling (%) | at most 15 | 2.9 | 2.9 to 24.8 | | open at ss_hot, ff_hot |
| model SNDR, 4096 samples (dB) | at least 61.44 | 70.9 | 69.1 to 72.4 | | met |
| controller bench failures and unknowns after reset | 0 each | 0 and 0 | | | met |
| controller setup and hold slack (ns), routing violations | at least 0, 0 | 77.63, 0.156, 0 | | | met |
| input switch on-resistance over 0.65 to 1.15 V (Ohm) | at most 150 | 85.8 | 43.4 to 145.1 | | met |
| smallest saturation margin over the device's own VDSAT (mV) | goal, at least 50 | 69.7 | 20.8 to 72.7 | | open at ss_cold, ff_hot |

The bench figures that are printed and not gated read as follows at tt and over the corners. The
hold start lifts the output common mode by 30.2 mV at tt (14.6 to 82.8 mV), and 20 ns into the
stretched hold the common mode lies 11.0 mV (7.2 to 13.0 mV) from its level one ripple period
later, most of which is the held value's own common-mode shift while the CMFB does not refresh.
The output common-mode loop crosses unity at 9.0 MHz (6.8 to 11.5 MHz) with 24.5 dB of DC gain
(21.9 to 25.5 dB), the first-stage loop at 12.3 MHz (9.4 to 14.5 MHz) and the differential loop at
60.5 MHz (43.0 to 83.9 MHz). Over the 100 seeded ripple and offset runs the output common mode ends
the lead-in between -8.5 and 8.2 mV from vcm.

The push-pull second stage took the common-mode tail out of the differential settling, but at
ss_hot the step still settles in 30.1 ns against the project's 25 ns goal, with a slow tail from the
first-stage CMFB's refresh capacitors on the Ahuja node, and the model misses its 15% there and at
ff_hot for the same reason. The headroom goal is missed by the PMOS loads at ss_cold and the PMOS
cascodes at ff_hot. These, the switch stress and one planted fault that no row catches any more are
open in `signoff/pending`, with their attempts in `doc/design_notes.rst`.

The seeded runs of the records have their own misses. In `make thd-seeds` seed 10, whose offset
is the largest of the seeds (4.2 to 4.3 mV), misses the 3 mV of the held error at tt and ss_hot. In
`make settle-seeds` one seed at ss_hot stops with the output common mode 10.35 mV from vcm. At the
ss_hot_fast_passives crossing the input switch reads 157.5 Ohm against its 150 Ohm budget.
`doc/design_review.rst` records these runs, the crossings of the ranges and the input
common-mode range.

The loop figures on the schematic (`make margins` on commit b79dda1) sit beside the extracted ones.

| figure | schematic, every corner | extracted, every corner |
|---|---|---|
| phase margin, differential (deg) | 66.9 to 76.7 | 67.3 to 77.5 |
| gain margin, differential (dB) | 11.1 to 12.3 | 10.41 to 11.75 |
| phase margin, lower CMFB loop (deg) | 71.2 to 75.7 | 71.3 to 75.6 |
| gain margin, lower CMFB loop (dB) | 34.1 or more | 37.0 or more |

The OTA core's own configuration passes DRC in KLayout and Magic, LVS and extraction. Its DC gain,
with the extracted core alone and its bias and CMFB networks as schematic, reads 82.4 dB at tt and
74.8 to 83.3 dB over the corners against at least 66 (`signoff run signoff/ota_core.toml` on
commit 35f5567, SIGNOFF PASS). The core measures 160 by 130 um. Each row with a supply source has
a met3 rail labelled vss or vdd, so connect the supplies to every rail. The design notes give each
rail's hand estimate of its drop, at most 0.56 mV (Layout of the OTA core, Supply return of the
second stage).

![OTA core layout](doc/ota_core_layout.png)

The whole `signoff run signoff/lapwing.toml` on commit b79dda1 took 32 minutes of wall time on 8
cores while the records ran beside it. `.ci/run` on a clean clone of commit e1d722a, with an empty
HOME, took 27 min 19 s in all. A run on commit c665703 took 31 min 37 s while other simulations
shared the cores.

## Running it

On a fresh machine, first install the Python packages with
`python3 -m pip install -r requirements.txt`. Then, from the project root, the main job runs the
sine bench at the typical corner and prints the held samples' error, THD and power:

```
make sim BENCH=sine CORNER=tt
```

The tests run with:

```
make test
```

`make gmid` sweeps the gm/ID tables and `make size` sizes the OTA from them. Both write generated
files that are committed with their generators. `make layout` draws the OTA core into
`build/gds/ota_core.gds`, which the sign-off configuration extracts. Every target that simulates the
extracted core, `make sim` and `make signoff` among them, draws it first when the file is missing or
older than `layout/ota_core.py` or `spice/ota_core.spice`. `make layout-png` pictures it in `doc/`.

The logic, the flow and the model have their own targets.

| target | what it runs |
|---|---|
| `make logic` | the controller's self-checking bench around the model, and its reset test |
| `make levels` | writes `benches/controller_levels.spice` from the controller's bench |
| `make flow` | the stock OpenROAD flow on the controller, with its slack and routing figures |
| `make model CORNER=tt` | the model bench at one corner |
| `make model-params` | writes `model/lapwing_th_tt.params`, the parameters that the controller's bench uses |
| `make plots` | the datasheet's plots, from the last whole run in `build/signoff/lapwing` |

The runs that are too long for CI have their own targets, and `make records` runs them all. They
write under `build/records`, two simulations at once unless you set `JOBS`.

| target | what it records |
|---|---|
| `make margins` | the loop bench on the schematic at every corner |
| `make saturation` | each OTA device's saturation on the schematic at every corner |
| `make poles` | the hold circuit's closed-loop poles on the schematic at every corner, in normal hold and in a long-hold's track phase |
| `make ron`, `make stress` | switch on-resistance at the cold corners, switch stress at ff_cold |
| `make stress-circuit` | stress of every boosted device inside the whole circuit at ff_cold |
| `make thd-seeds` | the sine bench with ten seeds at tt and ss_hot |
| `make settle-seeds` | the settle bench with ten seeds at every corner |
| `make crossings` | each block's bench at the three crossings of the ranges |
| `make long-hold` | one sample held for 64 periods at ff_hot |
| `make settle-ramp` | settling with the input ramping at the sampling edge |
| `make input-cm` | the sine bench at both ends of the input common-mode range, 0.8 and 0.95 V, at every corner |

## Sign-off

The project needs `signoff`, the sign-off command of this workplace, on the path. CI runs
`signoff run` on each configuration in `signoff/` after building everything from source. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
is listed in `signoff/pending`, which CI prints. That list also names every part that is not built
yet.

The project also needs ngspice 45 and the sky130A kit under `$PDK_ROOT`, Icarus Verilog 13 or newer
first on the path (Debian's Icarus 12 cannot read the model), and the stock OpenROAD flow scripts in
`$FLOW_HOME` with Yosys, OpenROAD and KLayout. Python 3 with numpy, scipy, matplotlib and pytest runs
the sizing code, the bench measurements, the plots and the tests. `.ci/run` installs the Python
packages and the Debian packages that it can, and stops when a tool is missing.

## Folders

| folder | contents |
|---|---|
| spice/ | leaf cells, one subcircuit a file, and the top `lapwing_th.spice` |
| benches/ | ngspice decks, one a bench, and their shared harness |
| lapwing/ | gm/ID tables, pole-positioning sizing, bench measurements, the model, logic and flow benches, plots |
| signoff/ | the sign-off configuration, the locked limits' copy and the pending list |
| layout/ | the OTA core's gdstk script and its picture script |
| rtl/, tb/ | the test-mode controller and the SystemVerilog benches |
| model/ | the real-number model and its typical parameters |
| flow/ | the OpenROAD flow's configuration and constraints for the controller |
| tests/ | pytest, own inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, design review table, design notes and plots |
