# lapwing-hold

lapwing-hold is a fully differential bootstrapped flip-around track-and-hold on SKY130. It is the
front end of a 10-bit, 10 MS/s ADC that senses output voltage and phase current in a multiphase buck
PMIC, and it must settle to 0.05% within 40 ns of hold while the regulators shake a shared 1.8 V
supply, from 1.62 to 1.98 V and -40 to 125 C.

Each side samples its input on a 1 pF MIM capacitor through a constant-VGS bootstrapped switch, with
bottom-plate sampling. In hold the same capacitors are flipped around a two-stage OTA with cascode
(Ahuja) compensation, so the held output equals the sampled input with no capacitor ratio in the
gain. Full scale is 1 Vpp differential around a 0.9 V common mode.

```
            phi1 (bootstrapped)                 phi2 (bootstrapped flip)
   inp ──100Ω──[S_in]──┬── botp ──||── topp ──┐      ┌──────────────────────────┐
                       │        Cs 1 pF        ├──(−) │  ota_core                │── outp ──[S_next]── 0.5 pF
                       └────────[S_flip]───────┼──────┤  telescopic + CS stage   │
                                               │      │  Cc to cascode node      │
   inn ──100Ω──[S_in]──┬── botn ──||── topn ───┴──(+) │  (Ahuja)                 │── outn ──[S_next]── 0.5 pF
                       └────────[S_flip]──────────────┤                          │
                                                      └──────────────────────────┘
   topp, topn: to vcm and joined on phi1e (gate_booster)     cmfb x2 (Castello), bias from iref
   outp-outn and first-stage outputs shorted from phi1 to phi2 (latch in clock_driver)
```

## Results

RESULTS_TABLE

## Running it

On a fresh machine, from the project root, the main job runs the sine bench at the typical corner
and prints the held samples' error, THD and power:

```
make sim BENCH=sine CORNER=tt
```

The tests run with:

```
make test
```

`make gmid` sweeps the gm/ID tables and `make size` sizes the OTA from them. Both write generated
files that are committed with their generators. `make records` runs the design-review records
(switch on-resistance at the cold corners, switch stress at ff_cold, settling with ten seeds at
ss_hot).

## Sign-off

The project needs `signoff`, the sign-off command of this workplace, on the path. CI runs
`signoff run` on each configuration in `signoff/` after building everything from source. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
is listed in `signoff/pending`, which CI prints. That list also names every part that is not built
yet.

The project also needs ngspice 45 and the sky130A kit under `$PDK_ROOT`. Python 3 with numpy, scipy
and pytest runs the sizing code, the bench measurements and the tests. `.ci/run` installs the Python
packages.

## Folders

| folder | contents |
|---|---|
| spice/ | leaf cells, one subcircuit a file, and the top `lapwing_th.spice` |
| benches/ | ngspice decks, one a bench, and their shared harness |
| lapwing/ | gm/ID tables, pole-positioning sizing, bench measurements |
| signoff/ | the sign-off configuration, the locked limits' copy and the pending list |
| tests/ | pytest, own inputs in tests/cases, planted faults in tests/faults |
| doc/ | design review table and design notes |
