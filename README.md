# Cenra

Cenra is a 0.3 V rail-to-rail unity-gain buffer hard macro in SKY130 for an
energy-harvesting ECG patch. It sits between the electrode front end (100 kΩ) and the
20 pF sampling capacitor of a 0.3 V converter, so the converter needs no charge pump.
The core is a body-driven three-stage OTA closed at unity gain, biased in weak
inversion from a 10 nA reference, with reverse nested Miller compensation and a
power-down pin.

```
 iref ──► cenra_bias ──► vbi (input PMOS gates, reference well on out), vbg, vbb, vref
                            │
 in ──► inp ─► input stage ─o1p/o1m─► gain stage ─o2p/o2m─► output stage ─┬─► out ──┤├ 20 pF
   ┌──► inm ─►   ▲ cmfb                   │ cm2                           │
   │         error amplifier ◄────────────┘ against vref                  │
   └──────────────────────────────────────────────────────────────────────┘
     C1 (o1p–o2p), C2 (o1m–o2m) each with 1.4 MΩ in series; C3 (out–o1p)
 pd ──► supply cut-off, o1 clamps, holds on o2p/o2m/cm2/cmfb, output park
```

The first stage is a complementary pair whose NMOS and PMOS bodies both take the
input, so their body transconductances add and the input range reaches both rails.
The input PMOS take their gate bias from a reference PMOS whose well sits on the
output, so the first-stage current holds at any input level. The gain stage is
gate-driven with PMOS source loads and a pseudoresistor local common-mode loop; the
output stage converts to single-ended through body-driven PMOS and an NMOS mirror.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.27 to 0.33 V, and 0 V |
| in | input | vss to vdd, through the electrode's 100 kΩ |
| out | output | follows `in` into 20 pF, parked near vdd/2 in power-down |
| pd | input | power-down when high, held high while vdd ramps |
| iref | input | 10 nA sunk while `pd` is low, at 181 mV at tt |

## Results

Every figure below is from the schematic (no layout is drawn yet), from the run of
`make test` on 2026-12-24 on this commit's sources, at tt (process tt, 0.30 V, 27 C)
unless a corner is named. ss_cold is process ss, 0.27 V, 0 C; ff_hot is process ff,
0.33 V, 70 C. Where three values are given they are at `in` = vdd/6, vdd/2, 5vdd/6.

| Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Tracking error of the closed buffer | ≤ 2000 µV | 115 µV | 47500 µV | 619 µV | met at tt and ff_hot |
| Open-loop DC gain | ≥ 66 dB | 58.4, 66.6, 50.1 dB | 46.1, 45.0, 25.5 dB | 53.6, 57.9, 44.9 dB | met only at vdd/2, tt |
| Unity-gain frequency, 20 pF | ≥ 2 kHz | 4.3, 4.7, 2.4 kHz | 256, 145, 49 Hz | 30.7, 29.9, 14.4 kHz | missed at ss_cold |
| Phase margin | ≥ 45° | 95, 99, 96° | 99, 94, 94° | 94, 94, 96° | met |
| Phase margin, common-mode loop | ≥ 45° | 65, 61, 57° | 91, 77, 73° | 79, 55, 51° | met |
| THD, 200 mV p-p at 100 Hz | ≤ 1 % | 0.16 % | 6.8 % | 0.13 % | missed at ss_cold |
| Input noise, 10 Hz to 1 kHz | ≤ 400 µVrms | 39 µVrms | 201 µVrms | 19 µVrms | met |
| Wake-up to 1 mV | ≤ 1000 µs | 750 µs | not settled in 3 ms | 71 µs | missed at ss_cold |
| Power at 0.3 V, 27 C | ≤ 140 nW | 84.9 nW | | | met |
| Power-down current (stretch) | ≤ 1 nA | | | 760 nA | missed |
| Output ripple, sampling switch open | ≤ 1000 µV | 86 µV | 35 µV | 27 µV | met (project row) |
| CMRR (reported) | | 75.7 dB | 79.2 dB | 66.9 dB | |
| Offset sigma, 30 seeds (reported) | | 2.75 mV | | | |
| CMRR mean, 30 seeds (reported) | | 64.8 dB | | | |

The rows still open, with their reasons and best figures, are in `signoff/pending`,
together with the parts that are not built yet: the drawn core, the model and the
datasheet. ss_cold is the case the plan foresaw: at 0.27 V and 0 C a
`pfet_01v8_lvt` needs more gate drive than the supply gives for the bias current.

## Sign-off

The project needs `signoff`, the machine's tested sign-off command. It runs every
bench under `benches/` at every corner of `signoff/cenra.limits.toml`, the 30-seed
mismatch rows and the planted fault, and judges each figure against the
specification's limits. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

## Use

Two commands do all the set-up on a fresh machine with the kit and `signoff`:

```
make          # the function bench at tt, printing its figures
make test     # what CI runs: pytest, signoff run on every configuration, the pending list
```

`make tables` writes the gm/ID and gmb/ID tables to `build/sizing/` and refreshes
`sizing/operating_points.md`. CI runs `.ci/run`, which installs the pinned Python
packages (numpy, scipy, pytest, matplotlib) and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, `cenra_buffer` at the top |
| `benches/` | plain ngspice decks, named as the limits name them, and their post scripts |
| `cenra/` | THD, noise integration, settling time and worst-case pick |
| `sizing/` | the table generator and the operating points of the blocks |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | design notes, the review table and a note for each design failure |
