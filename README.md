# Sitlume

Sitlume is a 10 Gb/s differential optical receiver front end for IHP SG13G2, built as a hard macro for the receive lanes of a short-reach 850 nm link chip. A flip-chip GaAs p-i-n photodiode drives one input through an on-chip 4 pF cap_cmim coupling capacitor, and a matched 250 fF dummy sits on the other input. A differential common-gate TIA with shunt inductive peaking converts the current, two limiting stages and a CML buffer bring it to full swing, and the buffer drives the CDR slicer of the link chip. A bias block mirrors one bench reference current into every stage and handles power-down, during which the coupling-capacitor nodes are held at their operating bias so that wake-up never waits on a recharge. The TIA core and its coupling capacitors are drawn, and every row runs on the extracted core.

Every circuit is hand-written SPICE on 1.2 V sg13_lv devices, rppd resistors and cap_cmim capacitors. The peaking inductors are a lumped model with a Q of 8 at 5 GHz, because the kit has no inductor model for ngspice.

```
              4 pF                     peaking L, lumped
 inp  o---||---+          +-----------+     +-----+     +-----+     +-----+
               +--------->| tia_core  |====>| LA1 |====>| LA2 |====>| buf |====> outp, outn
 inn  o---||---+          +-----------+     +-----+     +-----+     +-----+       to the slicer
              4 pF              ^  hold, CG gate,       ^ tails      ^           ^
                                |  source and bleed     |            |           |
 ibias o---------------+--------+-----------------------+------------+-----------+
 pd_n  o-------------->|  bias: reference, CG replica, mirrors, power-down switches
                       +---------------------------------------------------------
```

## Ports

| Port | Direction | Function |
|---|---|---|
| inp | input | photodiode anode, AC coupled inside the macro |
| inn | input | dummy input, 250 fF on the bench |
| outp, outn | output | CML data to the slicer |
| ibias | input | 100 uA reference current, drawn out of the macro by a bench sink |
| pd_n | input | power-down, active low |
| vdd, vss | supply | 1.2 V nominal, 1.08 V to 1.32 V |

## Results

The macro receives PRBS7 at 10 Gb/s with no bit error at all five corners. The table gives the worst corner of each row of the specification. The TIA core is drawn, and every figure comes from `signoff run signoff/rx.toml` with the core extracted from its layout (capacitance only) and the other blocks as schematics with wire loads. signoff's own tables call such a run "on the schematic", because most blocks still are.

| Row | Limit | Worst figure | Where | Status | Source |
|---|---|---|---|---|---|
| Transimpedance at 100 MHz | at least 60 dBohm | 65.8 dBohm (73.5 at tt) | ss_hot_lowr | met | extracted core, signoff run |
| -3 dB bandwidth | at least 5 GHz | 4.01 GHz (4.75 at tt) | ss_hot | missed | extracted core, signoff run |
| Eye height, PRBS7, 200 uA pp | at least 250 mV | 267 mV (655 at tt) | ss_hot_lowr | met | extracted core, signoff run |
| Eye height, 8 mismatch samples | at least 250 mV | 262 mV (the other seven 472 to 616) | tt | met | extracted core, signoff run |
| Input-referred noise | at most 3 uA | 2.74 uA (2.45 at tt) | ff_hot | met | extracted core, signoff run |
| Wake-up | at most 30 ns | 8.9 ns | ss_hot_lowr | met | extracted core, signoff run |
| Power-down current | at most 10 uA | 4.3 uA | ff_hot | met | extracted core, signoff run |
| Active power | at most 50 mW | 18.6 mW | tt | met | extracted core, signoff run |
| Bit errors | 0 | 0 | every corner | met | extracted core, signoff run |
| Model bandwidth against transistors | at most 10% | 5.9% (4.3 at tt) | ff_hot | met | model against the extracted core, signoff run |

The stretch rows (6.5 GHz, 2 uA) are missed. The bandwidth is open after three recorded cuts, with its analysis in `doc/notes/bandwidth-budget.md`. The eye under mismatch holds by only 12 mV in its weakest sample, and the attempts at the offset behind it are in `doc/notes/offset-attempts.md`. Open items, with their reasons, are listed in `signoff/pending`. `doc/datasheet.rst` has every row at every corner, with the plots.

The drawn core is 12,769 um2, DRC clean and LVS matched (`signoff run signoff/tia_core.toml`), and the whole macro is estimated at 0.137 mm2, most of it the two peaking inductors. Extraction takes the TIA loaded by LA1 from 6.13 to 5.49 GHz at ss_hot, and the macro from 4.20 to 4.01 GHz. The untrimmed input-referred offset has a sigma of 27.7 uA on the extracted core and 27.1 uA on the schematic (`make offset`, 100 samples at tt), against the plan's goal of 10 uA.

The Verilog-A model (`model/sitlume_rx.va`, compiled with OpenVAF) takes its gain, poles, TIA peaking, limiting swing and noise from block simulations at each corner in the same run, and its bandwidth agrees with the transistors' within 6%. On the model, PRBS15 and 100,000 bits of PRBS31 with the transistors' input noise give no bit error at any corner, and the BER-limited sensitivity at 1e-12, an estimate from .noise, is 28 to 39 uA pp from noise alone (`make records`, `doc/records.rst`). The untrimmed offset is as large as that, so it sets the sensitivity until an offset-cancellation loop is added.

| Document | Contents |
|---|---|
| doc/datasheet.rst | the macro for the engineer who integrates it: ports, conditions, every row at every corner, offset, sensitivity, area, plots and what was not simulated |
| doc/model.rst | the Verilog-A model's equations, its fitting and its agreement with the transistors |
| doc/records.rst | long PRBS records and the sensitivity estimate on the model |
| doc/blocks.rst | blocks alone at tt and ss_hot, every row and the eye margin at every corner, operating-point margins and tail currents, the drawn core |
| doc/offset.rst | the offset by group of devices, schematic and extracted |
| doc/crossings.rst | the blocks at the crossings of the specification's ranges |
| doc/design_review.rst | the reviews of the plan, the first cut and the one proposed change of architecture |
| doc/plan.rst | the plan changes after the first cut |
| doc/notes/ | the design failures met on the way, with cause and fix |

![PRBS7 eye at tt](doc/plots/eye_tt.png)

The eye above is the receiver's main job at the typical corner (extracted core, `make plots`).

## Use

The receiver's main job at one corner, the PRBS7 eye with its plot in `doc/plots/eye_CORNER.png`:

    make eye CORNER=tt

The tests: the model's build, the unit tests of the measurements and the model, the layout, the whole sign-off of the macro and of the drawn core, and the operating-point and block benches at their corners:

    make check

The sign-off runs the model bench at every corner: it simulates the macro, the TIA loaded by LA1 and the limiting chain through signoff's netlists, fits the model with scipy, simulates the model and compares the bandwidths. CI also plants three deliberate faults, each in a copy of the project. `tests/faults/hold_switch.patch` leaves out the hold switches of one CG source in the schematic and the layout alike, which the wake-up row must catch. `tests/faults/la_load_length.patch` writes the limiting stage's load resistors at half their length, which lowers the stage gains and swings that the model fits, and the transimpedance row must catch it. `tests/faults/layout_cg_finger.patch` draws one CG unit to the wrong output, which LVS must catch.

The macro has no clocked logic: pd_n is decoded by two transistor-level inverters in the bias block. The specification's logic checks (self-checking bench, Icarus reset test, OpenROAD flow, logic fault) therefore have nothing to judge, and none is run.

`make sim BENCH=wake CORNER=ss_cold` runs one bench at one corner while designing. `make layout` draws the TIA core into `build/gds/tia_core.gds`, `make layout/tia_core.png` draws its picture, and `make model` compiles the model into `build/model/sitlume_rx.osdi`.

Longer runs stay out of CI, and their results are recorded in doc/, failures too:

| Target | Runs | Writes | Time |
|---|---|---|---|
| `make records` | the model bench at five corners, then PRBS15, 100,000 bits of PRBS31 and a sensitivity check record on the model at each | doc/records.rst | 13 minutes with three runs at a time |
| `make plots` | ac, noise density, the eye at tt and ss_hot_lowr and the wake-up at tt | doc/plots/ | 7 minutes with two runs at a time |
| `make characteristics` | nothing; reads the last `make signoff` | doc/characteristics.rst, the datasheet's table | seconds |
| `make offset` | 100 mismatch samples at tt with the offset by group | doc/offset.rst (by hand from its table) | about 30 CPU minutes |
| `make crossings` | the block benches, operating point, transimpedance and power-down current at twelve crossings of the supply, temperature, process and passive ranges | doc/crossings.rst | about 3 CPU minutes |

`make plots` and `make crossings` end in error while a row misses, after writing their output.

CI (`.ci/run`, which installs the Python packages, checks the tools and calls `make check`) took 12 to 14 minutes on 8 cores in two runs on clean clones of this landing. The wake-up bench and the planted faults set that time: the wake-up bench records 150 ns, so that a macro whose hold switches fail still settles within the record and gives a figure, and each fault reruns its row at every corner.

## Tools

The project needs ngspice 45, OpenVAF for the model, the IHP SG13G2 kit under `$PDK_ROOT` (its KLayout PCells draw the core), Python 3.11 with the packages of `requirements.txt` (numpy, scipy for the model's fits and the erfc of the sensitivity estimate, pytest, matplotlib and pillow for the plots, and klayout for the layout script), and `signoff`, the project's sign-off command, which runs KLayout's DRC, Magic and Netgen on the drawn core. Its last line is the verdict, and only SIGNOFF PASS is signed off. Today both configurations end SIGNOFF OPEN, because the rows in `signoff/pending` are not met.

## Repository

| Path | Contents |
|---|---|
| cells/ | one block a file: tia_core, tia, la_stage, cml_buf, bias, rx_top |
| layout/ | the TIA core's klayout.db script and the generator of its picture |
| benches/ | ngspice decks for each row, block benches, the offset bench, the crossings configuration, the slicer model, the bench harness and stimuli |
| model/ | the Verilog-A model, its bench and fits, its decks, and the long records |
| measure/ | eye, bandwidth, wake-up, operating-point, offset, crossings, area and datasheet-table measurements |
| plots/ | the generators of the datasheet's plots in doc/plots |
| tests/ | pytest tests of the measurements, the model and the plots, with their inputs in tests/cases, and the planted faults in tests/faults |
| signoff/ | rx.toml (the macro), tia_core.toml (the drawn core), the copies of the locked limits, pending |
| doc/ | datasheet and its plots, model, records, block results, offset, crossings, design review, plan changes, notes |
