# Cenra

Cenra is a 0.3 V rail-to-rail unity-gain buffer hard macro in SKY130 for an
energy-harvesting ECG patch. It sits between the electrode front end (100 kΩ) and the
20 pF sampling capacitor of a 0.3 V converter, so the converter needs no charge pump.
The core is a body-driven three-stage OTA closed at unity gain, biased in weak
inversion from a 10 nA reference, with reverse nested Miller compensation and a
power-down pin.

```
 iref ──► cenra_bias ──► vbi (input PMOS gates, replica well on out), vbg = vbb, vref, ready
                            │
 in ──► inp ─► input stage ─o1p/o1m─► gain stage ─o2p/o2m─► output stage ─┬─► out ──┤├ 20 pF
   ┌──► inm ─►   ▲ cmfb                   │ cm2                           │
   │         error amplifier ◄────────────┘ against vref                  │
   └──────────────────────────────────────────────────────────────────────┘
     C1 (o1p–o2p), C2 (o1m–o2m) each with 5.5 MΩ in series; C3 (out–o1p); 1.4 MΩ and 7.5 pF out–vss
 pd ──► NMOS footer, o1 clamps and o2p/o2m/cm2 holds released by ready, output park
```

The first stage is a complementary pair whose NMOS and PMOS bodies both take the
input, so their body transconductances add and the input range reaches both rails.
A regulated reference drives the gates and wells of every PMOS current source from
near vss at ss_cold to near vdd at ff_hot, so that each unit carries about 2.35 nA at
every corner. The input PMOS take their gate bias from a regulated replica whose well
sits on the output, so the first-stage current holds at any input level. The gain stage is
gate-driven with PMOS source loads and a pseudoresistor local common-mode loop; the
output stage converts to single-ended through body-driven PMOS and an NMOS mirror.
A 1.4 MΩ resistor and 7.5 pF in series from `out` to vss damp the output pole pair, so
the buffer stays still with only the converter's wiring on `out` while its switch is open.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.27 to 0.33 V, and 0 V |
| in | input | vss to vdd, through the electrode's 100 kΩ |
| out | output | follows `in` into 20 pF at the kit's tt, ss and ff processes, parked near vdd/2 in power-down |
| pd | input | power-down when high, held high while vdd ramps |
| iref | input | 10 nA sunk while `pd` is low and off while it is high, held near 150 mV at tt; the sink that the figures assume is in the datasheet's operating conditions |

Cenra is specified at the kit's tt, ss and ff processes. At fs the bias generator does
not reach its operating point and `out` does not follow `in`, and at sf, 0.33 V, 70 C
the input pair's bias loop is unstable; the datasheet's operating conditions give the
figures.

## Results

The core (`cenra_ota`) is drawn by `layout/cenra_ota.py`, passes DRC and LVS, and its
capacitance-only extraction stands in every bench; the bias generator is a schematic.
Every figure below is from that extracted core, from `signoff run signoff/cenra.toml`
on 2026-12-25 on this commit's sources, unless another run is named. tt is process tt,
0.30 V, 27 C; ss_cold is process ss, 0.27 V, 0 C; ff_hot is process ff, 0.33 V, 70 C.
Where three values are given they are at `in` = vdd/6, vdd/2, 5vdd/6.

| Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Tracking error of the closed buffer | ≤ 2000 µV | 640 µV | 874 µV | 12800 µV | missed at ff_hot |
| Open-loop DC gain | ≥ 66 dB | 46.2, 55.9, 35.6 dB | 34.6, 51.1, 30.4 dB | 39.4, 51.4, 31.5 dB | missed |
| Unity-gain frequency, 20 pF | ≥ 2 kHz | 3.04, 3.52, 2.36 kHz | 2.59, 2.41, 1.74 kHz | 6.37, 7.44, 4.18 kHz | missed at ss_cold, 5vdd/6, and at ss, 0.27 V, 70 C, 5vdd/6 (1668 Hz) |
| Phase margin | ≥ 45° | 64, 63, 75° | 68, 57, 63° | 53, 52, 69° | met |
| Phase margin, common-mode loop | ≥ 45° | 50, 48, 50° | 83, 68, 72° | 56, 54, 58° | met |
| Phase margin, bias loops, 2 pF on `iref` | ≥ 45° | 51.7° | 80.4° | 82.2° | met |
| Start-up, tracking error 5 ms after the ramp | ≤ 2000 µV | 16 µV | 124 µV | 843 µV | met |
| THD, 200 mV p-p at 100 Hz | ≤ 1 % | 0.87 % | 1.25 % | 2.74 % | missed at ss_cold and ff_hot, and at the crossings tt 70 C, ss 0.33 V 0 C, ss 0.27 V 70 C and ff 0.27 V 70 C |
| Input noise, 10 Hz to 1 kHz | ≤ 400 µVrms | 33 µVrms | 34 µVrms | 26 µVrms | met |
| Wake-up to 1 mV | ≤ 1000 µs | 609 µs | 1693 µs | 74 µs | missed at ss_cold, and 4234 µs there at vdd/6 from a long power-down (`signoff sim signoff/cenra.toml wake_parked --corner ss_cold --at level=0.1666667`, datasheet, note 5) |
| Wake-up to 1 mV from a long power-down, `in` at vdd/2 | ≤ 1000 µs | 493 µs | 1060 µs | 88 µs | missed at ss_cold (project row) |
| Power at 0.3 V, 27 C | ≤ 140 nW | 78.2 nW | | 171.9 nW (printed) | met |
| Power-down current (stretch) | ≤ 1 nA | 6.3 nA (printed) | | 275 nA | missed |
| Output park error after 10 ms of power-down | | -7.6 mV | -39.0 mV, still drifting | -4.6 mV | |
| Output with the sampling switch open, 10 mV step | ≤ 1000 µV | 0.28 µV | 0.16 µV | 0.06 µV | met (project row) |
| Model THD against the transistors | within 3 dB at tt | 9.1 dB | | | missed (model 0.303 %, transistors 0.868 %; four tries) |
| Model unity-gain frequency (project row) | ≥ 2 kHz at tt | 2958 Hz (model) | | | met |
| CMRR (reported) | | 69.8 dB | 53.3 dB | 32.7 dB | |
| Offset sigma, 30 seeds (reported) | | 2.22 mV | | | |
| CMRR mean, 30 seeds (reported) | | 65.6 dB | | | |

The park error at ss_cold is from `signoff sim signoff/cenra.toml power --corner
ss_cold` on the same sources, since the whole run takes the power bench at tt and
ff_hot only. At ss_cold the parked output is still drifting when it is read: a
scratch copy of that bench run on to 100 ms of power-down gives -49.5 mV, with the
power-down current down from 0.31 to 0.20 nA. The offset sigma and the CMRR mean are
the whole run's, over the locked 30 seeds at tt.

At ff_hot the tracking error and the THD are raised by the extraction's junction
areas: the extraction gives the whole diffusion of a net to one of its devices, here
a dummy in the input p-well, and rerunning the same decks with each device at its own
areas gives 2.23 mV and 0.55 % (`signoff/pending`, row on extracted junction areas).
THD also misses at four crossings of the supply and temperature ranges (1.79 % at tt
70 C, 1.84 % at ss 0.33 V 0 C, 1.28 % at ss 0.27 V 70 C and 1.46 % at ff 0.27 V 70 C,
`signoff sim` at each); the three hot ones are met on the core's schematic, and ss
0.33 V 0 C is not.
The rows still open, with their reasons, best figures and attempts, are in
`signoff/pending`. The error and noise model and its comparison with the transistors
(THD 9.1 dB apart at tt, over the 3 dB of the `model_thd` row, with four tries) are in
`doc/model.rst`, its sweeps in `doc/sweeps.rst`, and the datasheet in
`doc/datasheet.rst`. The drawn core alone is judged by
`signoff run signoff/cenra_ota.toml` (DRC, LVS, the planted layout fault, and the
phase margin of the unity-gain loop on the extracted core, 91121 µm²).

## Sign-off

The project needs `signoff`, the machine's tested sign-off command. On
`signoff/cenra.toml` it runs every bench under `benches/` at every corner of
`signoff/cenra.limits.toml`, the 30-seed mismatch rows and the two planted circuit faults,
and judges each figure against the specification's limits. On `signoff/cenra_ota.toml`
it checks the drawn core (DRC, LVS, extraction, one phase-margin row and the planted
layout fault). Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

## Use

Two commands do all the set-up on a fresh machine with the kit and `signoff`:

```
make              # the drawn core, then the function bench at tt, printing its figures
make test         # what CI runs: pytest, signoff run on every configuration, the pending list
make layout       # the core's GDS and its kit-only netlist under build/layout
make layout-plot  # doc/layout.png from that GDS
make mismatch     # 30 seeds of the bias and function benches at ss_cold and ff_hot, thd and wake at tt
make crossings    # each block's shortest bench at the crossings outside CI
make sweeps       # THD, dynamic range and noise from the model at three corners, with transistor checks
make plots        # the datasheet's curves under doc/plots from bench runs
```

The records write their tables to `doc/mismatch.rst`, `doc/crossings.rst` and
`doc/sweeps.rst`, with the command and date of the run. The datasheet is
`doc/datasheet.rst`.

`make tables` writes the gm/ID and gmb/ID tables to `build/sizing/` and refreshes
`sizing/operating_points.md`. CI runs `.ci/run`, which installs the pinned Python
packages (numpy, scipy, pytest, matplotlib, gdstk) and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, `cenra_buffer` at the top |
| `benches/` | plain ngspice decks, named as the limits name them, their post scripts, and the model's command bench |
| `cenra/` | THD, noise integration, settling time, worst-case pick, the devices of each stage, and the error and noise model |
| `layout/` | the gdstk script that draws the core and the script that plots it |
| `records/` | the configurations and scripts of the records outside CI and of the datasheet's curves |
| `sizing/` | the table generator and the operating points of the blocks |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | design notes, the review table and a note for each design failure |
