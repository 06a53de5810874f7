elkloop design notes
====================

These notes keep each design failure met while the first transistor cut was
built, with its cause and its fix, followed by the design runs that sign-off
does not judge. Every figure here comes from the schematic netlists (xschem)
with the kit's models. None comes from an extracted layout, because the core is
not drawn yet, and none from the model, which is not built yet.

The figures name their run:

``signoff run``
   ``signoff run signoff/elkloop.toml`` on 2026-12-23, report in
   ``build/signoff/elkloop/``.

``signoff sim``
   ``signoff sim signoff/elkloop.toml BENCH --corner CORNER --samples 0``,
   one bench at one corner with nominal devices.

``design runs``
   ``make design-runs`` on 2026-12-23, logs in ``build/design/``.

Design failures
---------------

Both loops oscillated near 3.6 GHz
   The first closed circuit (Ld 60 nH, Lg 25 nH, no resistor across Lg, Ccomp
   0.5 pF) ran ``signoff sim`` of startup at tt into a steady 3.6 GHz
   oscillation of 400 mV peak to peak at the output. The loop bench showed why.
   Above its series resonance with C1 and Cgs2 near 2 GHz, the Lg branch is
   inductive and resonates with the capacitance at d1 near 4 GHz, so N1's gain
   rises again out of band. The V-V loop gain crossed 0 dB at 3.3 and 4.1 GHz
   with its phase past 180 degrees, and the N2 loop gain reached +18 dB at
   3.6 GHz. The fix is Rlg, 250 ohm across Lg, which lowers the Q of that
   resonance, and a smaller Ccomp (about 0.2 pF), whose boost of N2's Gm had
   lifted the N2 loop near 5 GHz. Rlg was tried at 300, 400 and 500 ohm and
   250 ohm was kept, because it brings the out-of-band S21 peak down to
   14.6 dB at tt against 11.9 to 13.4 dB in band (``signoff sim`` of sparam).

Phase margins read 360 degrees off for AC-coupled loops
   The first loop measurement placed the phase in (-180, 180] at 10 MHz. Both
   loops pass three coupling corners below the band, so their phase there
   leads by up to 270 degrees, and the margins came out near -200 degrees for
   loops that were in fact stable. The measurement now places the phase where
   the loop gain is highest and unwraps from there. A pytest case with three
   high-pass corners and two poles checks both margins against their formula.

The V-V loop never crosses 0 dB while N2 is closed
   With N2 closed, the V-V loop gain is divided by one plus the N2 loop gain,
   because both loops sense the same output. The V-V loop then peaks at
   -6.3 dB at tt (``signoff run``), although on its own it peaks at +1.2 dB.
   The rule that the V-V loop must cross, which catches a misplaced probe, is
   therefore applied to the V-V loop with N2 open. The loop bench measures all
   four curves (each loop with the other closed and with it open), and
   ``pm_deg`` is the lowest margin over every crossing of all four.

N1's open-loop gain is well below the plan's 12
   The open-loop N1 bench gives A of 5.2 to 8.8 at tt and 3.5 to 5.3 at ff_hot
   (table below). The output node sees Rload, the 50 ohm load and R1 + R2 in
   parallel, about 17 ohm, so M2's gain is near 1, and a single Ld tank across
   a band of 5 to 1 keeps |Z(d1)| near 150 to 200 ohm at the band edges. The
   gain of 10 dB is reached with 1 + R2/R1 of about 8.5, so the loops are weak.
   The consequences are the low V-V loop gain at ff_hot (below) and the spread
   of S21 between corners.

Negative input conductance below the band, and oscillation with a DC-short source
   With Rpd at 20 kohm, ``signoff sim`` of the design bench yin at ff_cold gave
   Re(Yin) down to -6.1 mS near 50 MHz, and the DC-short startup (1 uH from
   the pin to ground) oscillated at 51.5 MHz with 540 mV peak to peak at the
   output. Below the band N1 leads by 90 to 180 degrees (the Ld tank, C2 and
   Cf), so the current that N2 returns to the pin turns against the input
   voltage. Sweeps of Cg3, Cc3, Rd3, Rb3, Cin and C2 each by factors of 3 left
   the minimum between -4.8 and -6.7 mS, so the plan's fix by the coupling
   corners does not hold for this circuit. The fix loads the pin below the band
   only: Rpd is now 80 ohm in series with a 150 nH inductor Lpd to ground. This
   also holds the pin at ground for DC. The design runs give Re(Yin) of at
   least 1.2 mS from 1 MHz to 0.5 GHz at ff_cold, and the DC-short startup
   settles in 0.40 us with no ringing. It costs about 0.13 dB of noise figure
   at 0.5 GHz. lna_input has the extra port pd for Lpd.

Noise figure above 5 dB at the hot corners
   The first cut gave 4.93 dB at tt and 5.87 dB at ss_hot with mismatch
   (``signoff run``). The output noise at 0.5 GHz, tt, was shared as M1's
   channel 35 %, M1's flicker noise 22 %, R1 14 %, N2 (Rx, M3, Rd3) 20 % and
   R2 3 %. The flicker noise of nfet_01v8 at L = 0.15 um still counts at
   0.5 GHz. M1 was doubled to 64 fingers with M5 at two (the ratio stays 32),
   which raises gm and halves the flicker noise, R1 went from 12 to 6.4 ohm
   with R2 from 64 to 48 ohm, and Rd3 from 500 ohm to about 1.3 kohm. The
   ``signoff run`` now gives 3.33 to 4.82 dB over corners and mismatch.

ind_q10 cannot have both Q = 10 +/- 1 and the plan's DC resistance
   A passive R-L network raises its loss at most four times per octave, and
   the Q of 10 from 0.5 to 2.5 GHz needs the loss to grow 25 times over that
   span while the inductance holds. Its DC resistance must then be at most
   0.875 of the loss at 0.5 GHz. The model keeps Q within 10 +/- 0.1 with a DC
   resistance of 0.54 of the loss at 0.5 GHz (1.70e8 ohm/H times L). The
   headroom rows use the inductors' DC resistance from this model.

Two-tone levels of -45 and -40 dBm sat on the numerical floor
   IIP3 of the first cut was near +2 dBm at tt, well above the plan's -8 dBm,
   so IM3 at -45 dBm stood only 5 dB above the numerical floor. At -35 and -30 dBm the IM3 slope
   at ss_cold reached 3.5 from fifth-order terms. The bench now uses -40 and
   -35 dBm per tone, with 1 ps steps over 100 ns and the FFT over the last
   20 ns. This keeps the floor near -145 dBm. In ``signoff run`` IM3 stands
   at least 27.7 dB above the floor in every run, with slopes of 2.97 to 3.18.

mu below 1 (open)
   Rollett's mu is 0.12 to 0.67 (``signoff run``), lowest near 50 MHz. Both
   loops sense the output and pull its impedance down to about 5 ohm, so |S22|
   is near 0.8 and mu lies near 0.9 to 1.04 in the band at tt. Below the band
   the cascode path through M2's source still gives 6 to 9 dB of gain while S11
   is only -3 to -6 dB, and mu falls further. No fix has been tried yet. The
   row is listed in
   ``signoff/pending``. The loop margins, the power-up transients at every
   corner and the DC-short startup show no oscillation with 50 ohm ports.

V-V loop at ff_hot (open)
   At ff_hot the V-V loop with N2 open peaks at -2.8 dB (``signoff sim`` of
   loop), because A falls to 3.5 to 5.3. The loop bench refuses that run, and ``loop_stability`` is
   listed in ``signoff/pending``. The margins at the locked corners are 84
   (ff_cold) to 112 degrees (ss_hot).

Design runs
-----------

Open-loop N1 gain
~~~~~~~~~~~~~~~~~

|A| = |v(out)/v(g1)| with both loops open, out loaded by 50 ohm through
100 pF and by a replica of R2, Cf and R1 (design runs).

========  =======  =======  =======
Corner    0.5 GHz  1.5 GHz  2.5 GHz
========  =======  =======  =======
tt        6.24     8.77     5.24
ss_hot    6.39     8.41     4.78
ss_cold   6.99     9.46     5.25
ff_cold   7.04     10.37    6.72
ff_hot    3.98     5.30     3.49
========  =======  =======  =======

Input conductance below the band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Re(Yin) at ff_cold with the pin driven by an ideal source and port 2 at 50 ohm
through 100 pF, 100 points a decade (design runs).

=========  =======
Frequency  Re(Yin)
=========  =======
1 MHz      10.8 mS
10 MHz     9.6 mS
50 MHz     1.5 mS
100 MHz    4.2 mS
500 MHz    18.8 mS
lowest     1.2 mS
=========  =======

Operating point
~~~~~~~~~~~~~~~

Vds - Vdsat of every transistor, and the branch currents (design runs,
headroom bench). The rows ``m2_headroom`` (at least 0.1 V at ss_hot and ff_hot)
and ``m1_headroom`` (at least 0.2 V at ss_cold) judge the same bench in
``signoff run``.

========  ======  ======  ======  ======  ========  ======
Corner    M1 (V)  M2 (V)  M3 (V)  M5 (V)  Stack     N2
========  ======  ======  ======  ======  ========  ======
tt        0.602   0.443   0.811   0.692   6.26 mA   0.75 mA
ss_hot    0.285   0.217   0.305   0.675   7.86 mA   0.84 mA
ss_cold   0.460   0.561   0.807   0.763   4.55 mA   0.56 mA
ff_cold   0.898   0.537   1.198   0.689   5.76 mA   0.72 mA
ff_hot    0.379   0.198   0.344   0.609   7.50 mA   0.81 mA
========  ======  ======  ======  ======  ========  ======

M2's margin is lowest at ff_hot, as the second review of the plan predicted,
and still 0.1 V above the rule.

Startup from a DC-short source
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The startup bench with the 50 ohm source replaced by 1 uH to ground (design
runs, tt): the supply current settles within 1 % of the .op at full supply in
0.40 us, the output rings 0.6 nV peak to peak over the last 100 ns, and g1
ends at 0.835 V, equal to its .op. The pin ends at 0 V.
