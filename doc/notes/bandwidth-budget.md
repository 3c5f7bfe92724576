# The bandwidth row is open

The macro misses the 5 GHz row at every corner. Three cuts are recorded, the first two on the schematic and the third on the extracted TIA core, all from `signoff run signoff/rx.toml`.

| Cut | tt | ss_cold | ss_hot | ss_hot_lowr | ff_hot |
|---|---|---|---|---|---|
| first (plain LA stages, 60 um CG, 4.3 nH) | 3.84 | 3.41 | 3.26 | 4.32 | 4.14 |
| second (neutralized LA stages, 45 um CG, 4.8 nH) | 4.55 | 4.14 | 3.87 | 4.48 | 4.54 |
| third, extracted core (shaped chain, 4.4 nH) | 4.75 | 4.29 | 4.01 | 4.47 | 4.69 |

## Attempts in the third cut

Each line is the macro bandwidth in GHz at tt and ss_hot, from the ac bench on the schematic (scratch runs unless named), against the second cut's 4.55 and 3.87.

| Attempt | Change | tt | ss_hot | Outcome |
|---|---|---|---|---|
| Shaped chain | Neutralization raised in steps from 1.9 to 3.0 times Cgd in the LA stages and from 2.25 to 2.9 in the buffer | 4.90 to 5.25 | 4.14 to 4.44 | Kept at 2.15 and 2.6 times. Above that the macro peaks 1.5 to 4 dB at tt and the stages overshoot 23 to 32% at ss_cold and at ff, 1.32 V, -40 C. |
| Tapered chain | LA1 at 0.75 of its width and current with 1.33 times the load, to unload the TIA node | 4.63 | 3.88 | Dropped. The TIA gained 0.1 GHz and LA1, still driving a full LA2, lost more. |
| Reverse taper | LA2 at 0.7 and the buffer at 0.5 or 0.7 of their size, toward the small slicer load | 4.38 to 4.59 | 3.60 to 3.82 | Dropped. The buffer's own drain and the 25 fF of wire are a fixed load, so a smaller buffer loses more than LA2 gains. |
| AC coupling after LA1 | See doc/notes/ac-coupling-wake.md | 4.79 | 4.03 | Dropped at review; it cost 0.2 GHz against the same cut without it. |
| TIA output node | CG width 36 to 54 um; peaking inductor 3.0 to 5.6 nH | 4.55 to 5.13 | 3.89 to 4.35 | CG stays 45 um. The inductor is bound near its maximally flat point (doc/notes/peaking-inductor.md). |

## Why the row stays out of reach

Every stage is a resistively loaded pair that drives its twin, so each reaches a fixed gain-bandwidth set by the device: 13 to 15 GHz at ss_hot with neutralization (LA1 2.56 at 5.7 GHz, LA2 2.14 at 6.1 GHz, buffer 2.71 at 5.5 GHz, block benches). Three such stages in a row give about half of one stage's bandwidth.

The gain comes from ss_hot_lowr, where the eye needs about 65 dBohm. ss_hot has the same devices and 22% more rppd, so each of the four loads carries 22% more gain there and 22% less bandwidth, and that excess cannot be traded back. For a chain of 7 GHz at ss_hot with the gain that ss_hot_lowr needs, each stage would have to reach about 33 GHz of gain-bandwidth, more than twice what the devices give within the 0.25 V of load drop that ss_cold allows a DC-coupled stage.

The TIA side is bound too. Its output node carries 31 fF of bleed, 50 fF of CG drain, 25 fF of neutralized LA1 input and 10 fF of wire at ss_hot (schematic, 1 GHz), plus about 17 fF of drawn wiring, and the inductor sits near its maximally flat point. It reaches 6.1 GHz at ss_hot on the schematic and 5.5 GHz extracted, against the plan's 7.5 GHz.

What is left needs a change of architecture. AC coupling with a level shift between the limiting stages would free their headroom for about 30% more fT, but it needs fast-settle switches and a timed release to survive power-down (design review P1). Resistive-feedback (Cherry-Hooper) stages or a third limiting stage would change the specification's block list. None of these is in this cut, so the row stays in signoff/pending with its best figure.
