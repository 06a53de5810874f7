elkloop design review
=====================

The plan of the LNA was read against the specification in three rounds, and
the landed design against the plan in a fourth. The first and third rounds
worked cases by reading and arithmetic, with nothing simulated. The second
round simulated the first transistor cut at one corner each, read its
netlists and testbenches, and ran mutations of its measurement code against
its tests. The fourth round ran the landed core (extracted, with the model
and the datasheet) in CI on a clean clone, ran the 16-combination sweep and
trials of one value each, and read per-device noise and node spectra. Each
case below held for the plan, the first cut or the landed design. The table
gives the fix that the design carries, or the reason for none, and the test
or run that covers it. Rows 1 to 12 are the first round, 13 to 25 the
second, 26 to 30 the third and 31 to 36 the fourth. Rows 44 to 62 are a
fifth round, which ran the revised core on copies of its sign-off decks with
a real reference, pads, parts and package ground, and read its layout
script and its resistors' current density. Rows 37 to 43 are the fifth
round's review of the plan for the gain-step mode. The mode was designed in
four schemes and none kept the high-gain rows, so it is not in the core
(design notes, and ``signoff/pending``).
The runs are described in ``doc/design_notes.rst``.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - A board DC block of 10 nF on the input charges through the gate bias
       resistor, so the supply current takes hundreds of microseconds to
       settle, and a short transient reads a low power.
     - serious
     - The pin carries no DC (Cin isolates M1's gate, Rpd with Lpd holds the
       pin at ground, Cc3 lands on the pin), the output is loaded through
       100 pF, the reference ramps with VDD, and settle time is measured
       against the .op at full supply over 30 us.
     - Rows ``startup``, ``power`` and ``no_oscillation``; the DC-short
       startup in the design runs
   * - 2
     - A 10 nH Ld tuned mid-band leaves N1 with a gain near 1.6 at 0.5 GHz.
     - serious
     - One broad tank (Ld 60 nH, off-chip).
     - Open-loop N1 design run at five corners; rows ``gain_corners`` and
       ``s21_band``
   * - 3
     - Headroom sums that leave out the inductors' DC resistance, the high
       resistor corner and 125 C can put M1 or M2 in triode.
     - serious
     - Headroom is taken from the .op of the whole LNA with the inductor
       models. Vdsat is read from a replica of each transistor biased at its
       terminal voltages, which also works on the extracted core.
     - Rows ``m1_headroom`` and ``m2_headroom``; the headroom columns of the
       corner sweep
   * - 4
     - A single series resistor gives the inductor Q = f / 150 MHz, which
       overstates the gain at the top edge and understates Lb's noise.
     - serious
     - ind_q10 is an R-L ladder with Q within 10 +/- 0.1. Its DC resistance is
       0.54 of the loss at 0.5 GHz, because the plan's value cannot coexist
       with that Q.
     - ``tests/test_ind_q10.py``
   * - 5
     - Below the band, N2 makes Re(Yin) negative near 20 to 80 MHz, and mu
       falls below 1, while N2's loop gain stays well below 1.
     - serious
     - Rpd with Lpd loads the pin below the band, and Cf and C2 keep the V-V
       loop closed and the cascode path through Ld grounded down to 50 MHz.
     - Yin design run at ff_cold; row ``mu_stability``
   * - 6
     - With fbv and fbn merged into out, the extracted core has no loop to
       break, and a margin of 180 degrees for a loop that never crosses would
       pass a misplaced probe.
     - serious
     - out, sense, fbv and fbn are distinct ports of lna_core in schematic and
       layout, tied in ``spice/lna.spice``. The lowest margin over every
       crossing is taken, and the V-V loop with N2 open must cross at tt
       (row 26).
     - Rows ``loop_stability`` and ``vv_loop_crossing``; pytest cases of the
       loop measurement
   * - 7
     - A noisy 50 ohm load in the noise testbench reads a 6 dB pad as 9 dB.
     - minor
     - Source and load resistors are noisy=0 and F is referred to 290 K.
     - pytest: 6 dB pad at 290 K and at 398 K
   * - 8
     - Two-tone levels near -25 dBm clip the output, and the slope rule
       fails.
     - minor
     - Levels are -40 and -35 dBm per tone, with 1 ps steps, a tight reltol and
       IM3 at least 20 dB above the floor. The plan's -45 dBm put IM3 on the
       floor.
     - Row ``iip3``; pytest of the slope and floor rules
   * - 9
     - Taking Rin = (Rx + 1/gm3)/A with the open-loop A gives S11 near -8 dB.
     - minor
     - Rx is sized with the closed-loop gain, and S11 is simulated.
     - Row ``s11_band``
   * - 10
     - A model block testbench with fbv left open drops R1 + R2 from the
       output and reads A too high.
     - minor
     - Every block testbench of the model loads sense with a replica of R2, Cf
       and R1 when the V-V loop is open. The V-I loop is broken where N2's
       current lands, at the held input, so fbn stays on sense and its load
       is kept too.
     - Row ``model_agreement``
   * - 11
     - A startup run with a tiny maximum step, and a model band sweep in every
       run, would make CI take over an hour.
     - minor
     - The startup testbench uses 1 ns steps with a 4 ns maximum, and the
       two-tone testbench 80 ns. The model's two tones on N1 and its band
       IIP3 sweep run at tt with nominal devices only. CI times are kept in
       the README.
     - CI time table in the README
   * - 12
     - Raising the stack current within the power row ignores M2's headroom.
     - minor
     - The stack current follows the reference 32 times, and M2's headroom is
       a row of its own.
     - Row ``m2_headroom``
   * - 13
     - M2's headroom is lowest at ff, 125 C, 1.62 V with high resistors, a
       corner that the table lacked.
     - serious
     - ff_hot is a locked corner.
     - Row ``m2_headroom`` at ff_hot and ff_hot_low
   * - 14
     - At ff_hot the first cut missed S11, the noise figure and mu, and only
       gain, IIP3 and headroom were judged there.
     - serious
     - Every mismatch row runs at the five locked corners.
     - Rows ``s11_band``, ``nf_band``, ``mu_stability`` and
       ``loop_stability`` at ff_hot
   * - 15
     - N1's open-loop gain was 5.2 to 8.8 at tt, so S21 followed Rload and Rx
       rather than R2/R1.
     - serious
     - M1 at L of 0.18 um halves its gds at the hot corners, M2 at 280 um
       gives M1 more Vds, and the V-V loop with N2 open now crosses 0 dB at
       every locked corner. The drawn capacitance at d1 holds A near 4 to 5
       at 1.5 GHz on the extracted core.
     - Open-loop design run at five corners; rows ``loop_stability`` and
       ``vv_loop_crossing``
   * - 16
     - The first locked corners paired ss with 1.62 V and ff with 1.98 V and
       missed the worst S21 and noise figure of the 16 combinations.
     - serious
     - The lock's five corners were chosen from the sweep. The sweep was run
       again on the revised schematic, and one combination that missed S21
       at 1.5 GHz by 0.07 dB was mended by M2's width.
     - Every locked row at five corners; ``make sweep`` (table in the design
       notes)
   * - 17
     - mu was 0.12 to 0.67, in three regions with three causes.
     - serious
     - Rso of 10 ohm between sense and out; Cf of 60 pF and C2 of 120 pF with
       Rpd of 40 ohm and Lpd of 75 nH below the band; Rlg of about 96 ohm
       near 3.5 GHz, with Ccomp held at 0.4 pF.
     - Row ``mu_stability``; ``make stability-plot`` at ff_cold
   * - 18
     - The nets to off-core inductors carried only 10 fF. 100 fF more at g2
       took S11 from -12.7 to -10.3 dB at tt.
     - serious
     - Every net that leaves the core carries its route and terminal
       estimate, with its basis in ``spice/lna.spice``. Lb, Cin and Rx were
       retuned with the loads in place.
     - Row ``s11_band``
   * - 19
     - M1's gate resistance is missing, because nfet_01v8 has rgatemod = 0
       and the extraction adds none.
     - serious
     - The layout contacts M1's gates at both ends. The estimated resistance
       is simulated in a copy of the input stage at ff_hot_low.
     - ``make gate-noise``
   * - 20
     - IIP3 was read from the lower IM3 product only, which at tt is 6.8 dB
       below the upper one.
     - serious
     - The larger product sets the IIP3, the slope and the floor.
     - pytest: unequal products in both orders
   * - 21
     - Dropping the conjugate from the mu formula passed every test.
     - minor
     - A complex, bilateral two-port whose mu is found by a separate search
       over the load plane.
     - pytest: ``test_mu_of_a_bilateral_two_port``
   * - 22
     - A time record cut at a row boundary was accepted.
     - serious
     - Each transient deck writes its stop time beside its record, and a
       record that ends before it is refused.
     - pytest: cut startup and two-tone records
   * - 23
     - The tone level was taken from the file's name only.
     - minor
     - The two-tone deck writes each source's amplitude, which must match the
       level of the name.
     - pytest: halved and doubled amplitudes
   * - 24
     - The startup tests ran only at 1.8 V with a current of the right sign.
     - minor
     - Cases at 1.98 V and with a reversed .op current.
     - pytest: ``test_settle_and_power_at_1v98``,
       ``test_supply_current_of_the_wrong_sign_fails``
   * - 25
     - 1 ohm of metal in series with R1 costs 0.43 dB of S21.
     - minor
     - R1's legs form one array with wide straps to s1 and vss. The
       extraction is capacitance only, so the straps' resistance is not
       simulated.
     - Layout; extracted rows (capacitance)
   * - 26
     - A cannot reach 8 at the hot fast corners, and a V-V loop that must
       cross everywhere would fail a locked corner.
     - serious
     - A loop that stays below 0 dB is stable and prints its peak's distance
       below 0 dB. The V-V loop with N2 open must cross at tt.
     - Row ``vv_loop_crossing``; pytest cases of loops that never cross
   * - 27
     - The noise corner is the hot fast one, and gate resistance, Rso and pin
       loading add to it.
     - serious
     - The noise figure is judged at ff_hot and ff_hot_low with Rso in place.
       The low-band fix uses Cf and C2 and also halves Lpd, which costs about
       0.14 dB at 0.5 GHz. On the extracted core the row is still missed
       (5.24 dB at ff_hot) and stands in ``signoff/pending``.
     - Row ``nf_band``; ``make gate-noise``
   * - 28
     - The worst combinations for S21 and its spread were crossings that CI
       never ran.
     - serious
     - The lock's corners were re-chosen from the sweep.
     - Every locked row and goal at the five corners
   * - 29
     - Rso has no place in the model.
     - serious
     - The model has an output series element for Rso and the impedance at
       sense, and reads A at sense.
     - Row ``model_agreement``
   * - 30
     - The locked configuration is of kind models, which checks no layout.
     - minor
     - ``signoff/lna_core.toml``, of kind analog, judges the core's DRC, LVS
       and extraction, and the models configuration lists lna_core with its
       layout key.
     - ``signoff run signoff/lna_core.toml``
   * - 31
     - At ff, 1.98 V, -40 C with high passives, mu was 0.54 near 2.9 GHz
       (0.40 with mismatch) and S11 -8.9 dB (-7.8 dB) at 2.5 GHz. Ccomp, a
       MIM, raised N2's boost at the high capacitor corner, and the locked
       ff_cold had low passives.
     - serious
     - ff_cold is locked with high passives. Rg3 (about 100 ohm between Cg3
       and M3's gate) rolls off the N2 loop above the band, and Ccomp fell to
       0.25 pF. mu is now at least 1.19 and S11 at most -10.95 dB at ff_cold
       over 16 samples.
     - Rows ``mu_stability`` and ``s11_band`` at ff_cold with mismatch;
       ``make sweep``
   * - 32
     - The loop row passed at 82 degrees on crossings near 1.3 GHz while the
       N2 loop had 4.6 dB of gain margin at 2.9 GHz.
     - serious
     - The loop testbench prints gain_margin_db, the lowest of 0 dB less the
       loop gain where a loop's phase crosses 180 degrees. It is 7.4 dB at
       ff_cold and 8.7 to 10.7 dB at the other corners.
     - Row ``loop_gain_margin`` (at least 6 dB, every corner); pytest
       gain-margin cases
   * - 33
     - The lowest gain, the lowest gain at 1.5 GHz and the match at low
       passives moved to ss, 1.62 V, 125 C, which no locked corner held.
     - serious
     - ss_hot_low replaces ff_hot_low. The fall goal misses there (1.40 dB
       against 1 dB), and stands in ``signoff/pending`` with its attempts.
     - Rows ``s21_band``, ``s21_1g5_lowest`` and ``nf_band`` and the goals at
       ss_hot_low
   * - 34
     - The noise figure at 2.5 GHz missed 5 dB hot. F - 1 rose 0.62 from 1.5
       to 2.5 GHz, from Rlg, M2, M3 and Lb.
     - serious
     - Lb rose to 4 nH and Rlg fell to 34 ohm, which Rg3's hold on the N2
       loop allowed. The noise figure is at most 4.95 dB at ss_hot_low over
       16 samples and 4.97 dB in the sweep. M1's gate resistance, which no
       simulation carries, would add about 0.10 dB.
     - Row ``nf_band`` at every corner; ``make noise-shares``;
       ``make gate-noise``
   * - 35
     - IIP3 at ss_cold was -13.4 to -13.8 dBm. The tones' beat reaches M3's
       gate through Cg3, and the stack current at -40 C is low.
     - serious
     - Not fixed. A trap at one node at a time located the beat paths at g3
       and g1, and none at s2. Removing the g3 path ideally still leaves
       -12.0 dBm, and the attempts that hold g3 below the band cost the match
       at ff_hot. The row stands in ``signoff/pending`` with its attempts.
     - Row ``iip3`` at every corner; trials in the design notes
   * - 36
     - The leaf schematics gave mu of -0.2 at ff_cold. The circuit is tuned
       with the drawn capacitance as part of its compensation.
     - minor
     - Not fixed. Rg3 is a drawn element with a stated value, but the
       schematic still gives mu below 1 at 15 of the 16 combinations, and
       the item stands in ``signoff/pending``.
     - ``make sweep-schematic`` table in the design notes
   * - 37
     - A receiver designer reads figures that no row holds: input P1dB,
       S22, the gain slope across the band, the supply-to-output transfer
       and S11 with a constant reference at -40 C.
     - minor
     - The datasheet gives them (input P1dB -20.6 dBm, S22 up to -4.7 dB,
       1.84 dB of flatness, -12.1 dB from supply to output at 1.5 GHz, the
       noise parameters in the Touchstone file, and the reference window),
       each from a make target that names its run. None was mended, because
       S22 and the gain slope follow the band-top gain that S11 and mu hold
       in place, and P1dB is the core's own. A constant reference takes S21
       below 10 dB at 125 C, so the LNA needs the PTAT reference.
     - ``make receiver`` and its five targets; the datasheet's receiver
       figures
   * - 38
     - Bypassing R2 loads sense with R1, so the low-gain loop gain is only
       about 2.2 times the high-gain one, and a -2 dBm low-gain IIP3 fails.
     - serious
     - The R2 bypass was tried and lost the input match (S11 -3.0 dB at
       tt in low gain), because N2 weakens with the closed-loop gain. The
       mode is not built.
     - The gain-step trials in the design notes
   * - 39
     - The R2 switch's on-resistance adds to R1, and the pin's shunt switch
       loads the pin in high gain.
     - serious
     - Every drawn scheme cost high-gain rows through its switches'
       capacitance (design notes). The mode is not built.
     - The gain-step trials in the design notes
   * - 40
     - In the landed order R2 sits at sense's DC level, where an nfet switch
       cannot turn on.
     - serious
     - R2 and Cf were swapped in the trial of the plan's scheme. The mode
       is not built, so the order stays.
     - The gain-step trials in the design notes
   * - 41
     - A low-gain two-tone run at -40 and -35 dBm would put IM3 near the
       numerical floor.
     - serious
     - The low-gain testbench used -20 and -15 dBm per tone. With the step
       after the loops these levels ran past the core's input P1dB. The mode
       is not built.
     - The gain-step trials in the design notes
   * - 42
     - The noise figure and M1's headroom are worst at ss, 1.62 V, 125 C with
       high passives, a combination no locked corner holds.
     - serious
     - No sixth corner. The corner sweep reads every combination, and its
       misses stand in ``signoff/pending``.
     - ``make sweep`` table in the design notes
   * - 43
     - Low-gain stability on nominal devices alone.
     - minor
     - A low-gain mu row with 16 samples at ff_cold was written with the
       mode. The mode is not built.
     - Not covered
   * - 44
     - The reference pin sat at Vgs7 + vb, 1.77 V at tt and 1.86 V at
       ss_hot_low, above a 1.62 V supply. Fed through a pfet mirror from VDD,
       the stack got 3.2 mA at tt and was off at ss, 1.62 V, -40 C. The
       testbenches' ideal current source hid it.
     - critical
     - Every testbench feeds the pin through a pfet_01v8 mirror (160/1 um,
       ``spice/reference.spice``). M5 is now a diode that takes the pin's
       current, so the pin sits at vb, 0.85 to 0.90 V, and M6, M7 and R7 are
       gone.
     - Row ``iref_room`` at every corner; the sweep
   * - 45
     - Ld and Lpd are off-chip parts whose self-resonance lies in the band.
     - serious
     - Each carries the winding capacitance of a 0402 wire-wound part of its
       value in ``lna_passives`` (133 fF across each). The retune holds S11
       at every corner with nominal devices, but four mismatch samples at
       ff_cold and one sweep combination miss it, and the noise figure
       misses at ss_hot_low.
     - Every locked row; ``s11_band`` and ``nf_band`` stand in
       ``signoff/pending``
   * - 46
     - The RF pin carried 30 fF where the other pad nets carry 120 fF, and the
       noise figure with M1's gate resistance was not held.
     - serious
     - The pin and the output carry a pad and ESD (120 fF). The noise figure
       with the gate resistance (5.35 dB at ss_hot_low, trial) stands in
       ``signoff/pending``.
     - Row ``nf_band``; ``make gate-noise``; the extracted trial in the
       design notes
   * - 47
     - IIP3 at ss_cold is M2's second-order products at sense mixed by M3,
       which sat in weak inversion at cold, biased from vb.
     - serious
     - M3 has a bias branch of its own (replica M4 with Rx4, fed by R4 from
       VDD), which puts it in moderate inversion at every corner with more
       current at the cold corners, and gc3 and g3 are drawn short. IIP3 is
       at least -11.3 dBm at every corner with mismatch. The beat path to g3
       is shortened and shielded, not removed.
     - Rows ``iip3`` and ``m3_margin``
   * - 48
     - The gc3 track ran the length of the core past s2, mid and s1.
     - serious
     - Cg3 sits above M3, and gc3 (25 um) and g3 (30 um) run between vss
       bands.
     - Row ``iip3`` on the extracted core
   * - 49
     - M5 was drawn beside M1, each in its own guard ring.
     - serious
     - M1 and M5 share one diffusion row in one guard ring (16, M5, 32, M5,
       16 fingers) with two dummy fingers at each end and a diffusion break
       on each side of each M5 finger. Rbx stays 47 times R1 against a width
       ratio of 32, set for M5's Vds as a diode.
     - LVS, the layout picture and row ``power``
   * - 50
     - The model's cubic term was fitted at tt alone, so every other corner's
       parameter file was linear.
     - serious
     - c3 and a new second-order term c2 at sense are fitted at every
       corner, with a polynomial N2 (k2, k3). The model's IIP3 at 1.5 GHz
       reads 1.0 to 2.8 dB below the transistors, outside a 2 dB tolerance
       at three corners, because its linear forms return the beat with too
       much loop gain.
     - The model testbench at every corner; ``make model-iip3``
   * - 51
     - Rg3's stated reason (rolling off the N2 loop against M3's gate
       capacitance) is not what it does.
     - minor
     - Its comment now gives its reason as a lag on N2's transconductance at
       the top of the band, which holds the input conductance positive at
       ff_cold.
     - Rows ``mu_stability`` and ``s11_band`` at ff_cold
   * - 52
     - Size comments did not match their values (Rbx, M6, Rd3).
     - minor
     - The comments were rewritten with the new bias: Rbx is 47 times R1
       against a width ratio of 32, chosen for M5's lower Vds as a diode, M6
       is gone, and Rd3 is 1 kohm in three chains.
     - Reading the leaves
   * - 53
     - A mutation run of the measurement code missed 14 slips.
     - minor
     - A known-answer case for each slip in ``tests/``.
     - ``make test``
   * - 54
     - M3 at 1.6 to 1.8 times its current would cost up to 1.1 mW, past the
       power row.
     - serious
     - M3 runs at 0.82 mA at tt (1.1 times), the bench reference's diode has
       its own supply, and M7's branch is gone. Power at tt is 15.1 to
       15.8 mW over 16 samples.
     - Rows ``power`` and ``m3_margin``
   * - 55
     - A room of 0.35 V is below a 20/1 um pfet's own saturation.
     - serious
     - The bench pfets are 160/1 um, and the row holds the output pfet's
       Vsd - \|Vdsat\| at 0.1 V.
     - Row ``iref_room`` at every corner and in the sweep
   * - 56
     - The reference pin's room and the stack current's independence of VDD
       pull against each other.
     - serious
     - The diode M5 route was chosen, because it needs no loop and leaves the
       pin near 0.87 V. Rbx puts the stack near 18 times the reference
       with M5 at its lower Vds. The stack current
       follows VDD through M1's output conductance, and the gain spread goals
       carry the result.
     - Rows ``power``, ``m2_headroom`` and the gain spread goals
   * - 57
     - Ld's part capacitance lands on d1, the node that limits A.
     - serious
     - Counted in ``lna_passives``. M2 at 380 um, Rload at 34 ohm and the
       shorter tracks on sense won back the gain at the top of the band,
       but not S11 at ff_cold with mismatch nor the noise figure at
       ss_hot_low, and both stand in ``signoff/pending`` with their
       attempts.
     - Rows ``nf_band``, ``s11_band`` and ``s21_band``
   * - 58
     - A cubic term at sense cannot carry M2's second-order products mixed
       by M3.
     - serious
     - Done as for finding 50. The model still reads low at the cold
       corners, and the stretch row stands in ``signoff/pending``.
     - The model testbench at every corner; ``make model-iip3``
   * - 59
     - In low gain, pulling g3 low against a stiff bias node sinks about
       2 mA.
     - minor
     - For the gain-step mode, which is not built. M3's bias branch
       (R4, M4) is the one to switch off.
     - Not built
   * - 60
     - The chip's ground was the board's in every testbench.
     - serious
     - ``lna_passives`` carries 50 pH between the chip's ground and the
       board's, to which the source, the load and Lpd return. The match is
       tuned for 50 pH: S11 reads -9.9 dB at 25 pH and -7.7 dB at 100 pH,
       and mu stays above 1 up to 200 pH.
     - Every locked row; the ground trials in the design notes
   * - 61
     - Rload and Rd3 carried four to six times the kit's preferred 100 uA
       per um.
     - serious
     - Rload is 18 legs (103 um wide), Rd3 three chains of three 5.73 um
       legs and Rx three legs. The highest density is 90 uA/um, in Rload at
       ff_hot, and 96 uA/um in the sweep. Their poly's own capacitance
       (0.106 fF per um2 in the kit's model) is counted by the models.
     - Row ``resistor_current_density`` at every corner
   * - 62
     - The stack's metal tracks were narrower than its current needs.
     - serious
     - Every DC track, stub and via is sized at 1.5 mA per um of metal3
       (pro-rated to the metal's thickness for the others), stated in the
       script, which refuses a wire that falls short.
     - The track table in the design notes
   * - 63
     - M5's offset against M1 took mu at ff_cold to 0.92 on 2 of 200
       samples, and S21 at the low-passive crossings to 9.8 dB.
     - minor
     - M5 has four fingers at M1's density, fed 400 uA.
     - Rows ``mu_ff_cold_tail`` and ``s21_band_crossings``
   * - 64
     - Over 300 and 200 samples, mu at ff_cold fell to 0.99 and S21 at the
       crossings to 9.65 dB.
     - minor
     - Less N2 current, more stack current, Lpk 2.05 nH. S21 misses on 4
       of 400 samples (pending).
     - The same rows
   * - 65
     - Over 800 samples mu at ff_cold fell to 0.986, and S11 at ss, 1.62 V,
       -40 C, high passives to -9.55 dB.
     - minor
     - Passives retuned, Rso 15 legs, Lpk 2.2 nH; N2's current kept.
     - Rows ``mu_ff_cold_tail`` and ``s11_ss_cold_lowv``
   * - 66
     - Power at tt reached 16.08 mW over 240 samples, and S21 at 1.5 GHz at
       ff_cold 1.03 dB above typical over 800.
     - minor
     - None kept the weighted rows, so the circuit stays and both are listed.
     - Row ``power_tt_tail``, goal ``s21_1g5_rise_tail_db``
