elkloop design review
=====================

The plan of the LNA was read against the specification in two reviews before
the first cut was built. Nothing was simulated in either review. Each case
below held for the plan; the table gives the fix that the design carries, or
the reason for none, and the test or run that covers it. Rows 1 to 12 are the
first review, row 13 the second.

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
     - One broad tank (Ld 60 nH). The open-loop bench gives A of 5.2 to 8.8 at
       tt, below the plan's 12 (see the design notes).
     - Open-loop N1 design run; rows ``gain_corners`` and ``s21_band``
   * - 3
     - Headroom sums that leave out the inductors' DC resistance, the high
       resistor corner and 125 C can put M1 or M2 in triode.
     - serious
     - Headroom is taken from the .op of the whole LNA with the inductor
       models, at every corner.
     - Rows ``m1_headroom`` and ``m2_headroom``; the .op table in the design
       notes
   * - 4
     - A single series resistor gives the inductor Q = f / 150 MHz, which
       overstates the gain at the top edge and understates Lb's noise.
     - serious
     - ind_q10 is an R-L ladder with Q within 10 +/- 0.1. Its DC resistance is
       0.54 of the loss at 0.5 GHz, because the plan's value cannot coexist
       with that Q (design notes).
     - ``tests/test_ind_q10.py``
   * - 5
     - Below the band, N2 makes Re(Yin) negative near 20 to 80 MHz, and mu
       falls below 1, while N2's loop gain stays well below 1.
     - serious
     - The coupling corners did not fix it in this circuit (swept, design
       notes). An 80 ohm resistor with 150 nH from the pin to ground loads the
       pin below the band. mu stays below 1 for another cause and is pending.
     - Yin design run at ff_cold; row ``mu_stability``
   * - 6
     - With fbv and fbn merged into out, the extracted core has no loop to
       break, and a margin of 180 degrees for a loop that never crosses would
       pass a misplaced probe.
     - serious
     - out, fbv and fbn are distinct ports of lna_open, tied in lna.spice. The
       lowest margin over every crossing is taken, the V-V loop (with N2 open)
       must cross, and each loop's peak gain is printed.
     - Row ``loop_stability``; pytest cases of the two-pole loop, the loop
       that never crosses and the lowest margin over four loops
   * - 7
     - A noisy 50 ohm load in the noise bench reads a 6 dB pad as 9 dB.
     - minor
     - Source and load resistors are noisy=0 and F is referred to 290 K.
     - pytest: 6 dB pad at 290 K and at 398 K
   * - 8
     - Two-tone levels near -25 dBm clip the output, and the slope rule
       fails.
     - minor
     - Levels are -40 and -35 dBm per tone, with 1 ps steps, a tight reltol and
       IM3 at least 20 dB above the floor. The plan's -45 dBm put IM3 on the
       floor, because IIP3 is higher than planned (design notes).
     - Row ``iip3``; pytest of the slope and floor rules
   * - 9
     - Taking Rin = (Rx + 1/gm3)/A with the open-loop A gives S11 near -8 dB.
     - minor
     - Rx is sized with the closed-loop gain, and S11 is simulated.
     - Row ``s11_band``
   * - 10
     - A model block bench with fbv left open drops R1 + R2 from the output and
       reads A too high.
     - minor
     - Not built yet. The loop bench and the open-loop N1 bench already load
       out with a replica of R2, Cf and R1 when the V-V loop is open; the
       model bench must do the same.
     - Row ``model_agreement`` (pending)
   * - 11
     - A startup run with a tiny maximum step, and a model band sweep in every
       run, would make CI take over an hour.
     - minor
     - The startup bench uses 1 ns steps with a 4 ns maximum, and the twotone
       bench only 100 ns. CI times are kept in the README.
     - CI time table in the README
   * - 12
     - Raising the stack current within the power row ignores M2's headroom.
     - minor
     - The stack current follows the reference 32 times, and M2's headroom is
       a row of its own.
     - Row ``m2_headroom``
   * - 13
     - M2's headroom was checked at ss_hot, but fast devices at 125 C with high
       resistors and 1.62 V have the lowest threshold with the highest current
       and Rload, and no locked corner covers them.
     - serious
     - The corner ff_hot is added to the project's configuration. M2's margin
       there is 0.198 V against 0.217 V at ss_hot (rule 0.1 V), S21 is at
       least 10.5 dB and IIP3 is -3.6 dBm. Every unrestricted locked row runs
       there too.
     - Rows ``m2_headroom``, ``gain_ff_hot`` and ``iip3_ff_hot``
