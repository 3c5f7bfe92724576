# Sitlume

Sitlume is a 10 Gb/s differential optical receiver front end for IHP SG13G2, built as a hard macro for the receive lanes of a short-reach 850 nm link chip. A flip-chip GaAs p-i-n photodiode drives one input through an on-chip 4 pF cap_cmim coupling capacitor, and a matched 250 fF dummy sits on the other input. A differential common-gate TIA with shunt inductive peaking converts the current, two limiting stages and a CML buffer bring it to full swing, and the buffer drives the CDR slicer of the link chip. A bias block mirrors one bench reference current into every stage and handles power-down, during which the coupling-capacitor nodes are held at their operating bias so that wake-up never waits on a recharge.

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

The macro receives PRBS7 at 10 Gb/s with no bit error at all five corners. The table gives the worst corner of each row of the specification. All figures come from the schematic (no block is drawn yet), simulated with ngspice by `signoff run signoff/rx.toml` on the committed cells.

| Row | Limit | Worst figure | Where | Status | Source |
|---|---|---|---|---|---|
| Transimpedance at 100 MHz | at least 60 dBohm | 65.5 dBohm (73.3 at tt) | ss_hot_lowr | met | schematic, signoff run |
| -3 dB bandwidth | at least 5 GHz | 3.87 GHz (4.55 at tt) | ss_hot | missed | schematic, signoff run |
| Eye height, PRBS7, 200 uA pp | at least 250 mV | 267 mV (628 at tt) | ss_hot_lowr | met | schematic, signoff run |
| Eye height, 8 mismatch samples | at least 250 mV | 31 mV (2 of 8 below) | tt | missed | schematic, signoff run |
| Input-referred noise | at most 3 uA | 2.57 uA (2.25 at tt) | ff_hot | met | schematic, signoff run |
| Wake-up | at most 30 ns | 8.4 ns | ss_hot_lowr | met | schematic, signoff run |
| Power-down current | at most 10 uA | 4.3 uA | ff_hot | met | schematic, signoff run |
| Active power | at most 50 mW | 18.6 mW | tt | met | schematic, signoff run |
| Bit errors | 0 | 0 | every corner | met | schematic, signoff run |
| Model bandwidth against transistors | at most 10% | not built | | open | |

The stretch rows (6.5 GHz, 2 uA) are missed. Open items, with their reasons, are listed in `signoff/pending`. The block figures and operating-point margins are in `doc/first_cut.rst`, the design review in `doc/design_review.rst`, and the design failures met on the way in `doc/notes/`.

![PRBS7 eye at tt](doc/eye_tt.png)

The eye above is the receiver's main job at the typical corner (schematic, `make eye CORNER=tt`).

## Use

The receiver's main job at one corner, the PRBS7 eye with its plot in `doc/eye_CORNER.png`:

    make eye CORNER=tt

The tests: the measurement unit tests, the whole sign-off, and the operating-point and block benches at their corners:

    make check

`make sim BENCH=wake CORNER=ss_cold` runs one bench at one corner while designing. CI (`.ci/run`, which installs the Python packages and calls `make check`) took under 2 minutes on 8 cores on a clean clone of this landing (96 s and 113 s in two runs).

## Tools

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the packages of `requirements.txt` (numpy, pytest, and matplotlib for the eye plot), and `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. Today it ends SIGNOFF OPEN, because the rows and parts in `signoff/pending` are not met or not built yet. The measurements use numpy alone, so scipy is not installed.

## Repository

| Path | Contents |
|---|---|
| cells/ | one block a file: tia_core, tia, la_stage, cml_buf, bias, rx_top |
| benches/ | ngspice decks for each row, block benches, the slicer model, the bench harness and stimuli |
| measure/ | eye, bandwidth, wake-up and operating-point measurements |
| tests/ | pytest tests of the measurements, with their inputs in tests/cases |
| signoff/ | rx.toml, the copy of the locked limits, pending |
| doc/ | design review, block results, notes |
