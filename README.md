# Sitlume

Sitlume is a 10 Gb/s differential optical receiver front end for IHP SG13G2, built as a hard macro for the receive lanes of a short-reach 850 nm link chip. A flip-chip GaAs p-i-n photodiode drives one input through an on-chip 4 pF cap_cmim coupling capacitor, and a matched 250 fF dummy sits on the other input. A differential common-gate TIA with shunt inductive peaking converts the current, two limiting stages and a CML buffer bring it to full swing, and the buffer drives the CDR slicer of the link chip. A bias block mirrors one bench reference current into every stage and handles power-down, during which the coupling-capacitor nodes are held at their operating bias so that wake-up never waits on a recharge. An offset-cancellation loop measures the output offset with the input dark, corrects it with a current DAC at the TIA's common-gate sources and holds the correction as a digital code, so power-down keeps it. The TIA core and its coupling capacitors are drawn, and every row runs on the extracted core.

Every circuit is hand-written SPICE on 1.2 V sg13_lv devices, rppd resistors and cap_cmim capacitors. The peaking inductors are a lumped model with a Q of 8 at 5 GHz, because the kit has no inductor model for ngspice.

```
              4 pF                     peaking L, lumped
 inp  o---||---+          +-----------+     +-----+     +-----+     +-----+
               +--------->| tia_core  |====>| LA1 |====>| LA2 |====>| buf |==+==> outp, outn
 inn  o---||---+          +-----------+     +-----+     +-----+     +-----+  |    to the slicer
              4 pF          ^ sp, sn  ^ hold, CG gate,  ^ tails, bleeds ^    | RC 6 ns
                            |         | source, bleed   |               |    v
                      +-----+------+  |                 |          +----+---------+
                      | offset_dac |  |                 |          |  offset_cmp  |
                      +-----^------+  |                 |          +----+---------+
                            | 13 lines from one register            dec |  ^ cmp_clk
                      +-----+-----------------------------------------------v--+-+
 cal_clk, rst_n, cal, |  offset_cal: search, hold, power-down freeze            |---> cal_done, code[7:0]
 track o------------->+---------------------------------------------------------+
 ibias o---------------+  bias: reference, CG replica, mirrors, DAC bias, power-down switches
 pd_n  o-------------->+---------------------------------------------------------
```

## Ports

| Port | Direction | Function |
|---|---|---|
| inp | input | photodiode anode, AC coupled inside the macro |
| inn | input | dummy input, 250 fF on the bench |
| outp, outn | output | CML data to the slicer |
| ibias | input | 100 uA reference current, drawn out of the macro by a bench sink |
| pd_n | input | power-down, active low |
| cal_clk | input | calibration clock, CMOS on vdd, 50 to 200 MHz (156.25 MHz nominal); it may keep running in power-down |
| rst_n | input | active low; zero correction and cal_done low; a search starts when it rises |
| cal | input | a rising edge starts a new search with the input dark, caught even in power-down |
| track | input | reserved for tracking on data, ignored in this version |
| cal_done | output | high once a search has ended and the code is held |
| code[7:0] | output | sign and 7-bit magnitude of the correction in uA (code7 is the sign) |
| vdd, vss | supply | 1.2 V nominal, 1.08 V to 1.32 V |

## Results

The macro calibrates its offset and then receives PRBS7 at 10 Gb/s with no bit error at all five corners. The table gives the worst corner of each row of the specification and of the project's own rows for the loop. The TIA core is drawn, and every figure comes from `signoff run signoff/rx.toml` on a clean clone of this landing, with the core extracted from its layout (capacitance only) and the other blocks as schematics with wire loads. signoff's own tables call such a run "on the schematic", because most blocks still are.

| Row | Limit | Worst figure | Where | Status | Source |
|---|---|---|---|---|---|
| Transimpedance at 100 MHz | at least 60 dBohm | 68.4 dBohm (75.3 at tt) | ss_hot_lowr | met | extracted core, signoff run |
| -3 dB bandwidth | at least 5 GHz | 3.71 GHz (4.28 at tt) | ss_hot | out of reach | extracted core, signoff run |
| Eye height, PRBS7, 200 uA pp, after calibration | at least 250 mV | 282 mV (285 at ss_hot_lowr, 630 at tt) | ss_hot | met | extracted core, signoff run |
| Eye height, 8 mismatch samples at tt | at least 250 mV | 571 mV | tt | met | extracted core, signoff run |
| Eye height, 8 mismatch samples at ss_hot_lowr and at ss_hot | at least 250 mV | 264.4 mV at ss_hot_lowr, 262.7 mV at ss_hot (sample 4 at both) | ss_hot | met | extracted core, signoff run |
| Residual offset after calibration, 22 samples | at most 1.5 uA | 0.77 uA (sample 8) | ss_hot | met | extracted core, signoff run |
| Input-referred noise | at most 3 uA | 2.48 uA (2.27 at tt); 2.51 uA with the DAC at full scale | ff_hot | met | extracted core, signoff run |
| Wake-up, with a code of 21.5 uA held | at most 30 ns | 24.4 ns (14.5 at tt) | ff_hot | met | extracted core, signoff run |
| Power-down current, cal_clk at 200 MHz | at most 10 uA | 7.6 uA | ff_hot | met | extracted core, signoff run |
| Active power | at most 50 mW | 20.5 mW | tt | met | extracted core, signoff run |
| Bit errors | 0 | 0 | every corner | met | extracted core, signoff run |
| Model bandwidth against transistors | at most 10% | 1.5% | ss_cold | met | model against the extracted core, signoff run |

The stretch rows (6.5 GHz, 2 uA) are missed. The bandwidth row is out of reach with the specified blocks, with its three recorded cuts in `doc/attempts/`; the bleeds in the limiting stages give 0.21 GHz of it for 49 mV of eye at ss_hot_lowr, and the comparator's low-pass load another 0.055 GHz. The calibration takes 58 clocks from rst_n rising at every corner. Open items, with their reasons, are listed in `signoff/pending`. `doc/datasheet.rst` has every row at every corner, with the plots.

The drawn core is 12,769 um2, DRC clean and LVS matched (`signoff run signoff/tia_core.toml`), and the whole macro was estimated at 0.137 mm2 before the loop, most of it the two peaking inductors. Before the loop, the untrimmed input-referred offset had a sigma of 27.7 uA on the extracted core (`make offset`, 100 samples at tt), against the plan's goal of 10 uA; it has not been rerun with the bleeds.

The Verilog-A model (`model/sitlume_rx.va`, compiled with OpenVAF) takes its gain, poles, TIA peaking, limiting swing and noise from block simulations at each corner in the same run, and its bandwidth agrees with the transistors' within 1.5%. It has no offset, DAC or comparator yet. Before the loop and the bleeds, PRBS15 and 100,000 bits of PRBS31 on the model with the transistors' input noise gave no bit error at any corner, and the BER-limited sensitivity at 1e-12, an estimate from .noise, was 28 to 39 uA pp from noise alone (`make records`, `doc/records.rst`, not rerun since).

| Document | Contents |
|---|---|
| doc/datasheet.rst | the macro for the engineer who integrates it: ports, conditions, every row at every corner, offset, sensitivity, area, plots and what was not simulated |
| doc/model.rst | the Verilog-A model's equations, its fitting and its agreement with the transistors |
| doc/records.rst | long PRBS records and the sensitivity estimate on the model |
| doc/blocks.rst | blocks alone at tt and ss_hot, every row and the eye margin at every corner, operating-point margins and tail currents, the drawn core |
| doc/offset.rst | the offset by group of devices, schematic and extracted |
| doc/calibrate_mc.rst | the calibration over 30 mismatch samples at tt and at ss_hot_lowr: residual offset, eye and calibration clocks |
| doc/crossings.rst | the blocks at the crossings of the specification's ranges |
| doc/design_review.rst | the reviews of the plan, the first cut, the built macro and each proposed change of architecture |
| doc/plan.rst | the plan changes after the first cut: the dropped AC coupling, the offset-cancellation loop and the bleeds in the limiting stages |
| doc/attempts/ | the three recorded cuts at the bandwidth row |
| doc/notes/ | the design failures met on the way, with cause and fix |

![PRBS7 eye at tt](doc/plots/eye_tt.png)

The eye above is the receiver's main job at the typical corner, after calibration (extracted core, the eye bench of the signoff run, drawn by `python3 -m measure.plot_eye`).

## Use

The receiver's main job at one corner: it calibrates the offset with the input dark, then receives PRBS7, and draws the eye in `doc/plots/eye_CORNER.png`. It installs the Python packages and builds the logic and the layout that it needs:

    make eye CORNER=tt

The tests, with their own set-up too: the model's and the logic's builds, the unit tests of the measurements and the model, the layout, the whole sign-off of the macro and of the drawn core, and the operating-point and block benches at their corners:

    make check

The sign-off runs the model bench at every corner: it simulates the macro, the TIA loaded by LA1 and the limiting chain through signoff's netlists, fits the model with scipy, simulates the model and compares the bandwidths. CI also plants five deliberate faults, each in a copy of the project. `tests/faults/hold_switch.patch` leaves out the hold switches of one CG source in the schematic and the layout alike, which the wake-up row must catch. `tests/faults/la_load_length.patch` writes the limiting stage's load resistors at 0.4 of their length, which lowers the stage gains and swings that the model fits, and both the transimpedance row and the model's own transimpedance row must catch it. `tests/faults/search_keep_rule.patch` inverts the search's rule for keeping a bit, which the residual rows must catch. `tests/faults/dac_segment_width.patch` draws one 16 uA segment of the DAC with half its fingers, which the DAC bench's DNL row must catch. `tests/faults/layout_cg_finger.patch` draws one CG unit to the wrong output, which LVS must catch.

The calibration logic (`rtl/offset_cal.sv`) is synthesised by yosys onto the kit's standard cells (`make logic`). Its self-checking Icarus bench, with a reset test that fails on any unknown output, runs on the RTL and on the synthesised netlist as the logic bench. The eye bench runs that netlist in Icarus through d_cosim, with kit buffers on its outputs, and the power-down benches run it at transistor level. Its OpenROAD flow is not built yet and stands in `signoff/pending`.

`make sim BENCH=wake CORNER=ss_cold` runs one bench at one corner while designing. `make logic` synthesises the logic, writes its SPICE netlist and its d_cosim program under `build/logic` and runs its Icarus bench. `make layout` draws the TIA core into `build/gds/tia_core.gds`, `make layout/tia_core.png` draws its picture, and `make model` compiles the model into `build/model/sitlume_rx.osdi`.

Longer runs stay out of CI, and their results are recorded in doc/, failures too:

| Target | Runs | Writes | Time |
|---|---|---|---|
| `make records` | the model bench at five corners, then PRBS15, 100,000 bits of PRBS31 and a sensitivity check record on the model at each | doc/records.rst | 13 minutes with three runs at a time |
| `make plots` | ac, noise density, the eye at tt and ss_hot_lowr and the wake-up at tt | doc/plots/ | 7 minutes with two runs at a time |
| `make characteristics` | nothing; reads the last `make signoff` | doc/characteristics.rst, the datasheet's table | seconds |
| `make offset` | 100 mismatch samples at tt with the offset by group | doc/offset.rst (by hand from its table) | about 30 CPU minutes |
| `make calibrate-mc` | the calibrating eye bench on 30 mismatch samples at tt and at ss_hot_lowr: residual offset, eye and calibration clocks | doc/calibrate_mc.rst | 56 minutes on 8 cores, 394 CPU minutes |
| `make crossings` | the block benches, operating point, transimpedance and power-down current at twelve crossings of the supply, temperature, process and passive ranges | doc/crossings.rst | 15 minutes on the clock with four runs at a time, with the loop |

`make plots`, `make crossings` and `make calibrate-mc` end in error while a row or a sample misses, after writing their output.

CI (`.ci/run`) checks the tools, builds the model, the logic and the layout, runs `make eye CORNER=tt` on one core beside `make check`, and prints `signoff/pending`. It ran whole on a clean clone of commit f1f204b with an empty HOME and passed in 1884 s (31.4 minutes) on 8 cores with nothing else running: the macro's sign-off rows took 1297 s, the five planted faults 538 s (each caught), and the drawn core's sign-off, the operating-point margins and the block benches the rest, 196 CPU minutes in all. That is within the 40 minutes that this version was to keep CI within, though not the 30 that CI aims at. The same benches took 4051 s and about 360 CPU minutes on a clean clone of c4001ac, and CI at the landing of 855c3fd took 4854 s, so the time depends on the machine that runs it, and the ci_time row in `signoff/pending` stays open until CI at landing is within 40 minutes. The rows are bound by CPU time, most of it the 33 runs of the calibrating eye bench that they need (five corners, 8 mismatch seeds at each of tt, ss_hot and ss_hot_lowr, 2 at each of ss_cold and ff_hot); the faults run side by side, and the wake-up fault's five faulty runs set their length. doc/notes/ci-time.md gives the steps that took each bench down and what each costs.

## Tools

The project needs ngspice 45, OpenVAF for the model, the IHP SG13G2 kit under `$PDK_ROOT` (its KLayout PCells draw the core), Python 3.11 with the packages of `requirements.txt` (numpy, scipy for the model's fits and the erfc of the sensitivity estimate, pytest, matplotlib and pillow for the plots, and klayout for the layout script), yosys for the logic's synthesis, Icarus Verilog (iverilog and vvp, with the ivlng library that ngspice's d_cosim loads) for its bench and the eye bench, and `signoff`, the project's sign-off command, which runs KLayout's DRC, Magic and Netgen on the drawn core. Its last line is the verdict, and only SIGNOFF PASS is signed off. Today both configurations end SIGNOFF OPEN, because the rows in `signoff/pending` are not met.

## Repository

| Path | Contents |
|---|---|
| cells/ | one block a file: tia_core, tia, la_stage, cml_buf, bias, offset_dac, offset_cmp, rx_top |
| rtl/ | the calibration logic in SystemVerilog |
| synth/ | its yosys script and the generator of its SPICE netlist of kit standard cells |
| layout/ | the TIA core's klayout.db script and the generator of its picture |
| benches/ | ngspice decks for each row, block benches, the offset bench, the crossings configuration, the slicer model, the bench harness and stimuli, and under benches/logic the logic's Icarus bench, its d_cosim wrapper and its transistor decks |
| model/ | the Verilog-A model, its bench and fits, its decks, and the long records |
| measure/ | eye, residual offset, DAC, bandwidth, wake-up, operating-point, offset, crossings, area and datasheet-table measurements, the calibration page over mismatch samples, and the generators of the stimulus files in benches/stim (`make stimulus`) |
| plots/ | the generators of the datasheet's plots in doc/plots |
| tests/ | pytest tests of the measurements, the model and the plots, with their inputs in tests/cases, and the planted faults in tests/faults |
| signoff/ | rx.toml (the macro), tia_core.toml (the drawn core), the copies of the locked limits, pending |
| doc/ | datasheet and its plots, model, records, block results, offset, calibration over mismatch samples, crossings, design review, plan changes, notes |
