# elkloop

elkloop is a broadband low-noise amplifier IP for 0.5 to 2.5 GHz in SKY130
(nfet_01v8, 1.8 V), matched to 50 ohm with at least 10 dB of gain. It uses
active dual-loop negative feedback. N1, a current-reuse two-stage voltage
amplifier, is closed by R2 and R1 and sets the gain near 1 + R2/R1. N2, the
transconductor M3 with its source resistor Rx, senses the output and returns a
current to the input, which sets the input resistance. Both loops sense M2's
drain (sense), and Rso joins sense to the pin out. The core is drawn in Magic,
and the figures below come from its extracted netlist. A Verilog-A model,
fitted at each corner from block testbenches of the extracted core, stands in
for the transistors in system simulations. The datasheet
(`doc/datasheet.rst`) is the user guide.

```
        in ──┬── Rpd ── Lpd ── vss              vdd ── Lpk ── Rload ──┐
             ├── Lb ── Cin ── g1 ─ M1 ─ d1 ── Ld ── s2 ─ C2 ─ vss     │
             │                      │    └─ C1 ─ Lg‖Rlg ─ g2 ─ M2 ── sense ── Rso ── out ── 100 pF ── load
             │                      s1 ─ R1 ─ vss                     │
             │                      └── Cf ── R2 ────────────── fbv ──┤
             └── Cc3 ── d3 ─ M3 ─ s3 ─ Rx‖Ccomp ─ vss                 │
                         g3 ── Rg3 ── Cg3 ──────────────────── fbn ──┘
        iref ── M5 (diode, among M1's fingers) ── Rbx ── vss;  Rb1 from iref to g1
        vdd ── R4 ── vb3 ── M4 (replica of one M3 finger) ── Rx4 ── vss;  Rb3 from vb3 to g3
```

## Results

Every row of the specification and of the project's own configuration, from
`signoff run signoff/elkloop.toml` as `.ci/run` ran it on commit d2f86ac
(2026-12-26, the circuit of d438218; the run of commit 76d5112 gave the same
figures), on the
extracted core (capacitance only), with 16 mismatch samples where the row
asks for them. Beside the five locked corners, the configuration holds two
crossings with low passives, ss_cold_low (ss, 1.62 V, -40 C) and ff_hot_low
(ff, 1.62 V, 125 C), where the gain is least, with 200 samples each, mu
and S21 at 1.5 GHz at ff_cold over 800 samples, the power at tt over 240
samples, and S11 over 40 samples at ss_cold_lowv (ss, 1.62 V, -40 C, high
passives), a crossing of low supply and cold. The
testbenches give the LNA real surroundings: the reference enters through a
160/1 um pfet mirror on VDD, the pin and the output carry a pad, the
off-chip Ld and Lpd carry the winding capacitance of a real part, and 50 pH
of package inductance lies between the chip's ground and the board's. Rows and goals that are not met are listed in `signoff/pending`
with their reasons and attempts, so the run ends in SIGNOFF OPEN; nothing is
signed off yet. The corner sweep (`make sweep`) misses S11, the noise figure
and the gain spread at combinations that no locked corner holds, and the
leaf schematics alone are not stable at 6 of 16 combinations; these are
listed there too. The loop rows and the two model rows are marked as
schematic by signoff, because their testbenches load sense with a schematic
replica of R2, Cf and R1 when they open the V-V loop; the LNA itself is the
extracted core there too.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| gain_typical | S21 at least 10 dB | 11.51 dB | tt | met, extracted |
| gain_corners | S21 at least 10 dB | 10.26 dB | ss_cold_low | met, extracted |
| s21_band | S21 at least 10 dB | 10.60 dB | ss_hot_low sample 6 | met, extracted |
| s21_1g5_typical | at least 10 dB | 12.89 dB | tt | met, extracted |
| s21_1g5_lowest | at least 10 dB | 11.60 dB | ss_hot_low sample 6 | met, extracted |
| s21_1g5_highest | at most 30 dB | 13.87 dB | ff_cold sample 16 | met, extracted |
| s11_band | at most -10 dB | -9.92 dB | ff_cold sample 16 | missed, extracted (pending): 1 of 80 samples |
| nf_band | at most 5 dB | 5.20 dB | ss_hot_low sample 6 | missed, extracted (pending) |
| mu_stability | at least 1 | 1.09 | ff_cold sample 16 | met, extracted |
| iip3 | at least -12 dBm | -11.48 dBm | ff_cold sample 3 | met, extracted |
| power | at most 16 mW | 15.90 mW | tt sample 16 | met over 16 samples, extracted; missed on 2 of 240 samples (16.08 mW), row power_tt_tail |
| model_agreement | at most 0.5 dB | 0.242 dB | ff_hot sample 11 | met, model against extracted transistors (marked schematic, see below) |
| loop_stability | at least 45 deg | 79.4 deg | ff_cold | met, extracted core with a schematic replica load |
| no_oscillation | at most 1 mV | 6.5e-7 mV | ss_cold_lowv | met, extracted |
| startup | at most 10 us | 0.96 us | ff_hot | met, extracted |
| nf_1g_stretch (stretch) | at most 3.5 dB | 3.43 dB | tt | met, extracted |
| iip3_model_stretch (stretch) | at least -8 dBm | -15.8 dBm | tt | missed, model (pending) |
| goal s21_1g5_rise_db | at most 1 dB | 0.98 dB | | met over 16 samples, extracted; missed over 800 samples at ff_cold (1.03 dB), goal s21_1g5_rise_tail_db |
| goal s21_1g5_fall_db | at most 1 dB | 1.29 dB | | missed, extracted (pending) |
| mu_ff_cold_tail (project) | at least 1 | 1.047 | ff_cold sample 331 of 800 | met, extracted |
| s21_1g5_ff_cold_tail (project) | at most 30 dB | 13.92 dB | ff_cold sample 404 of 800 | met, extracted |
| power_tt_tail (project) | at most 16 mW | 16.08 mW | tt sample 146 of 240 | missed, extracted (pending): 2 of 240 samples |
| goal s21_1g5_rise_tail_db | at most 1 dB | 1.03 dB | ff_cold sample 404 of 800 | missed, extracted (pending): 9 of 800 samples above 1 dB |
| s21_band_crossings (project) | at least 10 dB | 9.93 dB | ss_cold_low sample 116 of 200 | missed, extracted (pending): 3 of 200 samples at ss_cold_low; ff_hot_low holds 10.05 dB |
| s11_ss_cold_lowv (project) | at most -10 dB | -10.13 dB | ss_cold_lowv sample 30 of 40 | met, extracted |
| m2_headroom (project) | at least 0.1 V | 0.350 V | ff_hot | met, extracted |
| m1_headroom (project) | at least 0.2 V | 0.407 V | ss_hot_low | met, extracted |
| m3_margin (project) | at least 0.1 V | 0.669 V | ff_hot | met, extracted |
| iref_room (project) | at least 0.1 V | 0.393 V | ss_hot_low | met, extracted |
| resistor_current_density (project) | at most 100 uA/um | 92.6 uA/um (Rload) | ff_hot | met, extracted |
| vv_loop_crossing (project) | at least 0 dB | 5.72 dB | tt | met, extracted core with a schematic replica load |
| loop_gain_margin (project) | at least 6 dB | 7.86 dB | ff_cold | met, extracted core with a schematic replica load |

The gain at the low-passive crossings is not met on every part: the lowest
S21 falls below 10 dB on 3 of the 400 samples there, those with the least
stack current, by at most 0.07 dB. It needs more stack current, while the
power at tt needs less, and no reference value gives both
(the datasheet's Bias reference and Limitations sections, and the design
notes). The row stands in `signoff/pending` as unmet.

The supply power at tt and S21 at 1.5 GHz at ff_cold are not met on every
part either. Over 240 samples at tt the power exceeds 16 mW on two, by at
most 0.08 mW, and over 800 samples at ff_cold S21 at 1.5 GHz lies more than
1 dB above its typical value on nine, by at most 0.03 dB. Both are the
samples with the most stack current. A lower stack current costs the gain
at the crossings and widens the rise, and a narrower spread needs more
reference current, so both rows stand in `signoff/pending` as unmet.

`signoff run signoff/lna_core.toml` judges the drawn core alone and ends in
SIGNOFF PASS: zero DRC errors in KLayout's and Magic's rules, an LVS match, the
extraction, the LEF that `make lef` writes with Magic (every pin on its own
net's metal, vdd and vss as power and ground), the coupling row (sense to
fbn, against 50 fF) and the planted layout fault. M5's four fingers sit among M1's 64 in one
diffusion row inside one guard ring, and every DC track is sized for its
current at 125 C. The core measures 821 x 502 um (411,630 um2).

The planted faults are caught: R2 given R1's 42 legs in the feedback
schematic and the drawn core (`gain_typical`, 4.03 dB at tt), Rx drawn as
six legs in parallel, which raises N2's Gm (`gain_corners`, 8.42 dB at
ss_cold_low), and Rb3 strapped to g1 in the layout script (LVS).

The model testbench also compares noise at tt with nominal devices: the
model gives 3.11 dB at 1 GHz and the transistors' noise testbench 3.43 dB.
Its parameters at each corner are written to `model_parameters.txt` in the
run's folder.

The specification asks for no logic, so there is no logic testbench, reset
test or OpenROAD flow.

The gain-step switch, which the specification names as later work, is not
built. Four schemes were designed for it, and each cost locked rows of high
gain (`doc/design_notes.rst`); the item stands in `signoff/pending`.

## Tools

The project needs these on the machine:

- `signoff`, the machine's tested sign-off command. It is the project's
  sign-off. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
  off; `SIGNOFF OPEN` means that all that failed is on the pending list.
- ngspice (45), OpenVAF, xschem, Magic, netgen, KLayout and the sky130A kit
  under `$PDK_ROOT` (default `/opt/pdk`).
- Python 3.11 with venv. `make venv` installs numpy, scipy, scikit-rf,
  matplotlib and pytest from `requirements.txt` into `build/venv`.

## Use

Draw the core and write `build/layout/lna_core.gds` and its LEF
`build/layout/lna_core.lef`, or a PNG of it in `doc/`:

    make layout
    make layout-png

`make layout-draw` draws the core alone, and `make lef` writes the LEF from
it.

Run the LNA at typical, S-parameters, noise and noise parameters, with a
Touchstone file that carries the noise parameters and a plot in
`build/typical/` (`elkloop_tt.s2p`, `elkloop_tt.png`):

    make typical

Measure the figures that a receiver designer needs at tt on the extracted
core (compression, output match and isolation, flatness and group delay,
supply to output, noise parameters and the reference current), each with its
plot in `doc/`:

    make receiver

`make receiver` runs `make receiver-compression`, `receiver-ports`,
`receiver-supply`, `receiver-noise` and `receiver-reference`. Each prints a
`run:` line (target, commit, clean or modified tree, extracted core or
schematic) and its figures as `name = value`, and keeps its log in
`build/receiver/`. They use two cores (`RECEIVER_JOBS`), so do not run them
with `make -j`. On two cores, beside other jobs, `make receiver` took
3 min 27 s at commit 8a78b01, of which the nine compression transients took
2 min 25 s. The datasheet's Receiver figures section gives the results.

Compile the Verilog-A model into `build/model/lna.osdi`:

    make model

Run the tests (netlist check of the five leaves and the pytest cases of the
measurements, the receiver figures, the model fit, the corner sweep, the noise
shares, the plots, the Touchstone report and the inductor model):

    make test

The other targets are `make netlists` (xschem netlists into `build/xschem`),
`make design-runs` (open-loop N1 gain, input conductance below the band, the
operating point at five corners, and the DC-short startup,
logged in `build/design`), `make sweep` and `make sweep-schematic` (the 16
combinations of process, supply, temperature and passives, on the extracted
core and on the schematic), `make gate-noise` (M1's gate resistance at
ss_hot_low and at ss, 1.62 V, 125 C with high passives, schematic), `make noise-shares` (the shares of the noise figure by element in
the working tree at ss_hot_low), `make stability-plot`
(mu with the S-parameters at ff_cold), `make model-iip3` (the model's IIP3 at
1.5 GHz beside the transistors' at the five corners, nominal devices, against
2 dB),
`make signoff` (`signoff run` on each configuration in `signoff/`) and
`make datasheet-plots` (the datasheet's plots, from the data of the last
`make signoff`).
`.ci/run` runs the tests and the sign-off as CI does and prints
`signoff/pending`.

## Files

| Path | Contents |
|---|---|
| `xschem/` | the five leaf cells: lna_input, lna_stage2, lna_feedback, lna_n2, lna_bias |
| `spice/` | `lna_core.spice` (the five leaves), `lna.spice` (lna_passives, the inductors, the parts' winding capacitance, the pads and route loads, and the package's ground inductance; lna_open, the core and lna_passives with both loops open; lna with both closed) `ind_q10.spice` (inductor with Q of 10) and `reference.spice` (the testbenches' reference output stage, a pfet mirror) |
| `layout/` | `lna_core.tcl`, the Magic script that draws the core, and `lna_core_lef.tcl`, which writes its LEF |
| `model/` | `lna.va`, the Verilog-A two-port model |
| `benches/` | ngspice decks of sparam, noise, twotone, startup, loop and headroom; `benches/model/` holds the model's block and comparison decks, `benches/design/` the design runs, `benches/receiver/` the receiver figures' decks |
| `elkloop/` | measurements (`measure.py`), receiver figures (`receiver.py`), the model's fit and testbench (`model.py`), ngspice data reader, corner sweep, Touchstone, datasheet, noise and stability plots |
| `signoff/` | locked limits, the LNA and core configurations, the pending list |
| `tests/` | pytest cases, test decks in `tests/cases/`, the planted faults in `tests/faults/` |
| `doc/` | datasheet, design notes, design review, plots |

## CI time

Wall-clock times of `.ci/run` on a clean clone, 8 cores.

| Date | Packages | Netlists | Tests | Sign-off | Total |
|---|---|---|---|---|---|
| 2026-12-23 | 26 s | 0 s | 31 s | 128 s | 3 min 5 s |
| 2026-12-23 | 22 s | 0 s | 24 s | 130 s | 2 min 56 s |
| 2026-12-23 | 21 s | 0 s | 23 s | 117 s | 2 min 40 s |
| 2026-12-23, extracted core | 36 s | 1 s | 69 s | 864 s | 16 min 10 s |
| 2026-12-23, with the model | 35 s | 0 s | 78 s | 1081 s | 19 min 54 s |
| 2026-12-23, band-top revision | 22 s | 0 s | 54 s | 535 s | 10 min 11 s |
| 2026-12-24, real part | 22 s | 0 s | 78 s | 1564 s | 27 min 45 s |
| 2026-12-24, LEF and 60 ns two-tone run | 27 s | 0 s | 89 s | 1500 s | 26 min 56 s |
| 2026-12-24, four-finger mirror and the tail rows | 46 s | 1 s | 180 s | 3084 s | 55 min 11 s |
| 2026-12-24, the reference set once in the testbenches | 44 s | 1 s | 213 s | 2576 s | 47 min 15 s |
| 2026-12-25, lower N2 bias, tail rows over 200 and 300 samples | 29 s | 0 s | 97 s | 1373 s | 24 min 59 s |
| 2026-12-25, retuned passives, mu over 800 samples and the ss_cold_lowv corner | 26 s | 0 s | 99 s | 1256 s | 23 min 1 s |
| 2026-12-26, the power at tt over 240 samples | 43 s | 0 s | 216 s | 3079 s | 55 min 38 s |

The four-finger mirror's two runs took about twice as long as the one
before them in every step, the unchanged tests too (180 and 213 s against 89 s), and over the
30 minutes that CI aims at. The rows added with them (mu at ff_cold over 200 samples and the
two crossing corners) add about 2 % of the sign-off's simulation time, which
the model testbench (81 runs of about 130 s) and the two-tone testbench
(80 runs of about 56 s) dominate. The run of 2026-12-25 (commit a9dff53), with
those rows at 200 and 300 samples, took 25 minutes, within the aim. The run of
commit 5f3d98d, with mu at ff_cold over 800 samples and the ss_cold_lowv
corner, took 23 minutes. The run of commit d2f86ac took 56 minutes, over the aim: the row
power_tt_tail runs the startup testbench's 30 us
transient for each sample, and the sign-off took about 30 minutes more than
the run before it.
