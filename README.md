# qvco: quadrature ring VCO in SKY130

qvco is a current-tuned quadrature ring VCO for the clock generator of a
processor's high-speed I/O, in SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 110 C).
A tuning current of 20 to 200 uA sets its frequency over 0.5 to 1.0 GHz and
beyond, and it gives four CMOS clocks at 0, 90, 180 and 270 degrees and a
divide-by-16 output for an on-chip frequency counter, through which a
production tester screens each die's tuning range.

The ring has four differential cells with one crossed link. Each cell is an
NMOS source-coupled pair with a tail current source and symmetric PMOS loads
(a diode beside a device biased at Vbp), so the swing is one PMOS Vsg at the
tuning current. A replica half-cell driven by a five-transistor OTA sets the
tails to twice the tuning current. The common mode of the ring is damped by
construction and only the differential mode oscillates.

The present state is a first cut on transistors, simulated as a schematic with
estimated wire loads. The core is not drawn yet, and the frequency counter and
the real-number model are not built yet (Section 4).

## 1 Block diagram

```
 itune --> tuning diode --> Vbp ----------------------------+-----------+
                             |                              |           |
                        replica half-cell --> OTA --> Vbn   |           |
                                                       |    |           |
 en ----> enable, kick --- switched tail line ---------+    |           |
              |                                        v    v           |
              +--- kick --> ring: cell 0 -> cell 1 -> cell 2 -> cell 3 -x-> cell 0
                                    |                   |
                          converters 0, 180      converters 90, 270
                          (phase lock)           (phase lock)
                                    |
                                   ck0 --> TSPC /4 --> TSPC /4 --> ckdiv
```

Cells 1 and 3 carry dummy converters, and ck90, ck180 and ck270 carry dummy
prescaler inputs, so every ring node and every phase sees the same load.

## 2 Results

The table below holds every row of the specification as judged by the
sign-off run (`signoff run signoff/qvco.toml`, the run CI makes), on the
schematic with estimated wire loads. Worst is the worst value over the five
corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and both tuning ends where the
row has them. No figure is from an extracted layout or from the model yet.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt, function: divide ratio of the whole circuit | 15.99 to 16.01 | 16.00 | every run | met |
| freq_200u: frequency at 200 uA | at least 1.0 GHz | 1.197 GHz | ss_cold | met |
| freq_20u: frequency at 20 uA | at most 0.5 GHz | 0.358 GHz | ff_hot | met |
| startup: rail-to-rail quadrature after enable, settled common mode | at most 30 ns | 23.5 ns | ff_cold, 20 uA | met |
| quadrature: worst adjacent-phase error, 10 mismatch samples, 1 GHz | at most 5 deg | 14.0 deg | tt, sample 6 | missed |
| duty: each phase at 1 GHz | 45 to 55 % | 53.6 % | ff_hot | met |
| supply: shift for a 100 mV supply step at 800 MHz | at most 2 % | 3.02 % | ff_cold | missed |
| power at 1 GHz | at most 10 mW | 5.50 mW | tt | met |
| loop_stability: replica loop phase margin | at least 45 deg | 88.4 deg | ss_hot, 20 uA | met |
| bias_startup: bias settling after a supply ramp | at most 2 us | 0.051 us | ff_cold, 20 uA | met |
| model, counter_bench, counter_count, counter_reset, counter_setup, counter_hold, counter_route | as specified | none | none | not built |
| phase_noise (stretch, estimate from .noise) | at most -88 dBc/Hz | -87.9 dBc/Hz | tt | missed |
| balanced_gain (own row): cell gain at balance, 20 uA | at least 2 | 3.20 | ff_hot | met |
| prescaler_range (own row): prescaler alone at 0.1, 1 and 2.5 GHz | 15.99 to 16.01 | 16.00 | every corner | met |
| prescaler_dummy (own row): dummy input load against the prescaler's | at most 5 % | 2.2 % | ff_hot | met |

Frequency runs from 0.164 to 0.358 GHz at 20 uA and from 1.197 to 2.017 GHz at
200 uA over the corners. The last line of the sign-off run is
`SIGNOFF OPEN`, because every row that fails stands in `signoff/pending`.

## 3 Use

The project needs the machine's `signoff` command, which supplies the kit
models and judges every figure against the specification's limits. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`.

Two commands set up what the project needs (Debian's make and patch, numpy
and pytest) on first use and run the main job, the whole VCO at typical
(frequency, phases and ckdiv), and the tests:

```
make vco
make test
```

`make vco CORNER=ss_cold ITUNE=20u` runs another corner or tuning current.
`make signoff` runs the whole sign-off, as CI does through `.ci/run`.

| Path | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block, hand-written |
| `benches/` | ngspice decks and the command benches that search a tuning current |
| `measure/` | Waveform measures, the deck builder and the tuning search |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Known-answer tests of the measures, planted faults and test inputs |
| `doc/` | Datasheet, design review record and design notes |

## 4 Open items

Every row, cell and fault that is not met or not built yet is listed in
`signoff/pending` with its reason and best figure. CI prints that file.
