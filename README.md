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
`signoff run signoff/lapwing.toml` on commit c07ebfa, read from its `spec/values.csv` and bench
logs. The datasheet, `doc/datasheet.md`, gives every row at every corner, the modes and how a
tester uses them, and the main plots. The seeded column gives the range over 10 seeds at each of the five corners from the same
run, or, where marked, from `make thd-seeds` (10 seeds at tt and at ss_hot) and
`make settle-seeds` (10 seeds at each corner) on commit 5e7114c, whose circuits and sine and
settle benches are those of c07ebfa. Noise is the .noise estimate of the hold phase plus the sampled kT/C term, at
125 C at each corner, so the two ss corners and the two ff corners read the same.

| figure | limit | tt | corner range | seeded range | status |
|---|---|---|---|---|---|
| held error of a 1 Vpp sine (mV) | at most 3 | 0.238 | 0.113 to 0.499, ss_cold stopped | 0.29 to 4.77 at tt and ss_hot, thd-seeds | open at ss_cold |
| THD, 64-sample coherent record (dBc) | at most -64, stretch -70 | -106.8 | -110.4 to -93.3, ss_cold stopped | -106.9 to -96.1 at tt, -94.5 to -90.2 at ss_hot, thd-seeds | open at ss_cold |
| settling of a 1 V step to 0.05% (ns) | at most 40 | 17.4 | 14.1 to 31.3 | 12.7 to 31.7, settle-seeds | met |
| OTA DC gain (dB) | at least 66 | 84.1 | 75.2 to 85.0 | | met |
| hold-loop phase margin, differential (deg) | at least 55 | 77.7 | 68.3 to 78.7 | | met |
| hold-loop phase margin, lower CMFB loop (deg) | at least 55 | 71.7 | 70.1 to 74.2 | | met |
| hold-loop gain margin, differential (dB) | goal, at least 10 | 10.12 | 10.10 to 11.34 | | met |
| hold-loop gain margin, lower CMFB loop (dB) | goal, at least 10 | 34.8 | 34.2 to 36.7 | | met |
| held ripple for 20 mVpp at 1 MHz on vdd (mVpp) | at most 0.2 | | | 0.0009 to 0.037 | met |
| input-referred noise at 125 C (uVrms) | at most 200 | 167.8 | 160.0 to 174.8 | | met |
| power at 10 MS/s (mW) | at most 4 at tt | 3.57 | | | met |
| zero-input offset, magnitude (mV) | stretch, within 5 | | | 0.008 to 4.26 | met |
| start-up from vdd at 1.62 V (us) | at most 5 | 0.50 | 0.50 to 0.70 | | met |
| sizing prediction error of the OTA step (%) | at most 20 | 6.3 | | | met |
| model against transistors, 0.05% settling (%) | at most 15 | 10.4 | 10.4 to 33.0 | | open at ss_hot, ff_cold, ff_hot |
| model SNDR, 4096 samples (dB) | at least 61.44 | 70.8 | 69.1 to 72.3 | | met |
| controller bench failures and unknowns after reset | 0 each | 0 and 0 | | | met |
| controller setup and hold slack (ns), routing violations | at least 0, 0 | 77.63, 0.156, 0 | | | met |
| input switch on-resistance over 0.65 to 1.15 V (Ohm) | at most 150 | 85.8 | 43.4 to 145.1 | | met |

The seeded runs of the records have their own misses. In `make thd-seeds` seed 10, whose offset
is the largest of the seeds (4.2 mV at tt), misses the 3 mV of the held error, and two seeds at
ss_hot stop at the lead-in check. In `make settle-seeds` one seed at ss_hot stops with the output
common mode 10.6 mV from vcm. `doc/design_review.rst` records these runs and the crossings of the
ranges.

The loop figures on the schematic (`make margins` on commit 5e7114c) sit beside the extracted ones
below. Extraction costs about 1 dB of differential gain margin.

| figure | schematic, every corner | extracted, every corner |
|---|---|---|
| phase margin, differential (deg) | 68.0 to 77.8 | 68.3 to 78.7 |
| gain margin, differential (dB) | 11.0 to 12.0 | 10.10 to 11.34 |
| phase margin, lower CMFB loop (deg) | 69.5 to 74.2 | 70.1 to 74.2 |
| gain margin, lower CMFB loop (dB) | 31.6 or more | 34.2 or more |

The sine bench at ss_cold stops at the lead-in check, because ctl2 moves 0.102 mV a period
against the 0.1 that the check allows. The class-A output stage pulls the output common mode at
each hold start by an amount that follows the sample, and the check, which compares ctl2 one
ripple period apart, reads that pattern as drift. It is open in `signoff/pending`, with what was
tried in `doc/design_notes.rst`. At the end of the lead-in the output common mode lies between
-9.5 and 9.3 mV from vcm over the 100 seeded ripple and offset runs, against the 10 mV that the
check allows.

In the whole run above, with the class-A second stage, the real-number model settles before the
transistors at every corner and misses the 15% of its row at ss_hot, ff_cold and ff_hot. With the
push-pull second stage the model now follows the tail of the closed loop's step and slews at the
OTA's slew rate from a deck of its own. The model bench alone at the five corners on commit e765ecb
(extracted OTA core) agrees within 3.4 to 7.3%, so that row is no longer in `signoff/pending`. The
whole run was not repeated, and the design notes give each attempt (Model against the transistors).

The OTA core's own configuration passes DRC in KLayout and Magic, LVS and extraction. Its DC gain,
with the extracted core alone and its bias and CMFB networks as schematic, reads 83.3 dB at tt and
75.3 to 83.9 dB over the corners against at least 66 (`signoff run signoff/ota_core.toml` on
commit 42be4d8, SIGNOFF PASS). The core measures 160 by 130 um. Each row with a supply source has
a met3 rail labelled vss or vdd, so connect the supplies to every rail. The design notes give each
rail's hand estimate of its drop, at most 0.56 mV (Layout of the OTA core, Supply return of the
second stage).

![OTA core layout](doc/ota_core_layout.png)

The whole `signoff run signoff/lapwing.toml` on commit c07ebfa took 20.5 minutes of wall time on 8
cores. The 100 seeded ripple and offset runs take 62% of its simulation time and the model bench 11%.
`.ci/run` on a clean clone of commit 2edb9b3, with an empty HOME, took 19 minutes in all.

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
