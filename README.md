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
tails to twice the tuning current. Only the differential mode oscillates
from every start-up and restart bench. The ring's common-mode loop gain at
its balanced point is below one at 20 uA and at the fast corners, but
reaches 123 at ss_cold, 200 uA, where an alternating common-mode state can
hold the ring stopped until the restart path starts it again (Section 2).

The ring and the replica bias are drawn as one core (`layout/qvco_core.py`),
and every row of the sign-off run simulates its extracted netlist. The
converters, the enable block and the prescaler are simulated as schematics
with estimated wire loads. A restart path in the enable block starts the
ring again as enable does when ck0 stops for 57 ns at tt (35 to 93 ns over
the corners) while en is high. The test
mode's frequency counter (`rtl/qvco_counter.sv`, sky130_fd_sc_hd, through the
kit's stock OpenROAD flow) counts ckdiv over 256 periods of the tester's
10 MHz reference, and its self-checking bench runs around a real-number
model (`model/qvco_model.sv`) whose parameters are fitted from block benches
at each corner. The datasheet is `doc/datasheet.rst`.

## 1 Block diagram

```
 itune --> tuning diode --> Vbp ----------------------------+-----------+
                             |                              |           |
                        replica half-cell --> OTA --> Vbn   |           |
                                                       |    |           |
 en --> enable, kick, restart path --- tail line ------+    |           |
         ^        |        |                           v    v           |
         |        |        +-- kick --> ring: cell 0 -> cell 1 -> cell 2 -> cell 3 -x-> cell 0
         |        |                               |                 |
         |        |                        converter 0/180   converter 90/270
         |        |                               |
         +--------|----------- ck0 ---------------+--> TSPC /4 --> TSPC /4 --> ckdiv
                  |                                    (rail off while en is low)   |
                  +--> restarted ---------------------------------------------+     |
                                                                              v     v
 ref_clk, start, tune_max, thr_min, thr_max ---------------------------> qvco_counter
                                                                   --> count, done, pass

 model/qvco_model.sv stands in for the VCO in the counter's bench: f(itune),
 the four phases, ckdiv, the enable latency and the restart path, fitted per
 corner from the block benches.
```

The drawn core holds the tuning diode, the replica and OTA, the four ring
cells and the Vbn and tail capacitors. Cells 1 and 3 carry dummy converters,
and ck90, ck180 and ck270 carry dummy prescaler inputs, so every ring node and
every phase sees the same load. While en is low the ring and converter
tails are off, each converter holds its phases at vss, and the prescaler's
supply rail is switched off.

## 2 Results

The table below holds every row of the specification and the project's own
rows as judged by `signoff run signoff/qvco.toml` on commit 3e1cb73, whose
circuits and benches are those of this tree. Own row quadrature_30 came
after that run, and its figure is from its own bench run on the same
circuits (`signoff sim signoff/qvco.toml vco_1ghz --corner tt --samples
30`), whose first 24 samples read as in the sign-off run. The transistor
figures come from the extracted core, with the converters, enable block and
prescaler simulated as schematics with estimated wire loads, so signoff's
own table labels them "met on the schematic". bias_op and the model's
switched delay cells run on cell schematics. The model's figures come from
the model in Icarus against the extracted core, and the counter's from
logic simulation and the routed netlist. Worst is the worst value over the
five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and both tuning ends
where the row has them.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt, function: divide ratio of the whole circuit | 15.99 to 16.01 | 16.00 | every run | met |
| freq_200u: frequency at 200 uA | at least 1.0 GHz | 1.192 GHz | ss_cold | met |
| freq_20u: frequency at 20 uA | at most 0.5 GHz | 0.3005 GHz | ff_hot | met |
| startup: rail-to-rail quadrature after enable, settled common mode | at most 30 ns | 21.3 ns | ff_cold, 20 uA | met |
| quadrature: worst adjacent-phase error, 10 mismatch samples, 1 GHz | at most 5 deg | 4.63 deg | tt, sample 5 | met, 10 of 10 |
| duty: each phase at 1 GHz | 45 to 55 % | 53.02 % | ss_cold | met |
| supply: shift for a 100 mV supply step at 800 MHz | at most 2 % | 0.96 % | ff_cold | met |
| power at 1 GHz | at most 10 mW | 8.53 mW | tt | met |
| loop_stability: replica loop phase margin | at least 45 deg | 83.9 deg | ss_hot, 20 uA | met |
| bias_startup: bias settling after a supply ramp | at most 2 us | 0.022 us | ss_hot, 20 uA | met |
| model: model against extracted core at 20, 110, 200 uA | at most 5 % | 4.73 % | ff_cold, 20 uA | met |
| counter_bench: counter bench failures | 0 | 0 of 179 checks | logic | met |
| counter_count: count against the model | at most 1 | 0.78 | typical set | met |
| counter_reset: unknown outputs after reset | 0 | 0 | logic | met |
| counter_setup: setup slack, slow and fast, 5 % derate | at least 0 ns | 1.073 ns | flow | met |
| counter_hold: hold slack, slow and fast, 5 % derate | at least 0 ns | 0.133 ns | flow | met |
| counter_route: routing and design-rule violations | 0 | 0 | routed | met |
| phase_noise (stretch, estimate from .noise) | at most -88 dBc/Hz | -89.05 dBc/Hz | tt | met |
| quadrature_24 (own): worst adjacent-phase error, 24 mismatch samples, 1 GHz | at most 5 deg | 4.87 deg | tt, sample 13 | met, 24 of 24 |
| quadrature_30 (own): worst adjacent-phase error, 30 mismatch samples, 1 GHz | at most 5 deg | 8.46 deg | tt, sample 28 | not met, 29 of 30, pending |
| balanced_gain (own): cell gain at balance, 20 uA, cell schematics | at least 2 | 2.99 | ff_hot | met |
| function_mid (own): divide ratio at 110 uA | 15.99 to 16.01 | 16.00 | every corner | met |
| low_level (own): falling node against Vbp one stage delay after the crossing | -10 to 10 % | -7.79 % | ss_hot, 20 uA | met |
| reenable (own): start-up after en is low for 20 ns at 200 uA | at most 30 ns | 7.61 ns | ss_cold | met |
| restarts_vco, restarts_reenable (own): restart pulses in a normal run | 0 | 0 | every run | met |
| restart_ramp (own): steady quadrature after a 100 ns supply ramp, en high, 20 uA | at most 150 ns | 19.1 ns | ff_cold | met |
| restart_step (own): steady quadrature after 200 to 20 and 20 to 200 uA steps, en high | at most 150 ns | 47.4 ns | ss_cold, down step | met |
| restart_absent (own): steady quadrature after the tuning current returns from 200 ns absent | at most 150 ns | 63.7 ns | ff_cold | met |
| restart_ramp_function, restart_step_function, restart_absent_function (own) | 15.99 to 16.01 | 16.00 | every corner | met |
| latch_release (own): steady quadrature after release from either alternating common-mode state, en high | at most 100 ns | 68.7 ns (cells 1 and 3 high) | ss_cold, 200 uA | met |
| cm_loop_gain (own): ring common-mode loop gain at the balanced point, cell schematics | at most 1 | 123 | ss_cold, 200 uA | not met, pending |
| disabled_phase (own): each phase with en low | at most 50 mV | 0.09 mV | ff_hot | met |
| disabled_current (own): six tuning currents plus 20 uA less the current with en low | at least 0 uA | 28.7 uA | ff_hot, 20 uA | met |
| disabled_ckdiv (own): ckdiv edges with en low | 0 | 0 | every run | met |
| prescaler_range (own): prescaler alone at 0.1, 1 and 2.5 GHz | 15.99 to 16.01 | 16.00 | every corner | met |
| prescaler_dummy (own): dummy input load against the prescaler's | at most 5 % | 2.14 % | ff_hot | met |
| model_params (own): fresh typical fit against the committed set | at most 1 % | 0 % | tt | met |
| model_tail_gain (own): fitted tail current per tuning current | 1.7 to 2.3 | 1.853 | ff_cold | met |
| model_swing (own): fitted swing at 150 uA | 0.6 to 1.3 V | 0.754 V | ff_hot | met |

The four planted faults are caught in the same run. straight_link (the
ring's crossed link drawn straight) fails function_tt, half_width_diode (the
tuning diode drawn at half width) fails model_tail_gain, restart_flag_polarity
(the counter's restart flag held clear) fails counter_bench, and the layout
fault tail_source_open (below) fails LVS. The last line of the sign-off run of
the VCO is `SIGNOFF OPEN`: the own rows that fail, cm_loop_gain and
quadrature_30, are listed in `signoff/pending` (Section 4). `.ci/run` on a
clean clone of commit 79da156, whose circuits and benches are those of this
tree, read every figure in values.csv the same as that run, for both
configurations, and ended with exit 0. It took 47.7 minutes on 8 cores and
347 CPU-min of user time, earlier CI runs took 200 to 264 CPU-min, and one
on commit 109dfd5, which adds row quadrature_30, 56.7 minutes and 407
CPU-min, and one on 77ff934 57.8 minutes and 428 CPU-min, above the budget
of 180 CPU-min, which stays open in `signoff/pending`.

At ss_cold from 120 to 200 uA the ring can hold an alternating common-mode
state. A cell whose inputs both sit high carries half its tail in each load,
and there its outputs fall to about 0.64 V, below the next pair's turn-on,
so that cell is off, both its outputs sit at vdd, and the four inverting
common-mode stages latch. The ring's common-mode loop gain at its balanced
point reads 123 at ss_cold, 200 uA, 16.7 at ss_hot, 200 uA and 1.38 at tt,
200 uA (bias_op, cell schematics), and below one at 20 uA and at the ff
corners, so own row cm_loop_gain is not met. No start-up or restart bench
enters the state. A ring stopped in it, or in any other state, with en high
is started again by the restart path: each restart pulse turns the ring's
tails off as en low does, and the kick at its end starts the ring from every
cell off. A pulse that falls inside a start-up starts it over, which is why
restart_absent reads 63.7 ns at ff_cold. The latch bench holds the ring in
either state after enable and releases it with en high at ss_cold, 200 uA,
and the first restart pulse frees it, steady 66.7 ns (cells 0 and 2 high)
and 68.7 ns (cells 1 and 3 high) after the release. Vbp devices three times
as wide as their diodes, with the input pair doubled, bring the loop gain to
0.244, but the ring then crosses nearer vdd and the quadrature rows fail
(`doc/design_notes.rst`, entry 1.37).

Quadrature: not met untrimmed. 6 of 100 fixed-seed samples exceed 5 deg
(worst 8.28 deg), and own row quadrature_30 misses at sample 28 with 8.46
deg, while the 10- and 24-sample rows hold (at most 4.63 and 4.87 deg). Over
the 30 samples each adjacent spacing has 1.7 to 2.5 deg of sigma, the ring's
own crossings 1.5 to 2.0 deg and the converters 1.6 to 1.7 deg, against the
plan's design target of 1.2 deg, and three recorded attempts did not reach
it (`doc/design_notes.rst`, entry 1.36). The 100-sample figures come from
`make mismatch SAMPLES=100` on commit cffa969, before the cell-edge lines
(fixed seeds at tt, schematic converters on the extracted core;
`doc/design_notes.rst`, Section 8). A vss line at each cell edge of the
drawn core keeps neighbouring cells' gate lines from coupling, which would
make the phases alternate by about 0.2 deg (entry 1.38), and the nominal
error is 0.26 deg.

The drawn core has its own sign-off, `signoff/core.toml`, whose last line in
a run on the same commit is `SIGNOFF PASS`.

| Row or check (core.toml) | Limit | Result |
|---|---|---|
| DRC, KLayout and Magic decks | no error | 0 errors |
| LVS, netgen | match | match |
| core_freq_200u: ring frequency at 200 uA, extracted core, converter loads | at least 1.0 GHz | 1.192 GHz at ss_cold |
| fault tail_source_open (a tail source left off vss) | caught | caught by LVS |

## 3 Use

The project needs the machine's `signoff` command, which supplies the kit
models and judges every figure against the specification's limits. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
would mean that everything that failed is listed in `signoff/pending`.

Two commands set up what the project needs (Debian's make and patch, numpy,
pytest and matplotlib) on first use and run the main job, the whole VCO at
typical (frequency, phases and ckdiv), and the tests:

```
make vco
make test
```

`make vco CORNER=ss_cold ITUNE=20u` runs another corner or tuning current.
`make build` draws the core into `build/gds/qvco_core.gds` with the machine's
`$PYTHON_EXE` (which has the klayout module). `make signoff` runs the whole
sign-off of the drawn core (`signoff/core.toml`) and of the VCO
(`signoff/qvco.toml`), as CI does through `.ci/run`. The machine's Icarus
Verilog, Yosys and OpenROAD with its flow scripts (`$FLOW_HOME`) serve the
counter. `make counter` runs the counter's bench and reset test, `make flow`
its stock flow, and `make model-params` rewrites the model's typical set
(`model/qvco_model_tt.svh`) from the block benches. `make plots
RUN=build/signoff/qvco/spec` draws the datasheet's curves from a sign-off
run. `make mismatch` (200 fixed-seed samples at 1 GHz, with each spacing's
spread split into the ring's own crossings and what the converters add) and
`make crossings` (the crossed corners) are records kept in the design notes,
not CI steps.

| Path | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block, hand-written |
| `rtl/` | The test-mode counter, SystemVerilog |
| `model/` | The real-number model and its generated typical set |
| `flow/` | The counter's stock-flow script, settings and constraints |
| `layout/` | The klayout.db script that draws the core, and its picture |
| `benches/` | ngspice decks and the command benches that search a tuning current |
| `measure/` | Waveform measures, the deck builder and the tuning search |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Known-answer tests of the measures, the counter's testbenches, planted faults and test inputs |
| `doc/` | Datasheet, design review record, design notes, the records of attempts, the curve script and plots |

## 4 Open items

Every row that is not met is listed in `signoff/pending` with its reason,
its recorded attempts and its best figure, and CI prints that file. The list
holds two own rows and one item of the project's own. quadrature_30 (8.46
deg at sample 28) records that the quadrature requirement is not met
untrimmed at every fixed seed (Section 2). cm_loop_gain (123 at ss_cold,
200 uA) records that the common mode does not converge around the loop at
ss_cold from 120 to 200 uA as the specification asks, though the restart
path frees a ring held in that state. `.ci/run` takes 200 to 428 CPU-min of
user time against a budget of 180.
