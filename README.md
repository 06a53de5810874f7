# elkloop

elkloop is a broadband low-noise amplifier IP for 0.5 to 2.5 GHz in SKY130
(nfet_01v8, 1.8 V), matched to 50 ohm with at least 10 dB of gain. It uses
active dual-loop negative feedback. N1, a current-reuse two-stage voltage
amplifier, is closed by R2 and R1 and sets the gain near 1 + R2/R1. N2, the
transconductor M3 with its source resistor Rx, senses the output and returns a
current to the input, which sets the input resistance. The core is not drawn
yet, so every figure below comes from the schematic.

```
        in ──┬── Rpd ── Lpd ── vss              vdd ── Lpk ── Rload ──┐
             ├── Lb ── Cin ── g1 ─ M1 ─ d1 ── Ld ── s2 ─ C2 ─ vss     │
             │                      │    └─ C1 ─ Lg‖Rlg ─ g2 ─ M2 ── out ── 100 pF ── load
             │                      s1 ─ R1 ─ vss                     │
             │                      └── Cf ── R2 ────────────── fbv ──┤
             └── Cc3 ── d3 ─ M3 ─ s3 ─ Rx‖Ccomp ─ vss                 │
                         g3 ── Cg3 ─────────────────────────── fbn ──┘
        iref ── M5 (32 : 1 mirror of M1) ── Rbx ── vss;  Rb1 to g1, Rb3 to g3
```

## Results

Every row of the specification and of the project's own configuration, from
`signoff run signoff/elkloop.toml` of 2026-12-23 on the schematic netlists
(no layout is extracted yet), with 16 mismatch samples where the row asks for
them. Rows that are not met are listed in `signoff/pending` with their reasons.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| gain_typical | S21 at least 10 dB | 11.91 dB | tt | met, schematic |
| gain_corners | S21 at least 10 dB | 10.50 dB | ff_hot | met, schematic |
| s21_band | S21 at least 10 dB | 11.46 dB | ff_cold sample 5 | met, schematic |
| s21_1g5_typical | at least 10 dB | 12.42 dB | tt | met, schematic |
| s21_1g5_lowest | at least 10 dB | 11.73 dB | ff_cold sample 5 | met, schematic |
| s21_1g5_highest | at most 30 dB | 13.30 dB | ss_cold sample 9 | met, schematic |
| s11_band | at most -10 dB | -10.81 dB | ss_hot sample 8 | met, schematic |
| nf_band | at most 5 dB | 4.82 dB | ss_hot sample 8 | met, schematic |
| mu_stability | at least 1 | 0.12 | ff_cold sample 5 | missed, schematic (pending) |
| iip3 | at least -12 dBm | -4.65 dBm | ss_hot sample 9 | met, schematic |
| power | at most 16 mW | 13.48 mW | tt sample 9 | met, schematic |
| model_agreement | at most 0.5 dB | none | | model not built (pending) |
| loop_stability | at least 45 deg | none; 84.2 deg over the locked corners | ff_hot refused | missed at ff_hot, schematic (pending) |
| no_oscillation | at most 1 mV | 1.9e-6 mV | ff_cold | met, schematic |
| startup | at most 10 us | 0.56 us | ss_hot | met, schematic |
| nf_1g_stretch (stretch) | at most 3.5 dB | 3.61 dB | tt | missed, schematic |
| iip3_model_stretch (stretch) | at least -8 dBm | none | | model not built |
| goal s21_1g5_rise_db | at most 1 dB | 0.89 dB | | met, schematic |
| goal s21_1g5_fall_db | at most 1 dB | 0.69 dB | | met, schematic |
| m2_headroom (project) | at least 0.1 V | 0.198 V | ff_hot | met, schematic |
| m1_headroom (project) | at least 0.2 V | 0.460 V | ss_cold | met, schematic |
| gain_ff_hot (project) | S21 at least 10 dB | 10.50 dB | ff_hot | met, schematic |
| iip3_ff_hot (project) | at least -12 dBm | -3.65 dBm | ff_hot | met, schematic |

The corner ff_hot (ff, 1.62 V, 125 C, high resistors and capacitors) is the
project's own, added because M2 has the least headroom there. The planted
fault (R1 and R2 exchanged in the feedback schematic) is caught by
`gain_typical`.

## Tools

The project needs these on the machine:

- `signoff`, the machine's tested sign-off command. It is the project's
  sign-off. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
  off; `SIGNOFF OPEN` means that all that failed is on the pending list.
- ngspice (45), xschem and the sky130A kit under `$PDK_ROOT` (default
  `/opt/pdk`).
- Python 3.11 with venv. `make venv` installs numpy, scikit-rf, matplotlib and
  pytest from `requirements.txt` into `build/venv`.

## Use

Run the LNA at typical, S-parameters and noise, with a Touchstone file and a
plot in `build/typical/` (`elkloop_tt.s2p`, `elkloop_tt.png`):

    make typical

Run the tests (netlist check of the five leaves and the pytest cases of the
measurements and the inductor model):

    make test

The other targets are `make netlists` (xschem netlists into `build/xschem`),
`make design-runs` (open-loop N1 gain, input conductance below the band, the
operating point at five corners and the DC-short startup, logged in
`build/design`) and `make signoff` (`signoff run` on each configuration in
`signoff/`). `.ci/run` runs all of it as CI does and prints `signoff/pending`.

## Files

| Path | Contents |
|---|---|
| `xschem/` | the five leaf cells: lna_input, lna_stage2, lna_feedback, lna_n2, lna_bias |
| `spice/` | `lna.spice` (leaves, inductors, wire loads; lna_open with both loops open, lna with both closed) and `ind_q10.spice` (inductor with Q of 10) |
| `benches/` | ngspice decks of sparam, noise, twotone, startup, loop and headroom; `benches/design/` holds the design runs |
| `elkloop/` | measurements (`measure.py`), ngspice data reader, Touchstone and plot writer (`report.py`) |
| `signoff/` | locked limits, the configuration, the pending list |
| `tests/` | pytest cases, test decks in `tests/cases/`, the planted fault in `tests/faults/` |
| `doc/` | datasheet, design notes, design review |

## CI time

Wall-clock times of `.ci/run` on a clean clone, 8 cores.

| Date | Packages | Netlists | Tests | Sign-off | Total |
|---|---|---|---|---|---|
| 2026-12-23 | 26 s | 0 s | 31 s | 128 s | 3 min 5 s |
| 2026-12-23 | 22 s | 0 s | 24 s | 130 s | 2 min 56 s |
| 2026-12-23 | 21 s | 0 s | 23 s | 117 s | 2 min 40 s |
