elkloop design notes
====================

These notes keep each design failure met while the LNA was built, with its
cause and its fix, followed by the design runs that sign-off does not judge.
The core is drawn (``layout/lna_core.tcl``) and every locked row is judged on
its extracted netlist (capacitance only). Figures are marked *extracted*,
*schematic* or *model*.

The figures name their run:

``signoff run``
   ``signoff run signoff/elkloop.toml`` on the extracted core, 16 mismatch
   samples at every corner; report in ``build/signoff/elkloop/``. The section
   on the real part quotes the run of 2026-12-24 at commit b6c73e8, the
   earlier sections the run of 2026-12-23 at commit 7ed2ae7. Figures of the
   landed core before the band-top revision come from the same command at
   commit 143eff4, with the corners of that time (ff_hot_low in place of
   ss_hot_low). The section on the mismatch tail quotes the runs of
   commits fa24607 (2026-12-24), 8cf1ddb and cbc56b4 (2026-12-25), and
   the section on mu beyond 300 samples the run of commit d438218. The
   section on the power and the rise on the stack current's tail quotes
   ``signoff sim`` with the samples named, on the working tree of each
   attempt, and the ``signoff run`` of 2026-12-26 at commit 76d5112.

``signoff sim``
   ``signoff sim signoff/elkloop.toml BENCH --corner CORNER --samples 0``,
   one testbench at one corner with nominal devices, on the extracted core, or
   on the schematic where ``--schematic`` is named.

``make`` targets
   ``make design-runs``, ``make sweep``, ``make sweep-schematic``,
   ``make noise-shares``, ``make gate-noise`` and ``make stability-plot``,
   each run on 2026-12-23 at commit 7ed2ae7, where a section quotes them
   before the real part. ``make sweep``, ``make sweep-schematic``, ``make
   noise-shares`` and ``make gate-noise`` were run again on 2026-12-24 at
   commit 73b5fb3 (the circuit of b6c73e8) for that section and the noise
   and gate-resistance tables below, and ``make sweep`` and ``make
   sweep-schematic`` at commit 8f9f5b5 and again on 2026-12-25 on the
   circuit of commit d438218 for the corner sweep tables, with ``make
   stability-plot``. ``make bias-loop`` is gone with the follower M7.

``make model-iip3``
   ``make model-iip3`` of 2026-12-24 at commit af73720: the model testbench
   and the two-tone testbench at each of the five corners with nominal
   devices, on the extracted core; runs in ``build/model-iip3/``.

``trial``
   A scratch copy of a testbench, run by ngspice with the start-up file that
   signoff writes (``ngbehavior=hsa``), with one or a few values changed,
   or with an ideal element added for diagnosis. Trials are not
   committed. Without that start-up file, S21 at 1.5 GHz at ss, 1.62 V, 125 C
   read 0.27 dB high, so earlier trials were repeated with it.

Design failures of the first cut
--------------------------------

Both loops oscillated near 3.6 GHz
   Above its series resonance with C1 and Cgs2, the Lg branch is inductive and
   resonates with the capacitance at d1, so N1's gain rises again out of band
   and both loops crossed 0 dB with their phase past 180 degrees. A resistor
   across Lg (Rlg) lowers the Q of that resonance, and Ccomp was kept small.

Phase margins read 360 degrees off for AC-coupled loops
   Both loops pass three coupling corners below the band, so their phase there
   leads by up to 270 degrees. The loop measurement places the phase where the
   loop gain is highest and unwraps from there.

Negative input conductance below the band, and oscillation with a DC-short source
   Below the band the current that N2 returns to the pin turns against the
   input voltage. Rpd in series with Lpd from the pin to ground loads the pin
   below the band only and also holds it at ground for DC.

ind_q10 cannot have both Q = 10 +/- 1 and the plan's DC resistance
   A passive R-L network raises its loss at most four times per octave. The
   model keeps Q within 10 +/- 0.1 with a DC resistance of 0.54 of the loss at
   0.5 GHz, and the headroom rows use that DC resistance.

Two-tone levels of -45 and -40 dBm sat on the numerical floor
   The testbench uses -40 and -35 dBm per tone and takes the FFT over the
   last 20 ns.

Design failures of the revision
-------------------------------

Rso cost 1.2 dB and N1's open-loop gain was low
   Rso between sense and out took S21 at ff_hot_low to 8.4 dB (``signoff sim``,
   schematic). M1's gds at ff and 125 C was near the tank's own conductance.
   Lengthening M1 (and M5, which must match it) from 0.15 to 0.18 um raised A
   at 1.5 GHz from 5.3 to 8.8 at ff_hot_low (trial) with little loss of fT.
   Widening M2 to 280 um lowers Vgs2 and so gives M1 more Vds at low supply.

mu below 1 in three regions
   The first cut gave 0.12 to 0.67. Below the band the cascode path through Ld
   makes N1 inverting once C2 stops grounding M2's source, so N2 turns
   regenerative at the pin (S11 above 0 dB near 70 MHz at ff_cold, trial).
   With N2 opened, mu stayed above 1.2 there, which located the cause. Cf
   was raised from 20 to 60 pF and C2 from 40 to 120 pF, so that the V-V loop
   stays closed and M2's source grounded down to about 50 MHz, and Rpd with Lpd
   went to 40 ohm and 75 nH. Making N2 fade earlier (Cc3 at 0.8 or 1.8 pF, or
   Cg3 with a low Rb3) made mu worse, because the extra phase lead moved the
   minimum to 110 MHz, where N1 has more gain. In the band Rso (now 11 ohm)
   holds S22 near -4 dB. Near 3.5 GHz the Lg resonance is damped by Rlg,
   now two legs of about 96 ohm together, and the S12 that Ccomp's boost of N2
   adds there sets Ccomp's upper bound.

The route and terminal loads cost 2.5 dB of S11 and 0.7 dB of noise figure
   With the loads of ``spice/lna.spice`` in place (pads with ESD where Ld and
   Lpd leave the chip, the Lg spiral's terminals), S11 at ff_hot fell to
   -6.3 dB and the noise figure at ff_hot_low rose from 5.1 to 5.6 dB (trial).
   Cin of 16 pF in place of 5.4 pF removed its 59 ohm of reactance at
   0.5 GHz from the input and took 0.3 dB off the noise figure, and Lb and Rx
   were retuned.

IIP3 at ff_hot read from the larger product
   With the larger IM3 product, IIP3 at ff_hot was -12.4 dBm (``signoff run``,
   schematic). M2's headroom sets it there, so Rload went from 80 to about
   43 ohm. The output is loaded mostly by R1 + R2 and the pin, so the gain
   barely moved (``signoff sim`` of twotone, schematic and extracted).

The mirror let VDD set the stack current
   At ff_cold the stack carried 4.79 mA at 1.62 V and 5.34 mA at 1.98 V
   (trial, schematic). M5's drain sat at its own Vgs while M1's follows VDD.
   M6, a replica of M2 at a 32nd of its width with its gate at VDD, now holds
   M5's drain where M1's is, and the follower M7 feeds M5's gate from the
   reference node. The stack then carries 4.89 and 4.95 mA (trial). The bias
   loop has about 88 degrees of margin at every corner (``make bias-loop``).

One combination of the sweep missed the gain spread
   At ss, 1.62 V, 125 C with low passives, S21 at 1.5 GHz lay 1.07 dB below
   its typical value (``make sweep``, schematic). The low resistor corner
   (res_high_po 15 % low) accounted for most of it (trial). M2 at 280 um in
   place of 240 um brought it to 0.98 dB. On the extracted core the miss came
   back (below).

The extracted core lost 12 dB of S11 and 1.6 dB of noise figure
   The first drawn core gave S11 of -4.6 dB at tt and a noise figure of
   6.4 dB at ff_hot (trial on the extracted netlist). Taking out the
   extracted capacitors group by group showed that no single one caused it.
   Those at sense, out, fbv and fbn cost most of the match, and those at d1,
   x and g2 and at the input most of the noise. Part of it lies inside the
   devices (109 fF between M1's drain and source fingers, 124 fF between M2's,
   116 fF across Rso's straps) and in the MIM fringe (4.6 % of each
   capacitor). The layout was changed so that the second stage's inductor
   nets (d1, x, g2, s2, pk) and gx end at their last device instead of at the
   core's edge, Cg3 moved next to the sense pins, quiet nets lie between the
   signal tracks, and Cin and Cc3 face their bottom plates away from the pin
   and from M1's gate. The circuit was then retuned on the extracted netlist:
   Lb 3 nH, Ld 50 nH, Lg 16 nH, Ccomp 0.4 pF, and R1 of 4.6 ohm with R2 of
   32 ohm, which also raised the stack current from 6.4 to 7.2 mA at tt.
   S11 is now at most -10.6 dB and the noise figure 5.24 dB at ff_hot over
   corners and mismatch (``signoff run``).

The two-tone testbench took five minutes a run on the extracted core
   The extracted core simulates finger by finger, and 1 ps steps over 100 ns
   took 294 s a run at ff_hot. Steps of at most 4 ps over 80 ns with a reltol
   of 1e-5 take about 80 s, move IIP3 by 0.01 dB, and keep IM3 36 to 55 dB
   above the numerical floor (``signoff sim`` of twotone, extracted).

The noise figure missed 5 dB at the hot fast corners
   On the landed core the noise figure at 2.5 GHz was 5.24 dB at ff_hot and
   5.15 dB at ff_hot_low (``signoff run``, commit 143eff4), and the gate
   resistance of M1 adds about 0.11 dB (``make gate-noise``, schematic). At
   125 C every resistor and channel makes 1.37 times its noise at 290 K,
   which alone takes the 4.1 dB of tt to about 5.1 dB. Three attempts were
   recorded then: the revision on the schematic (4.74 dB, which the
   extraction took to 6.4 dB), the layout rework (6.0 to 5.5 dB, trial) and
   the retune on the extracted netlist (5.24 dB). The band-top revision
   below met the row.

IIP3 misses -12 dBm at ss_cold (open)
   On the landed core IIP3 was -13.8 dBm at ss_cold. Trials at ss_cold on
   the extracted netlist gave -12.5 dBm with Lb at 2.5 nH (S11 then -9.1 dB
   at ss_cold), -13.3 dBm with Ccomp at 0.3 pF, -13.3 dBm with R1 at 5.3 or
   6.4 ohm, -13.3 dBm with M3 at 128 um and -12.9 dBm with M2 at 240 um. The
   revised core and its attempts are described below.

The schematic alone is not stable (open)
   The circuit is tuned on the extracted core. Without the core's drawn
   capacitance the leaf schematics give mu below 1 at 15 of the 16
   combinations of ``make sweep-schematic``, down to -0.36 at ff, 1.98 V,
   -40 C with high passives. Near 3.6 to 4.4 GHz Lb resonates with M1's gate
   and lifts S11 above 0 dB, where the drawn capacitance at d1, x, g2 and
   sense holds it on the extracted core. Grounded estimates of that
   capacitance (331, 247, 102 and 371 fF) gave mu of 1.18 at tt but 0.41 at
   ff_cold, and with the couplings d1 to s1 (109 fF), d1 to x (90 fF) and
   sense to out (115 fF) added, 1.18 and 1.19, with S21 at 1.5 GHz 2.4 dB
   below the extraction (trials, schematic, before the last retune). On the
   final circuit a drawn 200 fF from g3 to ground, which forms a pole with
   Rg3, with Rx at 0.85 times gave the schematic mu of 1.16 to 1.19 at four
   corners but 0.42 at ff_cold, while the extracted core lost S11 (-8.5 dB
   at ss_cold and ff_hot). With Ccomp at 13 um as well, the extracted S11
   came back to -9.8 dB at ff_hot, but the schematic fell to mu of -0.06 at
   ff_cold (trials). Drawing the compensation as elements means retuning the
   extracted core around it, which has not been done, so the item stands in
   ``signoff/pending``.
   Simulate the extracted core, which ``make layout`` and
   ``signoff extract`` write, rather than the leaves.

Design failures of the band-top revision
----------------------------------------

The locked corners were re-chosen from the 16-combination sweep. ff_cold
now has high passives and ss_hot_low (ss, 1.62 V, 125 C, low passives)
replaced ff_hot_low. On the landed core (commit 143eff4) with the new
corners, nominal devices gave S11 of -8.91 dB and mu of 0.54 at ff_cold, a
noise figure of 5.32 dB at ss_hot_low, IIP3 of -13.53 dBm at ss_cold and S21
at 1.5 GHz 1.15 dB below typical at ss_hot_low (``signoff sim``). The
trials of this section are copies of the signoff run decks of the extracted
core, nominal devices.

The N2 loop had 4.6 dB of gain margin at ff_cold
   At ff, 1.98 V, -40 C with high MIM, mu fell to 0.54 near 2.9 GHz and the
   loop testbench gave 4.98 dB of gain margin where the N2 loop's phase
   crosses 180 degrees. Ccomp is a MIM, so its boost of N2 grows with the
   capacitor corner, and the input resonance of Lb lifts the loop there.
   Attempts: Ccomp at 12 um square (0.29 pF) gave mu 1.02 at ff_cold but S11
   of -9.1 dB at ff_hot and -9.2 dB at ss_hot_low; R1 and R2 1.5 times
   larger gave mu 0.85 and a noise figure of 5.64 dB at ss_hot_low; 100 ohm
   in series with Ccomp gave mu 0.82 and S11 of -9.3 dB at ff_hot. A
   resistor of about 100 ohm between Cg3 and M3's gate (Rg3, two legs) rolls
   off the N2 loop above the band against M3's gate capacitance, and held mu
   at 1.19 at ff_cold with S11 of -13 dB there. The gain margin is now
   7.36 dB at ff_cold and 8.7 to 10.7 dB elsewhere (``signoff run``).

The noise figure at the top of the band
   With the N2 loop held by Rg3, Lb could rise, which gives the input more
   voltage gain ahead of M1, and a lower Rlg also lowered the noise figure.
   One-value trials
   at ss_hot_low from the landed 5.32 dB: Rlg at half 5.17 dB, Lb 3.5 nH
   5.16 dB (but mu 0.11 at ff_cold without Rg3), Lb 4 nH with Rg3 4.90 dB.
   A grid over Lb (4 to 4.5 nH), Rg3 (100 and 150 ohm) and Ccomp (11 and
   12 um square) on the drawn core with Rg3 gave 4.92 to 5.08 dB, and
   Ccomp at 11 um with Rx at 175 ohm brought it to 4.92 dB. The revised
   circuit has Lb 4 nH, Rlg 34 ohm (four legs), Ccomp 0.25 pF (11 um
   square), Rx 175 ohm and Rg3 100 ohm. Its noise figure is at most 4.95 dB
   at ss_hot_low over 16 samples and 4.97 dB at ss, 1.62 V, 125 C with high
   passives (``make sweep``), against 5 dB. The noise table below gives the
   shares by element.

IIP3 stays near -13.5 dBm at ss_cold (open)
   IIP3 is -13.60 dBm at ss_cold and -13.36 dBm at ff_cold on the revised
   core (``signoff run``), against -12 dBm. To find where the tones' 100 MHz
   beat is mixed back onto IM3, a series trap of 1 uH and 2.53 pF (0.1 ohm)
   was placed from one node at a time to ground at ss_cold, for diagnosis
   only. It shorts the beat at that node and leaves S21 at 1.5 GHz within
   0.05 dB (trials):

   ==========  ==========
   Trap at     IIP3
   ==========  ==========
   none        -13.53 dBm
   g3          -11.98 dBm
   g1          -12.95 dBm
   s2          -13.72 dBm
   d1          -14.32 dBm
   s2 and g3   -12.47 dBm
   ==========  ==========

   The beat at M3's gate, which Cg3 (5.4 pF) brings from sense past Rb3's
   corner near 3 MHz, is the largest path, and the one at M1's gate the
   second. No path was found on the s2 side of the revised core: trapping s2
   changed IIP3 by -0.2 dB. Changing Ld, C2 or a shunt across Ld moved IIP3
   by -1.7 to +2.6 dB, but each moved the gain as well. Even an ideal trap at
   g3 leaves -12.0 dBm, so removing that path alone does not meet the row
   with mismatch. The rest follows the stack current at -40 C (5.6 mA from
   the PTAT reference) and the gain at 1.5 GHz, which the revision raised by
   0.8 dB at tt while IIP3 at tt fell from -10.0 to -10.8 dBm.

   Attempts on the revised core before its last retune (Ccomp 0.29 pF, Rx
   159 ohm), at ss_cold: Rb3 of 600 ohm from a node held by 50 pF, -11.96 dBm
   but S11 of -10.03 dB at ff_hot; Rb3 of 400 ohm straight from vb,
   -12.55 dBm with S11 of -10.44 dB at ff_hot; a reference with half the PTAT
   slope, -12.93 dBm with S11 of -8.9 dB at ff_cold; Rg2 ten times longer,
   -13.70 dBm. On the final core (trials): Rb3 of 1 kohm from a node held by
   50 pF, -12.58 dBm with S11 of -9.74 dB at ff_hot, because Rb3 and Rg3 then
   divide N2's drive; M2's gate held to its source below the band by 1 kohm
   and 20 pF, -12.23 dBm with S11 of -10.54 dB at ff_hot and a noise figure of
   4.97 dB at ss_hot_low, from the resistive load on g2 rather than the
   bootstrap (5 kohm with Rg2 ten times longer gave -13.59 dBm); M3 at half
   its width with Rx at 0.6 times, -14.65 dBm, and at 1.5 times with Rx at
   1.15 times, -13.56 dBm; a reference 1.3 or 1.6 times steeper than PTAT,
   -13.68 and -13.70 dBm, or 0.7 times, -13.26 dBm. A high-pass
   at g3 that is sharp enough to hold g3 from 100 MHz down also turns N2 in
   the band, and a trap only moves the miss to another tone spacing, so the
   row stands in ``signoff/pending``.

The gain at 1.5 GHz spreads by 2.1 dB (open)
   S21 at 1.5 GHz is 13.33 dB at tt, 11.94 dB at ss_hot_low and 14.04 dB at
   ff_cold over 16 samples (``signoff run``), so the fall goal reads 1.40 dB
   against 1 dB, and no shift of the typical value can centre a 2.1 dB
   spread. The landed core spread by 1.61 dB. With Lb at 4 nH the mid-band
   gain follows the input resonance more. Attempts (trials): a reference 1.3
   times steeper than PTAT left the fall at 1.07 dB with Lb at 3.5 nH, R2 1.3
   times larger gave 1.11 dB, and Lb at 3.5 nH 1.07 dB but 5.16 dB of noise
   figure at ss_hot_low. The goal stands in ``signoff/pending``.

The bias reference
   The stack current follows the PTAT reference, and the PTAT slope holds the
   match at both temperature ends. At tt with a constant 200 uA in place of
   the PTAT reference (trial), S11 rises from -14.1 to -11.2 dB at -40 C and
   from -12.8 to -10.5 dB at 125 C, and the lowest S21 across the band falls
   from 12.2 to 10.8 dB at 125 C. The supply current is then 8.29 and
   8.20 mA in place of 6.48 and 10.79 mA.

Design failures of the real part
--------------------------------

The revised core passed its rows on ideal surroundings. The testbenches now
feed the reference pin through a pfet_01v8 mirror (the PTAT current into an
80/1 um diode on a supply of its own, mirrored 1:1 by an 80/1 um pfet on
VDD, ``spice/reference.spice``), and ``lna_passives`` carries a pad and its
ESD on the pin and the output (120 fF each), the winding capacitance of the
off-chip parts and the package's ground (50 pH between the chip's ground and
the board's, to which the source, the load and Lpd return). The trials of
this section are copies of the signoff run decks of the extracted core,
nominal devices.

The reference pin sat above the supply
   With the mirror in place and nothing else changed, the supply current at
   tt fell to 5.18 mA and the lowest S21 to 8.57 dB (``signoff sim``, the
   core of commit dd93480 with the mirror), because the pin sat at
   Vgs7 + vb with the pfet's drain in triode. With the pad, the parts and the ground added as
   well (``signoff sim``):

   ==========  =========  =========  =========
   Corner      S21 min    S11 max    mu min
   ==========  =========  =========  =========
   tt          7.35 dB    -6.91 dB   1.18
   ss_cold     11.54 dB   -7.94 dB   1.19
   ff_cold     12.63 dB   -13.78 dB  1.19
   ff_hot      3.67 dB    -5.12 dB   1.19
   ss_hot_low  -8.97 dB   -2.39 dB   1.16
   ==========  =========  =========  =========

   M5 is now a diode that takes the pin's current, so the pin sits at vb
   (0.85 to 0.90 V), and M6, M7 and R7 are gone. This route needs no loop
   and frees M7's 0.1 mA. Rbx stays at 214 ohm (two legs of 5.73 by 0.6 um),
   47 times R1 against a width ratio of 32: M5 runs at about 0.87 V of Vds,
   M1 at about 1.05 V, and the stack runs at 7.12 mA at tt, near 36 times
   the reference. The stack current follows VDD through M1's output
   conductance, because M5's drain no longer follows the supply as M1's
   does: it rises by 7 to 13 % from 1.62 to 1.98 V at the same process and
   temperature (``make sweep``), which the gain spread goal and M2's margin
   at ff_hot carry (5.80 mA at ss_cold and 8.82 mA at ss_hot_low, PTAT
   reference). The output pfet keeps 0.40 V of room at ss_hot_low and 0.68 V
   at tt (``signoff sim``, headroom).

N2's own bias
   M3 took its gate bias from vb, so it sat at threshold at tt and in weak
   inversion at the cold corners. A replica of one M3 finger (M4) with
   Rx4 (2.88 kohm) is fed by R4 from VDD and drives g3 through Rb3. M3 has
   16 times M4's width, and with Rx4 about 20 times Rx it runs at about
   14 times M4's current. The current follows VDD rather than the
   reference, which puts more of it at the cold corners (1.98 V) and less at
   the hot ones (1.62 V), where Rd3 and Rx would otherwise take M3's
   headroom: with a PTAT N2 current at 1.3 times, Rd3 at 1 kohm would leave
   M3 in triode at 1.62 V and 125 C. With R4 at 18.7 kohm (four 1.41 um
   legs) M3 runs at 0.82 mA at tt, 0.88 mA at ff_cold and 0.63 mA at
   ff_hot, and its Vds - Vdsat is at least 0.57 V (``signoff sim``,
   headroom).

Resistors above the kit's current density
   Rload carried 419 uA per um of width at tt and Rd3 532. Rload is now 18
   legs of 5.73 um (103 um wide), Rd3 three chains of three 5.73 by 16.4 um
   legs (1 kohm) and Rx three 5.73 um legs. The kit's model gives poly
   resistors 0.106 fF per um2 to the substrate, half at each end, so at
   43 ohm Rload put about 79 fF on sense, where it had 3 fF. The retune
   below took it to 34 ohm (9.4 um legs), which also gives M2 more
   headroom.


S11 at the hot corners and the noise figure at ss_hot_low
   With the new bias and resistors and Lb still at 4 nH, S11 was -11.4,
   -12.2, -13.6, -8.1 and -8.2 dB at tt, ss_cold, ff_cold, ff_hot and
   ss_hot_low, with its peak near 1.9 GHz, and the noise figure at
   ss_hot_low 5.39 dB (``signoff sim``). Removing one element at a time
   (trials) showed the parts' capacitance costing the most at the hot
   corners (ff_hot -9.90 dB without it) while holding ff_cold (mu 0.77 there
   without it). The ground inductance helps the hot corners (ff_hot
   -7.56 dB without it), the pin's pad costs about 0.5 dB and the output's
   pad nothing. The input is capacitive across the band at the hot corners,
   where the loop gain that bootstraps M1's gate is lowest, and inductive
   near 2.5 GHz at ff_cold, where S21 rises to 16.6 dB.

   One-value trials (worst S11 at ff_cold / ff_hot / ss_hot_low): Lb 5 nH,
   -3.8 / -10.2 / -11.2 dB with mu 0.53 at ff_cold; Lb 4.5 nH, -7.7 / -9.5 /
   -9.7 dB with mu 0.90; Lb 4.5 nH and Ccomp 9 um, -11.5 / -8.5 / -9.0 dB;
   Lb 4.5 nH and Ccomp 10 um, -9.6 / -9.0 / -9.3 dB, with the noise figure
   at 5.23 dB; with Rg3 at 3.5 um legs, -13.2 / -8.1 / -8.7 dB; 80 fF
   across Ld in place of 133 fF, -7.9 / -9.4 / -9.8 dB; 100 pH of ground,
   -7.3 / -9.3 / -9.7 dB; M3's current lowered at ff_cold alone with Lb
   4.75 nH, mu 0.83; M1 with 8 more fingers, -6.1 / -10.0 / -10.4 dB with
   mu 0.92. Lb and Ccomp pull ff_cold and the hot corners in opposite
   directions, so the band top needs more gain at the hot corners, not a
   different match. M2 at 360 um in place of 280 raised the lowest S21 from
   10.8 to 11.3 dB and lowered the noise figure by 0.04 dB (trial).

   A pattern search over Lb, Ccomp, Rg3, Rlg, Rx, Rpd, Lpd, R4, C1, Rload,
   Rso and M2's width (trials on the five corners, nominal devices, scored
   by the worst of S11, S21, mu and the noise figure at the hot corners)
   then chose M2 at 380 um, Rload at 34 ohm and C1 at 1.15 pF. Drawing Cg3
   beside M3 and the DC tracks at their width took 172 fF off sense, which
   gave the hot corners S11 of -11.1 and -11.6 dB but took ff_cold to
   -7.2 dB and mu 0.85 (``signoff sim``). A second search on that core
   chose Lb 4.25 nH, Ccomp 9 um square (0.17 pF), Rg3 about 70 ohm (two
   1.2 um legs), Rlg about 26 ohm (four 0.55 um legs), Rx about 147 ohm,
   Rpd about 39 ohm, Lpd 43 nH and R4 18.7 kohm. With nominal devices S11
   is then -14.6, -14.2, -10.4, -10.2 and -10.8 dB and the noise figure
   4.04, 3.44, 3.28, 4.91 and 5.18 dB at tt, ss_cold, ff_cold, ff_hot and
   ss_hot_low (``signoff sim``). No point of either search held S11 at
   -10.4 dB and the noise figure at 5.05 dB together.

   With 16 mismatch samples (``signoff run`` of commit b6c73e8) S11 is at
   most -10.08 dB at ff_hot but reaches -9.11 dB at ff_cold, where four
   samples lie above -10 dB, because ff_cold sits near mu of 1 (1.04 on
   that sample). The noise figure at ss_hot_low is 5.14 to 5.23 dB. A third
   search scored on the three worst samples as well reached -9.99 dB worst,
   but with the noise figure at 5.36 dB and the lowest S21 at 10.05 dB, so
   the circuit stayed as it was. Both rows stand in ``signoff/pending`` with
   these attempts. ``make sweep`` adds S11 of -8.91 dB at ss, 1.62 V,
   125 C with high passives, a combination that no locked corner holds.

   An offset put at one device's gate at a time (trials, ff_cold, nominal
   devices) shows where the mismatch spread comes from: 10 mV at M5, about
   three sigma for its 12 by 0.18 um, moves S11 from -10.4 dB to -13.1 and
   -8.2 dB (mu 0.91), because it moves the stack current, while 15 mV at
   M4, 4 mV at M3, 2 mV at M2 and 1.2 mV at M1 move it by 0.3 dB at most,
   and the resistors' mismatch by nothing. M5 at eight fingers with Rbx at
   607 ohm would shrink that offset, but M5 then runs at a quarter of M1's
   current density and the stack stops tracking the reference over the
   corners: 10.6 mA at ff_hot (Rload at 103 uA/um), S11 of -9.3 dB at
   ff_cold and S21 of 10.2 dB at ss_hot_low (``signoff sim``). M5 stayed at
   two fingers then. The later change to four fingers is described under the
   stack current's mismatch tail.

   M1's gate resistance, put on every finger of the extracted core (133 ohm
   a finger with both ends contacted), takes the noise figure at ss_hot_low
   from 5.18 to 5.35 dB (trial). ``make gate-noise`` on the schematic gives
   5.22 dB, and 5.10 dB at ss, 1.62 V, 125 C with high passives.

IIP3 at the cold corners
   With M3 on its own bias but before the layout moved Cg3, IIP3 was
   -11.93, -13.24 and -14.15 dBm at tt, ss_cold and ff_cold (``signoff
   sim``, twotone). More current in M3 and more degeneration gave -12.45
   and -13.42 dBm at ss_cold and ff_cold, and Rb3 of about 800 ohm from vb3
   held by 12.8 pF, a high-pass that keeps the 100 MHz beat off g3, gave
   -12.62 and -13.66 dBm (trials), both at a cost in S11. The redrawn core
   keeps gc3 at 29 um and g3 at 30 um between vss bands, where gc3 ran the
   length of the core, and with M2 at 380 um and Rload at 34 ohm IIP3 is
   -8.6 to -9.2 dBm at tt, -9.8 to -10.2 dBm at ss_cold and -10.9 to
   -11.3 dBm at ff_cold over 16 samples (``signoff run``), against -12 dBm.
   The beat path itself is not removed: the margin comes from N2's bias and
   the shorter, shielded gate net.

Ground inductance
   With the landed circuit and nominal devices, S11 and mu against the
   package's ground inductance (trials):

   ===========  ==================  ==================
   Ground       Worst S11           Worst mu
   ===========  ==================  ==================
   25 pH        -9.92 dB, ff_hot    1.13
   50 pH        -10.22 dB, ff_hot   1.14
   100 pH       -7.65 dB, ff_cold   1.13
   200 pH       -4.41 dB, ff_cold   1.13
   350 pH       -1.50 dB, ff_cold   0.52
   ===========  ==================  ==================

   The match is tuned for the chosen package's 50 pH and holds only near
   it, while mu holds up to 200 pH.

Design failures of the mismatch tail
------------------------------------

The 16 samples of each locked corner did not reach the tail of the stack
current's spread, and the crossings of low passives with slow and cold and
with fast and hot at 1.62 V were swept with nominal devices only. The
figures of this section come from trials on copies of the sign-off decks of
the extracted core, from ``signoff sim`` (nominal devices unless samples are
named) and from ``signoff run`` of 2026-12-24 at commit fa24607.

mu fell below 1 at ff_cold on 2 of 200 samples
   On the core of commit b6c73e8, samples 104 and 166 at ff_cold gave mu of
   0.999 and 0.920 near 2.9 GHz, with S11 of -8.8 and -8.3 dB, because they
   carried 5.5 and 7.3 % more supply current than nominal. With nominal
   devices a reference raised by 4, 6 and 8.5 % gave mu of 1.083, 1.015 and
   0.934 (trials). Samples 1 to 200 spread the supply current by 0.174 mA
   (one sigma). With M5 given 16 times its fingers and the reference 16
   times its current, the spread fell to 0.051 mA and the lowest mu of 100
   samples was 1.165, so M5's offset against M1 is the spread. M5 is a diode
   fed a fixed current, so its offset reaches M1's gate whole, and Rbx does
   not reduce it.

S21 at the low-passive crossings missed 10 dB with mismatch
   With nominal devices the lowest S21 was 10.11 dB at ss, 1.62 V, -40 C and
   10.14 dB at ff, 1.62 V, 125 C, both with low passives, and samples 1 to
   16 reached 9.80 and 9.89 dB (``signoff sim``, 2 and 3 samples below
   10 dB). The misses lie at 2.5 GHz, where S21 moves by 0.08 to 0.14 dB per
   percent of stack current. At 0.5 GHz, where the nominal minimum at
   ss, 1.62 V, -40 C lies, the gain barely follows the current.

Four fingers at M1's current density
   More area for M5 at its own current density is the only lever that kept
   the mirror tracking M1 over the corners (trials, tuned at tt for the same
   supply current, nominal devices):

   ===============================  ============  ============  ============
   M5 and reference                 ff_cold       ss, 1.62 V,   ff, 1.62 V,
                                                  -40 C, low    125 C, low
   ===============================  ============  ============  ============
   4 fingers, 200 uA, Rbx larger    +2.9 %        -7.0 %        -3.0 %
   8 fingers, 200 uA, Rbx larger    +4.7 %        -12.7 %       -5.4 %
   2 fingers at L 0.36 um, 200 uA   +4.2 %        -8.0 %        -2.1 %
   4 fingers, 400 uA, Rbx halved    -0.2 %        -0.3 %        -0.7 %
   ===============================  ============  ============  ============

   The table gives the change of the stack current against the landed
   mirror. A mirror at a lower current density than M1 puts more
   degeneration on M5 than R1 gives M1, so the stack current falls with the
   resistor corner, which is the wrong way for both rows. M5 therefore has four fingers at
   M1's current density, Rbx is two 5.73 by 2.5 um legs in parallel
   (107 ohm) and the reference is 400 uA at 27 C, fed through a 160/1 um
   pfet mirror in the testbenches. The reference costs 0.36 mW more at tt.
   Drawn as four single fingers among M1's, M5 added 9 fF to d1 and cost
   0.08 dB of S21 at ff, 1.62 V, 125 C, low passives, and 0.17 dB at 2.5 GHz
   at ss, 1.62 V, -40 C, so M5 sits in two groups of two fingers.

   Attempts that were left out (trials on the core with four single M5
   fingers, samples 1 to 200 at ff_cold and 1 to 16 at the crossings):

   - Rbx's legs 2.7 um long in place of 2.5 um, for 2 % more stack current
     at tt: the crossings reached 9.97 and 10.01 dB, but mu at ff_cold fell
     to 0.978 on three of 200 samples and S11 at ff_cold to -8.67 dB.
   - A reference 20 % larger with Rbx smaller, which puts M5 at a higher
     current density than M1 and gives the low-passive corners 1.0 to 2.7 %
     more current: 0.04 to 0.07 dB at the crossings, with S21 at ff_hot
     0.17 dB lower and 0.14 mW more power.
   - Less N2 current (R4 20 % longer) kept mu at ff_cold above 1 up to
     8.5 % more stack current, against 6 %, but it moves N2, whose current
     sets the match at the hot corners.

   ``signoff run`` of commit fa24607 gives mu of 1.051 at ff_cold over 200
   samples, S21 of 10.03 dB at ff, 1.62 V, 125 C, low passives and 10.05 dB
   at ss, 1.62 V, -40 C, low passives over 16 samples, S11 of -9.51 dB
   (against -9.11 dB), the noise figure at 5.20 dB (against 5.23 dB) and
   the fall of S21 at 1.5 GHz at 1.21 dB (against 1.25 dB). Supply power at
   tt rises to 15.75 mW on its highest sample.

The reference's tolerance
   Trials on copies of every sparam, startup and headroom deck of that run,
   each sample included, with the reference scaled: the lowest S21 at the
   crossings falls below 10 dB at 0.5 % less reference (9.996 dB), mu at
   ff_cold below 1 at 1.5 to 2 % more (1.017 at 1 %, 0.984 at 2 %), and
   the power at tt above 16 mW at 2 % more (16.03 mW). The headroom and
   density rows keep their margin over that range. The two-tone, noise,
   loop and model testbenches were not run with the reference scaled. Every
   row that holds therefore holds for a reference within 0.4 % of 400 uA,
   as far as these testbenches show, and the crossings' 0.03 dB sets the
   low side.

The stack current's tail
   The rows above ran 16 samples at the crossings and 200 at ff_cold. Run
   over 200 samples at each crossing and 300 at ff_cold (``signoff sim`` at
   commit 4717b7f, the circuit of 83f6462), S21 fell below 10 dB on 14
   samples at ss_cold_low (9.65 dB at sample 56, 10.10 dB nominal) and on
   18 at ff_hot_low (9.86 dB, 10.15 dB nominal), and mu at ff_cold on one
   (0.987 at sample 267, which carries 6.9 % more stack current than
   nominal). At the crossings the gain at 2.5 GHz follows the stack current
   by about 0.07 dB per percent, and with nominal devices mu at ff_cold
   falls below 1 at about 6.5 % more. Both rows need margin against the
   spread rather than a narrower spread, which M5's area at M1's density
   buys only with more reference current, and the power at tt has no room
   for that.

   The crossings and ff_cold differ in supply (1.62 against 1.98 V) and in
   passives (low against high), and tt lies between them on both. The stack
   current rises by 8.4 % from 1.62 to 1.98 V at tt, 7.1 % of it through
   M1's own Vds (its drain follows VDD - Vgs2) and the rest through the
   reference's pfet. Trials on copies of the ``signoff sim`` decks, with
   nominal devices and the worst samples of that run:

   - A stack current free of the supply, from an ideal reference scaled by
     1 - 0.233 (VDD - 1.8 V): the worst crossing sample rose from 9.65 to
     10.07 dB and mu at ff_cold from 0.987 to 1.122, and the lowest S21 at
     ss_cold_low moved to 0.5 GHz, where the current barely acts. No circuit
     was found that does this within the power. A sink that draws a
     supply-dependent current from iref needs 80 to 100 uA at tt, with the
     reference raised to match (an estimate by hand, from the slope that
     the ideal trial needs). A sink mirrored from N2's bias branch
     follows the resistor corner and the temperature as well, and took the
     worst crossing sample to 9.20 dB (1.6 times the branch's current, the
     reference at 480 uA). M5 cannot copy M1's Vds, because the reference's
     pfet needs the room above the pin at 1.62 V (by hand, from the
     margins of the operating points).
   - N2 biased from M5's gate through Rb3, with R4, M4 and Rx4 removed. N2's
     current then follows the PTAT reference and not the supply: mu at
     ff_cold rose to 1.131 and S11 improved at every corner, but the gain
     at 2.5 GHz at ss_cold_low fell (9.38 dB), the noise figure at ff_hot
     reached 5.01 dB and the fall of S21 at 1.5 GHz grew by 0.13 dB. Left
     out.
   - A reference that follows the poly corner as 1/R to the power 0.5, as a
     delta-Vbe over R source does in part: 10.13 dB at the crossings and mu
     of 1.166, but S11 at ff_hot of -9.61 dB, about 8 % more current
     through Rload at the low-passive corners (from the reference's
     scale; the density was not simulated), and a different demand on the
     reference. Left out.
   - Lpk, Lb, Lg, Ld and Lpd one at a time, and Lb against Lpk: Lpk trades
     about 1.3 dB of the worst crossing sample per nH against 0.43 of mu at
     ff_cold, Lb does the same with S11 at the hot corners as well, and no
     point held both rows.
   - Less N2 current (R4 longer) raises mu at ff_cold and lowers the noise
     figure at the hot corners, costs S11 there, and frees supply current
     that Rbx can give to the stack. With R4's legs at 26.6 um, Rbx's at
     2.75 um and Lpk at 2.1 nH, ``signoff run`` of commit 8cf1ddb met mu at
     ff_cold (1.048 over 300 samples) and left 5 of 200 samples below 10 dB
     at ss_cold_low, but IIP3 at ff_cold fell from -11.3 to -12.27 dBm,
     below the -12 dBm row, on 14 of its 16 samples. Trials on that run's
     two-tone decks gave -11.60, -11.78 and -12.03 dBm with R4's legs at
     21.5, 22.8 and 24.7 um. N2's current at ff_cold sets IIP3 there as
     well as mu, which bounds this lever.

The repair
   R4's four legs go from 19 to 22.8 um (about 22 kohm), Rbx's two legs
   from 2.5 to 2.65 um (about 24 times R1) and Lpk from 2 to 2.05 nH. N2
   loses about 11 % of its current, the stack gains about 1.5 % at tt
   for the same supply power, and Lpk spends part of the margin that mu
   gains at ff_cold on the gain at 2.5 GHz. Trials on the decks of
   8cf1ddb's run, with R4 at 22.8 um and Rbx at 2.65 um:

   ====  ===============  ====================  ====================  ===========
   Lpk   mu at ff_cold,   ss_cold_low, lowest   ff_hot_low, lowest    IIP3 at
         300 samples      S21 of 200            S21 of 200            ff_cold
   ====  ===============  ====================  ====================  ===========
   2.0   1.060            9.67 dB (15 below)    9.86 dB (12 below)    -11.84 dBm
   2.05  1.026            9.75 dB (8 below)     9.93 dB (5 below)     -11.81 dBm
   2.1   0.995            9.83 dB (5 below)     10.00 dB (0 below)    -11.78 dBm
   ====  ===============  ====================  ====================  ===========

   ``signoff run`` of commit cbc56b4 gives mu of 1.039 at ff_cold over
   300 samples, and S21 at the crossings of 9.86 dB at ss_cold_low (three
   of 200 samples below 10 dB) and 9.998 dB at ff_hot_low (one of 200).
   IIP3 at ff_cold is -11.89 dBm against -11.31 dBm before, S11 -9.49 dB at
   ff_cold and -9.85 dB at ff_hot (against -9.51 dB at ff_cold), the noise
   figure 5.15 dB (against 5.20 dB) and the fall of S21 at 1.5 GHz 1.25 dB
   (against 1.21 dB). Supply power at tt is 15.76 mW on its highest sample.
   In ``make sweep`` S11 at ss, 1.62 V, 125 C, high passives falls from
   -8.91 to -8.47 dB and Rload's density rises to 98.5 uA/um at ff, 1.98 V,
   125 C, high passives. The crossings' row stays in ``signoff/pending``.

The reference's tolerance, again
   Trials on copies of that run's sparam decks (ff_cold over 300 samples,
   the crossings over 200 each), startup decks (tt, 16 samples) and
   headroom decks (every corner, nominal), with the reference scaled:

   ==========  ===============  ====================  ====================  ==========
   Reference   mu at ff_cold    ss_cold_low, lowest   ff_hot_low, lowest    Power at
                                S21 of 200            S21 of 200            tt
   ==========  ===============  ====================  ====================  ==========
   -1 %        1.073            9.74 dB (14 below)    9.92 dB (6 below)     15.62 mW
   -0.5 %      1.056            9.80 dB (9 below)     9.96 dB (2 below)     15.69 mW
   +0.5 %      1.023            9.92 dB (2 below)     10.04 dB              15.83 mW
   +1 %        1.007            9.98 dB (1 below)     10.07 dB              15.90 mW
   +2 %        0.974            10.09 dB              10.15 dB              16.04 mW
   ==========  ===============  ====================  ====================  ==========

   No reference value holds mu, the power and the crossings together. The
   headroom and density rows keep their margin over this range (Rload at
   most 94.2 uA/um). The two-tone, noise, loop and model testbenches were
   not run with the reference scaled.


mu at ff_cold beyond 300 samples, and S11 at low supply and cold
   Run over 800 samples at ff_cold, mu fell below 1 on two (0.986 at sample
   564, which carries 7.1 % more stack current than nominal), and S11 at
   ss, 1.62 V, -40 C with high passives, a crossing that no locked corner
   held, rose to -9.55 dB (17 of 40 samples above -10 dB), with -9.85 dB
   at ff_hot (``signoff sim`` at commit 2a52370, the circuit of 0cb90fc).
   With nominal devices and the reference 7.5 % high, mu at ff_cold was
   0.970 (trial), so the lower N2 bias had not widened the margin of mu
   against the stack current's spread. It had moved the failing samples
   beyond 300, and its lower N2 current cost S11 at the hot and low-supply
   corners.

   Trials on copies of those decks, one value at a time (nominal devices,
   the reference at 1.075 for mu, and the worst samples for S11 and the
   crossings), showed most values trading mu and S11 at ff_cold against S11
   at ss_cold_lowv and ff_hot: Lb, Ld, Lpd, C1, R4, Rx, Rg3 and Ccomp all
   do. A few move ff_cold alone: Lg's inductance (its spiral's capacitance
   does not, and scaled with it the trade returns), Rpd, Rload (IIP3 at
   ff_cold fell to -12.17 dBm with its legs at 10.5 um) and Rso. Rb1 lower
   helps both ends, for gain at the crossings and noise.

   ==============================  ===========  ===============  ===============  =============
   Attempt                         mu, ff_cold  S11, worst of    S21, worst of    Left out or
                                   ref +7.5 %   ss_cold_lowv     the crossings    taken
   ==============================  ===========  ===============  ===============  =============
   Circuit of 0cb90fc              0.970        -9.55 dB         9.86 dB          --
   Pattern search over Lb, Lpd,    1.013        -10.09 dB        9.57 dB          left out, the
   Ld, Lg, Lpk, R4, Rload, Rpd,                 (sample 15)      (sample 121)     crossings
   Rb1, Rlg and C1 (trials)
   The same with Rso, Rg2, Rb3     1.115        -9.85 dB, 3 of   9.65 dB, 105     left out, the
   and Rbx, drawn with Rso at 16                40 above         of 400 below     crossings
   legs and Lpk at 2 nH (run)
   Rso at 15 legs, Lpk 2.2 nH      1.021        -10.13 dB over   9.93 dB, 3 of    taken
   (``signoff run``, d438218)                   40               400 below
   ==============================  ===========  ===============  ===============  =============

   The search with Rso found that fewer ohms between sense and the pin give
   back the gain at 2.5 GHz that the match costs at the low-passive
   crossings, and that mu at ff_cold then keeps its margin. Its trials ran
   on the older core's extraction, and the drawn core with 16 legs of Rso
   carried 74 fF more from out to ground, 47 fF more from out to sense and
   10 to 12 fF more at x and g2, from the straps of the added legs.
   ``signoff run`` of the working tree with those values met mu over 800
   samples (1.139) and S11 at every locked corner, but the crossings fell to
   9.65 dB and S11 at ss_cold_lowv missed on 3 of 40 samples. Trials on
   that run's decks traded Rso's legs against Lpk: 14 legs with Lpk at
   2.25 nH gave the crossings more and S11 at ff_cold less, 12 legs the
   reverse, and 15 legs with 2.2 nH held both.

   The values taken are Rso 15 legs (7.1 ohm), Lpk 2.2 nH, Ld 43 nH,
   Lpd 36 nH, C1 23 um, Rload's legs 9 um, Rb1 12.5 um (6.4 kohm), Rg2
   15.5 um and Rlg five legs of 0.74 um (23 ohm). N2's bias is unchanged.
   ``signoff run`` of commit d438218 gives mu of 1.047 at ff_cold over 800
   samples, S11 of -10.13 dB at ss_cold_lowv over 40 samples, -10.56 dB at
   ff_hot and -9.92 dB at ff_cold on one of 16 samples (against -9.49 dB on
   six), 9.93 dB at the crossings on 3 of 400 samples (against 9.86 dB), a
   noise figure of 5.20 dB (against 5.15 dB), a fall of S21 at 1.5 GHz of
   1.29 dB (against 1.25 dB), IIP3 of -11.48 dBm at ff_cold (against
   -11.89 dBm) and 15.90 mW on the worst sample at tt (against 15.76 mW).
   S22 at tt rises from -4.7 to -3.4 dB with the lower Rso. With nominal
   devices mu at ff_cold is 1.021 with the reference 7.5 % high and 0.957
   at 10 % (trials on that run's deck). The core grows to 821 x 502 um.


The power at tt and the rise of S21 at 1.5 GHz on the stack current's tail
   Run over 240 samples at tt, the supply power exceeded 16 mW on two
   (16.08 mW at sample 146, 16.02 mW at sample 220, 15.38 mW nominal), and
   over the 800 samples of ``mu_ff_cold_tail`` S21 at 1.5 GHz at ff_cold
   reached 13.92 dB at sample 404, 1.03 dB above its typical value of
   12.89 dB (``signoff sim`` at commit 76d5112, which adds the rows
   ``power_tt_tail`` and ``s21_1g5_ff_cold_tail``). Both follow the samples
   with the most stack current. The supply power spreads by 0.245 mW (one
   sigma) and S21 at 1.5 GHz at ff_cold by 0.056 dB, both from M5's offset
   against M1, and the 16 samples of the ``power`` row and of the rise goal
   did not reach that tail.

   Neither row can be taken from the spread itself within the power. M5's
   area at M1's current density needs the reference current in proportion:
   six fingers fed 600 uA would narrow the spread by a factor of 0.82,
   about 0.13 mW off the worst of 240 samples, for 0.36 mW more at nominal
   (by hand). A lower stack current takes the power but widens the rise,
   because tt's gain follows the current more than ff_cold's, whose loop
   gain is higher. With Rbx's legs at 2.55 um, on the samples that were
   worst before, the power fell to 15.94 mW, but the rise grew to 1.047 dB,
   S21 at ff_hot_low fell to 9.98 dB and S11 at ss_cold_lowv rose to
   -10.04 dB (trials on copies of the sign-off decks). Rload, Lpk, Ld and C1
   lower the rise, and each costs mu at ff_cold, the crossings, S11 at
   ss_cold_lowv or IIP3 at ff_cold. A linear programme over the
   sensitivities of 20 values, taken one at a time, held every row at its
   earlier margin only with six values changed.

   Every change to the core's netlist renumbers the extracted devices, so
   the mismatch samples are drawn anew. On three draws the highest S21 at
   1.5 GHz at ff_cold over 800 samples lay 0.148, 0.147 and 0.179 dB above
   its nominal value, and the first 16 samples at ff_cold held one with
   4.1 % more supply current than nominal on the circuit of d438218 and one
   with 5.5 % more on the second attempt below. Trials on one draw
   therefore predict the rows of a redrawn core to a few hundredths of a
   dB only, which is the margin these rows have. The attempts below were
   drawn and run with ``signoff sim`` on the working tree, except where a
   trial is named.

   ===============================  ============  ===========  ==============================  ===========
   Attempt                          Power, worst  Rise, worst  Rows lost or worsened           Left out or
                                    of 240        of 800                                       taken
   ===============================  ============  ===========  ==============================  ===========
   Circuit of d438218               16.08 mW      1.03 dB      --                              kept
   Rbx's legs 2.56 um, Rload's      15.97 mW      0.99 dB      S21 at ff_hot_low 9.89 dB,      left out
   9.5 um, Ld 39 nH                 (trial)                    ss_cold_low 9.59 dB (11 of
                                                               200), 10.11 dB nominal
   Rbx's legs 2.53 um, Rload's      15.93 mW      1.003 dB     S11 at ff_cold -9.71 dB over    left out
   10.5 um, Lpk 2.4 nH, Lpd 33 nH                              16 samples, mu 1.026, S11 at
                                                               ss_cold_lowv -10.04 dB, noise
                                                               figure 5.22 dB
   The same with Lpk 2.45 nH        --            0.994 dB     mu 1.005, S11 at ff_cold        left out
   (trial on its decks)                                        -9.62 dB
   The same with Lpk 2.5 nH         --            0.986 dB     mu 0.985, S11 at ff_cold        left out
   (trial on its decks)                                        -9.53 dB
   ===============================  ============  ===========  ==============================  ===========

   The first attempt lowered the gain at 0.5 GHz at ss_cold_low with Ld, so
   the crossings lost 0.15 dB at nominal and their worst sample fell by
   0.34 dB. The second met the power over 240 samples and held every
   weighted row, but its first 16 samples at ff_cold included one with 5.5 %
   more supply current, which took S11 there 0.21 dB beyond the listed
   -9.92 dB. Lpk changes no drawn part, so the third attempt ran on the
   second's own decks and mismatch draw. It met the rise only where mu at
   ff_cold fell to 1.005 or below 1. The circuit of d438218 is kept. Both
   rows stand in ``signoff/pending`` as unmet: the power over 240 samples at
   16.08 mW and the rise over 800 samples at 1.03 dB.

Design failures of the gain-step mode
-------------------------------------

A low-gain mode (gain_low) was designed in four schemes on the extracted
core of commit b6c73e8, first with switches added to copies of its sign-off
decks (nominal devices, schematic switches, and ideal resistors where a value
was being searched), then drawn in the core. None kept every locked row of
high gain, so the mode is not in the core. The drawn schemes and their
testbenches are kept on the branch ``gain-step-work``, and the mode stands
in ``signoff/pending``.

The plan's switches lost the input match
   R2 and Cf were swapped so that R2 sits next to s1, R2 was bypassed by a
   600 um nfet, N2's bias was switched off and about 45 ohm of res_high_po
   with a 160 um nfet shunted the pin. The step at 1.5 GHz was 16.8 dB at tt,
   but S11 in low gain read -3.0 dB at tt and -2.1 to -3.3 dB at the other
   corners. With N2 off and no shunt the pin measured 8 - j41 ohm at 1.5 GHz
   and 13 ohm at 2.5 GHz: Lb, M1's gate and the pin's own capacitance (the
   pad, Cc3's plate and the route) form a series resonance near 2.4 GHz,
   and no resistor from the pin to ground lifts it. In high gain N2's
   current, which grows with the closed-loop gain, is what turns that
   branch into 50 ohm, so any scheme that lowers the gain from the pin to
   sense by 10 dB weakens N2 by as much.

Scaling both loops made the LNA unstable
   Following the dual-loop relation, R2 was shunted down to about 5 ohm
   and Rx and Rx4 were bypassed together (N2's Gm up by three, its bias
   ratio kept). At tt S11 read -13.1 dB with a step of 9.4 dB, but mu fell
   to 0.64 at 33 MHz at tt and to -0.46 at 2.6 GHz at ff_cold. Milder
   factors (R2 shunted to 8 to 12 ohm, Rx to 40 to 80 ohm) and a switched
   capacitor of 2 to 10 pF across Rx held no point with S11 at -10 dB and a
   step of 10 dB at ff_cold.

A series step after the loops cost the band top and IIP3
   An output pad between Rso and the pin (a 47 to 58 pF block, a series
   nfet across Rser and a shunt arm to ground, with the switches at 0 V)
   keeps the match and the loops in low gain, with a step of 10.4 to
   15.8 dB. In high gain the block's bottom plate (0.55 pF to ground),
   the series switch's diffusions and its on-resistance sit next to sense:
   the drawn core lost 0.7 dB at 2.5 GHz at the hot corners (9.25 dB at
   ss_hot_low and 9.27 dB at ff_hot with the old tuning). Pattern searches
   on copies of the decks over Lpk, Lb, Ccomp, Rload, Lg, R2, Rx, Rso's
   legs, the switch's width, the block's size and a series part at the
   output found no point with S21 at 10.3 dB at ff_hot, mu at ff_cold
   above 1.15 at 2.75 GHz and S21 at 1.5 GHz near its old 12.5 dB at tt.
   The sign-off run of the best drawn point (commit 838dbab) missed
   gain_corners (9.93 dB at ff_hot), s21_band (9.64 dB), iip3 (-14.4 dBm at
   ff_cold, with S21 at 1.5 GHz 1.9 dB higher than before) and
   model_agreement (0.92 dB, the model has no output part). In low gain
   the core's own swing does not change, so the two-tone testbench at -20
   and -15 dBm per tone ran past the core's input P1dB and ``iip3_low``
   could not be measured.

A shunt arm behind Rso missed the step and cost high gain too
   A 40 pF block, 4.4 ohm of res_high_po and a 300 um nfet from the pin to
   ground, with N2's Gm raised in low gain by about 118 ohm across Rx (and
   its replica across Rx4), left sense almost unloaded in high gain. With
   ideal elements on copies of the decks a 4 ohm arm gave a step of 11.3 to
   12.3 dB and S11 of -9.0 to -11.8 dB in low gain. Drawn (commit a20f539),
   the step was 8.4 to 9.3 dB, S11 in low gain -9.0 dB at ff_hot, and high
   gain lost S21 at 2.5 GHz at the hot corners (9.77 dB at ff_hot) and mu at
   ff_cold (0.95 at 2.88 GHz), partly because the boost devices at s3 act
   as more Ccomp. Drawn without the boost, the arm alone still took S21 to
   9.66 dB at ff_hot and 9.84 dB at ss_hot_low, with mu at ff_cold 1.09
   (``signoff sim``, nominal devices): its block, legs and switch put about
   1 pF on the arm node, which hangs on the pin through the block.

The switches also put a glitch on the load
   With the switch gates driven straight from the pin, their gate charge
   reached the load as a 2.5 mV excursion of its mean over the first 6.7 ns
   after the switch to high gain (mode-change testbench, schematic, tt).
   A 40 kohm resistor in front of each gate (four legs of res_high_po,
   0.69 by 20 um) spreads the charge over about 20 ns, and the excursion
   fell to 0.44 mV with the tone settled within 1% in 33 ns.

The mode needs margin that the band top does not have: the high-gain core
holds its lowest S21 only 0.45 dB above 10 dB at ss_hot_low and its IIP3 0.7 dB
above -12 dBm at ff_cold (16 samples each), and S11 and the noise figure are already open. A
next attempt needs that margin first, for example a stacked MIM block of
half the area or a gain stage with more bandwidth, and must hold the
high-gain rows on the drawn core before any low-gain row is judged.


Design failures of the model
----------------------------

Opening N2 at fbn lost M3's gate load at sense
   The first block testbenches opened both loops, at fbv and at fbn, with a
   replica of R2, Cf and R1 at sense. Composed exactly from the block
   responses, without any fit, that left S21 at 1.5 GHz 0.26 dB low and
   0.59 dB low at 2.5 GHz at tt (trial, extracted). The fbn pin of the drawn
   core loads sense with about 0.35 pF (M3's gate, Cg3's bottom plate and the
   route), which the open pin drops. The V-I loop is now broken where N2's
   current lands: the input is held by the source of the testbench, fbn stays
   on sense, and Gm is the current into the held input per volt at sense.
   With the measured responses in the model's equations, S21 at 1.5 GHz is
   then within 0.02 dB (trial, tt).

A one-pole input and a two-pole gain missed the top of the band
   An input conductance with one capacitor and A with two poles, fitted from
   1.0 to 2.0 GHz, gave S21 within 0.2 dB up to 1.75 GHz but 1.05 dB low at
   2 GHz and 4.5 dB low at 2.5 GHz (trial, tt), because Lb resonates with
   Cin and M1's gate near 2.3 GHz. N1's input is now a series branch of re,
   le and ce driven by the error voltage, and the voltage on ce drives A's
   pole pair. S21 then follows the transistors within 0.7 dB from 0.5 to
   2.5 GHz (trial, tt).

The input current noise came out negative
   The first fit took in as the open-input density less vn times the
   block's input admittance, as if the two were uncorrelated, and got a
   negative square. In the model vn sits ahead of every admittance, so a
   current source at an open input sees in alone, and in is now the
   open-input density itself.

Fitted from 1 to 2 GHz, the model's S21 at ff_hot missed 0.5 dB
   After M3 moved to a bias branch of its own, the forms fitted from 1.0 to
   2.0 GHz put A 6 % high and the feedback factor 3.5 % low at 1.5 GHz, and
   the model's S21 there read 0.54 dB above the transistors at ff_hot
   (``signoff sim`` at commit 5ab1d20, and 0.55 dB on two mismatch samples).
   The block responses themselves, composed in the model's equations without
   a fit, come within 0.08 to 0.11 dB of the transistors (trial, tt, ff_hot
   and ss_hot_low). The forms are now fitted from 1.25 to 1.75 GHz, which
   leaves 0.11 to 0.21 dB at the five corners (``make model-iip3``, model
   against extracted). The band edges pay for it: at tt the model's S21 at
   2.5 GHz is 1.05 dB from the transistors, against 0.68 dB before (trial).

Two in-band tones misread N2's second-order term
   With two tones at 1.45 and 1.55 GHz on sense, N2's second-order current
   at the pin reads k2 = 1.24 at the beat and about -2.4 near 3 GHz (trial,
   tt, extracted). Neither is the term that sets IM3: mixing a 1.45 GHz
   tone with 100 MHz gives 0.42 at 1.35 GHz, and with 3.1 GHz 0.71 at
   1.65 GHz. N2's second-order current depends on the frequency at which it
   lands, so k2 is fitted where IM3 lies, from a testbench of its own.

DC tracks of the core
---------------------

Every wire of the drawn core that carries DC is sized for its current at
125 C, the hottest corner. ``layout/lna_core.tcl`` states the rule once:
1.5 mA per um of metal3 width, a figure pro-rated from the published limits of
other processes to this kit's metal thickness, and the same figure in
proportion to thickness for metal2 (0.66 mA/um) and metal4 (1.5 mA/um). A via
cut is rated at the figure in the tech LEF of the kit's standard cells, which
holds at Tj = 90 C, scaled by the same ratio as metal3 (1.5 of 6.8 mA/um):
0.064 mA for via1 and 0.106 mA for via2 and via3. The script sums each net's current from its table
of DC paths and stops with an error where a track, stub, jumper or via array
falls short, so if you change a current you change only that table.

A track is drawn at its full width only where DC flows along it, between the
stubs of the devices that carry the current and the port where it leaves the
core. Elsewhere, and on every net that carries no DC (x, g2, g1, gx, fbv, fbn,
mid, out, in, pd, gc3 and g3), a track is 2 um of metal3.

==========  ==========  ==================  ======  ========================
Net         DC current  Metal               Width   Wide part
==========  ==========  ==================  ======  ===============================
pk          10 mA       metal3              7 um    109 um, over Rload
sense       10 mA       metal3              7 um    130 um, M2 to Rload
s2          10 mA       metal3              7 um    11 um, M2 to its port
d1          10 mA       metal3              7 um    31 um, M1's row to its port
s1          10 mA       metal3              7 um    302 um, R1 to M1's row
vss track   11.8 mA     metal3              8 um    the whole core
vss rail    11.8 mA     metal2 and metal3   8 um    the whole core
vss risers  11.8 mA     metal2 and metal4   5.5 um  rail to track, at both edges
vdd         1.5 mA      metal3              2 um
d3, s3      1.2 mA      metal3              2 um
iref, s5    0.3 mA      metal3              2 um
vb3, s4     0.3 mA      metal3              2 um
==========  ==========  ==================  ======  ===============================

vss carries the stack, N2 and both bias branches, 11.8 mA in all. The
resistors return it to the rail under the device row, which runs to the vss
port on the left edge. The channel's vss track joins the rail at both edges
and so lies in parallel with it, which is why the track and the risers are
sized for the whole current too.

M1 and M2 bring their 10 mA nets up on metal3 jumpers. M1's source jumpers run
straight into s1, the lowest band, and d1, sense and s2 continue on metal4
risers above the guard rings. These three bands lie below every band that a
MIM column reaches down to, so no riser meets a MIM stub, and the script checks
every vertical wire against its neighbours of other nets. M2's straps reach
0.8 um past its diffusion to give its risers the width they need.
=======

Design runs
-----------

The model
~~~~~~~~~

``model/lna.va`` has an input branch (re, le, ce) driven by the error
voltage v(in) - beta v(sense), a core gain a0 / (1 + s / (q w0) + s^2 / w0^2)
on the voltage of ce, an impedance rs parallel cs at sense, rso to the pin,
a pin network rsh parallel csh, N2's gm0 (1 + s / wz) / (1 + s / wp), a
feedback factor beta0 (1 + s / wz) / (1 + s / wp), second- and third-order
terms at sense and in N2 (see below), and white noise sources vn and in at
the input. ``elkloop/model.py`` fits each linear form to its block response
from 1.25 to 1.75 GHz. Its parameters at tt with nominal devices
(``make model-iip3``):

==========  =====================================  =================================
Parameter   Value                                  From
==========  =====================================  =================================
re, le, ce  59.5 ohm, 2.13 nH, 2.70 pF             N1 and feedback testbenches
a0, f0, q   12.7, 3.59 GHz, 0.60                   N1 testbench
beta0       0.121, zero at 8.73 GHz                feedback testbench
rs, cs      16.3 ohm, 0.72 pF                      N2 testbench (current into sense)
rsh, csh    328 ohm, 1.48 pF                       all three
gm0         3.55 mS, zero 1.02 GHz, pole 1.07 GHz  N2 testbench
rso         10.6 ohm                               N1 testbench (current into out)
vn, in      0.68 nV and 12.9 pA per root Hz        N1 noise testbench at 1 GHz
==========  =====================================  =================================

With M3 on a bias branch of its own, N2's zero and pole fall together near
1 GHz, so its Gm is nearly flat across the fit band.

S21 at 1.5 GHz of the model and the extracted transistors differ by 0.15 dB
at tt, 0.15 dB at ss_cold, 0.11 dB at ff_cold, 0.21 dB at ff_hot and 0.18 dB
at ss_hot_low with nominal devices (``make model-iip3``), against 0.5 dB.
The model's noise figure at 1 GHz at tt is 3.20 dB against 3.48 dB from the
transistors' noise testbench (same run). The model takes vn and in as
uncorrelated, and its densities are those at 1 GHz.

Nonlinear terms of the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two terms carry the model's distortion. At sense, the open-circuit voltage x
of N1 becomes y = x + c2 x^2 - c3 x^3, so M2's products at the beat and near
3 GHz reach sense as they do in the LNA. N2 draws
gm0 (u + k2 u^2 + k3 u^3) from the input, where u is its drive, the sense
voltage through (1 + s / wz) / (1 + s / wp). The beat and the sums at sense
therefore reach N2 through the same network as the tones, and N2 mixes them
back into the band. With every term at zero the model is the linear one.

Each term has its own testbench in ``benches/model/`` at each corner, and
the fit reads the phasors of the last 20 ns of each record:

=====  ============  ===========================================  ===========================
Term   Testbench     Drive                                        Products fitted
=====  ============  ===========================================  ===========================
c2     n1_tones      1.45 and 1.55 GHz on the held input,         f2 - f1, f1 + f2, 2f1, 2f2
                     2 and 4 mV each
c3     n1_tones      as for c2                                    the larger of 2f1 - f2 and
                                                                  2f2 - f1
k2     n2_mix        1.45 GHz on sense, with 100 MHz and 3.1 GHz  f1 - beat, f1 + beat,
                     at a fifth of it, 15 and 30 mV               2f2 - f1
k3     n2_tones      1.45 and 1.55 GHz on sense, 15 and 30 mV     2f1 - f2, 2f2 - f1
=====  ============  ===========================================  ===========================

The N2 testbenches hold the input and fbv, and drive sense and N2's input
through 10 nF, which keeps the operating point. Each coefficient is the
least-squares fit over its products at the low level, taken as a real
number with the sign of its real part. A fit is refused if a product stands
less than 20 dB above the numerical floor, if the slope between the two
levels lies outside 1.7 to 2.3 for the second order or 2.7 to 3.3 for the
third, or if N2's current at a tone inside the fit band is more than 5 %
from the fitted gm. Mismatch samples fit their own terms from the low level
alone, so the slopes are checked with nominal devices only. A sample then
takes about 66 s of CPU, against 5 s before the nonlinear terms, and a
nominal run about 130 s (the model testbench at ss_cold, sample 1 and
nominal).

The nonlinear parameters at each corner with nominal devices
(``make model-iip3``):

==========  ========  ========  ========  ========
Corner      c2 (/V)   c3 (/V2)  k2 (/V)   k3 (/V2)
==========  ========  ========  ========  ========
tt          -1.49     3.50      0.527     -0.851
ss_cold     -1.80     3.86      0.499     -0.769
ff_cold     -1.46     4.84      0.430     -0.731
ff_hot      -0.61     2.91      0.648     -1.19
ss_hot_low  -1.16     3.75      0.658     -1.06
==========  ========  ========  ========  ========

``make model-iip3`` runs the model testbench and the two-tone testbench at
every corner with nominal devices, three at a time, and prints the model's
IIP3 at 1.5 GHz (tones at 1.45 and 1.55 GHz, the larger IM3 product, judged
as the twotone testbench judges it) beside the transistors'. It exits with
status 1 when a corner is more than 2 dB apart, and takes about 6 minutes.
The table of 2026-12-24 at commit af73720 (``make model-iip3``, model
against extracted):

==========  ============  ==================  ==========
Corner      Model (dBm)   Transistors (dBm)   Difference
==========  ============  ==================  ==========
tt          -13.71        -10.93              -2.78 dB
ss_cold     -14.90        -12.21              -2.69 dB
ff_cold     -15.35        -12.94              -2.41 dB
ff_hot      -12.33        -11.33              -1.00 dB
ss_hot_low  -11.54        -9.81               -1.73 dB
==========  ============  ==================  ==========

On the circuit of the real part (``make model-iip3`` of 2026-12-24 at commit
0faf60c, the circuit of b6c73e8), with the nonlinear parameters that the
same run fitted:

==========  ============  ==================  ==========  =====  =====  =====  ======
Corner      Model (dBm)   Transistors (dBm)   Difference  c2     c3     k2     k3
==========  ============  ==================  ==========  =====  =====  =====  ======
tt          -13.36        -8.99               -4.37 dB    -1.73  3.54   0.589  -1.01
ss_cold     -14.63        -10.06              -4.57 dB    -2.08  3.88   0.538  -0.917
ff_cold     -15.20        -11.17              -4.03 dB    -1.72  5.05   0.467  -0.877
ff_hot      -11.42        -10.02              -1.40 dB    -0.836 2.39   0.681  -1.18
ss_hot_low  -11.34        -8.97               -2.37 dB    -1.38  3.78   0.769  -1.25
==========  ============  ==================  ==========  =====  =====  =====  ======

The transistors gained 1 to 2 dB from the redrawn gate net of M3 (gc3 and g3
short and shielded) and the wider M2, which the model's block testbenches do
not see in its mixing path, so the gap grew. In both runs the model is
pessimistic at every corner and outside 2 dB at tt and both cold corners, though it puts the cold corners lowest, as the transistors do.
Its linear forms hold only near the fit band, and the second-order products
are returned at the beat and near 3 GHz. There the model's loop gain A beta
is 1.53 at 100 MHz and 0.36 at 3 GHz, against 0.27 and 0.15 from the block
responses (trial, tt). So the model suppresses the beat at sense (-72.9 dBV
against -63.7 dBV from the transistors with tones of -40 dBm, trial, tt) and
feeds it back into N1, where c2 mixes it again. With N2's input grounded in
both, the transistors give -9.30 dBm at tt and -10.30 dBm at ss_cold, the
model -11.99 and -13.91 dBm, and the model without c2 -10.50 and -11.97 dBm
(trials). A model that follows the transistors here needs A and the feedback
factor right at 100 MHz and near 3 GHz, which the present forms do not give.

The band sweep of the model's IIP3 runs at every corner with nominal devices,
and its lowest value at tt stays the stretch row. It falls from -8.6 dBm at
0.5 GHz to -15.5 dBm at 2 GHz and is -14.2 dBm at 2.5 GHz
(``make model-iip3``, model).


Noise by element
~~~~~~~~~~~~~~~~

Shares of F - 1 by element at ss_hot_low on the circuit of the real part
(``make noise-shares`` of 2026-12-24 on the circuit of commit b6c73e8,
extracted, nominal devices). Share is the element's part of F - 1 in
percent, and the F - 1 column gives that part itself. Rg3, M4 and N2's bias
resistors are counted under "N2 other".

========  ========  ========  ========  ========
\         Present (working tree) at ss_hot_low
--------  --------------------------------------
\         1.5 GHz             2.5 GHz
--------  ------------------  ------------------
Group        Share     F - 1     Share     F - 1
========  ========  ========  ========  ========
M1            43.2     0.820      29.0     0.666
M2             5.7     0.108      14.5     0.333
M3            11.1     0.210      11.9     0.274
Rx             9.5     0.181       7.3     0.167
Rd3            3.9     0.074       3.3     0.076
N2 other       3.2     0.061       3.1     0.071
Rlg            1.4     0.026       4.1     0.093
R1             7.5     0.142       6.0     0.137
R2             2.3     0.043       2.8     0.063
Rload          0.8     0.016       1.4     0.031
Rso            2.2     0.043       1.2     0.027
Rpd            0.1     0.001       1.3     0.030
Lb             7.3     0.138      12.4     0.285
Ld             0.1     0.002       0.0     0.001
Lg             0.0     0.000       0.0     0.001
Lpk            0.1     0.001       0.2     0.005
Lpd            0.9     0.017       0.4     0.010
bias           0.9     0.017       1.1     0.025
other          0.0     0.000       0.0     0.000
Total        100.0     1.898     100.0     2.294
NF (dB)                 4.62                5.18
========  ========  ========  ========  ========

From 1.5 to 2.5 GHz F - 1 rises by 0.40, most of it from M2 (+0.23), Lb
(+0.15) and Rlg (+0.07), while M1's part falls. Against the revised core's
2.11 at 2.5 GHz (below), the real surroundings and the retune added 0.19.

The table below is the earlier run of the band-top revision.

Shares of F - 1 by element at ss_hot_low, the locked corner of the highest
noise figure, on the landed core (commit 143eff4) and the revised one
(commit 7ed2ae7), extracted, nominal devices (``make noise-shares``). Share is
the element's part of F - 1 in percent, and the F - 1 column gives that part
itself. Rg3 is counted under "N2 other". ``make noise-shares`` now runs the
working tree alone, at one corner, so it writes only the right-hand half of
this table.

========  ========  ========  ========  ========  ========  ========  ========  ========
\         Landed (143eff4) at ss_hot_low          Present (working tree) at ss_hot_low
--------  --------------------------------------  --------------------------------------
\         1.5 GHz             2.5 GHz             1.5 GHz             2.5 GHz
--------  ------------------  ------------------  ------------------  ------------------
Group        Share     F - 1     Share     F - 1     Share     F - 1     Share     F - 1
========  ========  ========  ========  ========  ========  ========  ========  ========
M1            46.6     0.861      34.8     0.837      43.0     0.748      31.4     0.662
M2             3.7     0.068       9.9     0.238       4.3     0.075      11.3     0.238
M3            12.8     0.236      14.6     0.351      11.3     0.197      13.9     0.292
Rx            10.3     0.189       7.1     0.170      10.4     0.180       7.8     0.165
Rd3            3.7     0.068       2.8     0.068       3.9     0.068       3.2     0.068
N2 other       0.0     0.000       0.0     0.000       4.1     0.071       4.0     0.085
Rlg            3.4     0.064      11.3     0.272       1.7     0.030       5.2     0.110
R1             8.0     0.148       6.8     0.162       7.6     0.132       5.7     0.121
R2             1.9     0.035       1.9     0.045       2.1     0.037       2.5     0.053
Rload          0.6     0.012       1.3     0.031       0.7     0.013       1.5     0.031
Rso            2.3     0.043       0.8     0.020       2.0     0.036       1.0     0.021
Rpd            0.0     0.000       0.3     0.008       0.0     0.000       0.4     0.008
Lb             4.9     0.091       6.8     0.162       7.0     0.122      10.4     0.219
Ld             0.1     0.002       0.1     0.001       0.1     0.002       0.0     0.001
Lg             0.2     0.004       0.4     0.009       0.0     0.001       0.1     0.001
Lpk            0.0     0.001       0.1     0.003       0.0     0.001       0.1     0.003
Lpd            0.5     0.010       0.2     0.006       0.5     0.010       0.3     0.006
bias           0.8     0.014       0.9     0.021       1.0     0.017       1.2     0.024
other          0.0     0.000       0.0     0.000       0.0     0.000       0.0     0.000
Total        100.0     1.846     100.0     2.404     100.0     1.739     100.0     2.107
NF (dB)                 4.54                5.32                4.38                4.92
========  ========  ========  ========  ========  ========  ========  ========  ========

From 1.5 to 2.5 GHz F - 1 rose by 0.56 on the landed core, most of it from
Rlg, M2, M3 and Lb. The revision took F - 1 at 2.5 GHz from 2.40 to 2.11. M1
(-0.18) and Rlg (-0.16) gave most of the drop, M3 another 0.06, while Lb's
larger loss added 0.06 and Rg3 0.09.

Open-loop N1 gain
~~~~~~~~~~~~~~~~~

The magnitude of v(sense)/v(g1) with both loops open, sense loaded by a replica of R2,
Cf and R1 and out by 50 ohm through 100 pF (``make design-runs``, extracted).

========== ======= ======= =======
Corner     0.5 GHz 1.5 GHz 2.5 GHz
========== ======= ======= =======
tt         10.65   4.47    2.49
ss_cold    11.19   4.58    2.55
ff_cold    13.64   5.44    2.99
ff_hot     9.94    4.19    2.32
ss_hot_low 7.33    3.71    2.14
========== ======= ======= =======

The plan asked for at least 8 across the band. A single tank at d1 cannot
hold that across 5 to 1 with the drawn capacitance at d1 (about 0.3 pF of
route, finger and MIM fringe beside the device and Ld's pad), so the loop
gain is near 1 above 1 GHz. The V-V loop with N2 open still crosses 0 dB at
every corner (peak 6.4 dB at tt, ``signoff run``).

Corner sweep
~~~~~~~~~~~~

``make sweep`` runs the sparam, noise and headroom testbenches with nominal
devices at all 16 combinations of process, supply, temperature and passives,
on the extracted core, and ``make sweep-schematic`` does the same on the
schematic. Both write the whole table to ``build/``, with a * on every
figure that misses its limit. S21 at 1.5 GHz must lie within 1 dB of its tt
value, which is 12.89 dB extracted. M3's margin and the room of the
reference's output pfet must be at least 0.1 V, and the highest DC current
density of the resistors at most 100 uA/um. The stack current is in mA. A
combination is named by process, supply and temperature (ss_1v62_m40 is ss,
1.62 V, -40 C). Both runs are of 2026-12-25 on the circuit of commit
d438218, with only documents and plots changed in the tree.

Extracted core (``make sweep``):

================ ======= ===== ====== ======== ========== ========== ========== ====== ========= ======== =========== =========== =========== =========== ================= ========
corner           process vdd_v temp_c passives s21_min_db s21_1g5_db s11_max_db mu_min nf_max_db nf_1g_db m1_margin_v m2_margin_v m3_margin_v iref_room_v res_density_ua_um stack_ma
================ ======= ===== ====== ======== ========== ========== ========== ====== ========= ======== =========== =========== =========== =========== ================= ========
ss_1v62_m40_low  ss      1.62  -40    low      10.26      11.101 *   -12.467    1.117  3.6629    3.0769   0.53724     0.7183      0.85953     0.55576     49.7              5.1261
ss_1v62_m40_high ss      1.62  -40    high     11.371     12.733     -10.533    1.1497 3.5528    2.9088   0.52394     0.66975     0.8495      0.54472     51.155            5.2762
ss_1v62_125_low  ss      1.62  125    low      10.642     11.707 *   -10.911    1.1251 5.1596 *  4.4154   0.4071      0.50396     0.7571      0.39308     87.295            9.0036
ss_1v62_125_high ss      1.62  125    high     11.618     13.186     -8.9287 *  1.1579 5.0802 *  4.2446   0.38259     0.4115      0.74548     0.37322     89.624            9.2439
ss_1v98_m40_low  ss      1.98  -40    low      10.405     11.651 *   -13.792    1.1167 3.6406    3.0531   0.85072     0.73451     0.91304     0.9146      60.797            5.7846
ss_1v98_m40_high ss      1.98  -40    high     11.475     13.115     -14.338    1.1499 3.5233    2.8804   0.83734     0.68145     0.90155     0.90343     57.209            5.9005
ss_1v98_125_low  ss      1.98  125    low      10.922     12.227     -13.956    1.1249 5.0374 *  4.3737   0.71459     0.51906     0.81248     0.75084     94.774            9.775
ss_1v98_125_high ss      1.98  125    high     11.887     13.619     -11.973    1.1583 4.9656    4.1929   0.68937     0.42067     0.79958     0.73065     96.849            9.989
ff_1v62_m40_low  ff      1.62  -40    low      10.861     12.239     -13.883    1.1168 3.5161    2.9012   0.64067     0.64239     0.78719     0.59673     52.58             5.4231
ff_1v62_m40_high ff      1.62  -40    high     11.886     13.699     -15.005    1.1493 3.3974    2.7299   0.62589     0.59298     0.77528     0.58572     53.93             5.5624
ff_1v62_125_low  ff      1.62  125    low      10.27      11.758 *   -12.282    1.1246 4.9394    4.221    0.48984     0.44163     0.68306     0.4247      90.347            9.3184
ff_1v62_125_high ff      1.62  125    high     11.352     13.119     -10.629    1.1557 4.8703    4.0552   0.45942     0.34969     0.66919     0.4049      92.586            9.5494
ff_1v98_m40_low  ff      1.98  -40    low      10.898     12.456     -10.688    1.1165 3.5363    2.9095   0.97284     0.64623     0.83649     0.9556      66.579            6.0263
ff_1v98_m40_high ff      1.98  -40    high     11.906     13.775     -11.108    1.1492 3.4023    2.7261   0.95732     0.59332     0.82363     0.94446     59.449            6.1316
ff_1v98_125_low  ff      1.98  125    low      11.238     12.179     -12.801    1.1244 4.8613    4.1919   0.81545     0.44879     0.73334     0.78253     96.696            9.9733
ff_1v98_125_high ff      1.98  125    high     12.141     13.471     -13.239    1.1558 4.7751    4.0139   0.78328     0.35281     0.71834     0.76241     98.729            10.183
================ ======= ===== ====== ======== ========== ========== ========== ====== ========= ======== =========== =========== =========== =========== ================= ========

S11 misses at ss, 1.62 V, 125 C with high passives (-8.93 dB), the noise
figure at three combinations of ss at 125 C (5.04 to 5.16 dB), and the
gain at 1.5 GHz at four combinations with low passives, most at ss, 1.62 V,
-40 C (1.79 dB below typical). All three stand in ``signoff/pending``. mu is
at least 1.12, M3's margin at least 0.67 V, M1's at least 0.38 V and the
reference's room at least 0.37 V, the last two least at ss, 1.62 V, 125 C
with high passives, and Rload carries at most 98.7 uA/um, at ff, 1.98 V,
125 C, high passives.

Schematic (``make sweep-schematic``):

================ ======= ===== ====== ======== ========== ========== ========== ========= ========= ======== =========== =========== =========== =========== ================= ========
corner           process vdd_v temp_c passives s21_min_db s21_1g5_db s11_max_db mu_min    nf_max_db nf_1g_db m1_margin_v m2_margin_v m3_margin_v iref_room_v res_density_ua_um stack_ma
================ ======= ===== ====== ======== ========== ========== ========== ========= ========= ======== =========== =========== =========== =========== ================= ========
ss_1v62_m40_low  ss      1.62  -40    low      10.491     11.275 *   -14.468    1.117     3.8188    3.1068   0.53707     0.71782     0.8531      0.55606     49.896            5.1462
ss_1v62_m40_high ss      1.62  -40    high     11.511     12.613     -14.835    1.1507    3.7053    2.9328   0.5238      0.66919     0.84273     0.54502     51.321            5.2933
ss_1v62_125_low  ss      1.62  125    low      10.867     11.856     -14.344    1.1253    5.2693 *  4.4451   0.40606     0.50394     0.75092     0.39264     87.404            9.0148
ss_1v62_125_high ss      1.62  125    high     11.754     13.058     -13.58     1.1594    5.1783 *  4.2659   0.38157     0.41154     0.739       0.37279     89.695            9.2511
ss_1v98_m40_low  ss      1.98  -40    low      10.609     11.439 *   -14.389    0.82079 * 3.7944    3.0931   0.85059     0.73419     0.90637     0.91489     61.215            5.7987
ss_1v98_m40_high ss      1.98  -40    high     11.602     12.693     -16.866    0.48852 * 3.673     2.9109   0.83723     0.6811      0.89449     0.90372     57.322            5.9122
ss_1v98_125_low  ss      1.98  125    low      11.119     12.064     -15.997    1.125     5.2185 *  4.4142   0.71353     0.51925     0.80596     0.75037     94.826            9.7804
ss_1v98_125_high ss      1.98  125    high     12.009     13.225     -15.786    0.8544 *  5.1147 *  4.2217   0.68833     0.42094     0.79271     0.73019     96.871            9.9913
ff_1v62_m40_low  ff      1.62  -40    low      11.042     11.969     -12.281    1.0509    3.6687    2.9462   0.63837     0.64459     0.79477     0.59426     52.202            5.3841
ff_1v62_m40_high ff      1.62  -40    high     11.995     13.238     -15.895    0.7953 *  3.5459    2.766    0.6236      0.59549     0.7829      0.58326     53.56             5.5242
ff_1v62_125_low  ff      1.62  125    low      11.211     12.111     -13.767    1.1249    5.0709 *  4.2545   0.48624     0.44417     0.6897      0.42151     89.882            9.2705
ff_1v62_125_high ff      1.62  125    high     12.034     13.259     -13.417    1.1577    4.9826    4.0791   0.45586     0.35267     0.67595     0.40172     92.124            9.5017
ff_1v98_m40_low  ff      1.98  -40    low      11.047     11.952     -8.87 *    0.24918 * 3.6878    2.9613   0.97057     0.64868     0.84485     0.95312     66.042            5.9786
ff_1v98_m40_high ff      1.98  -40    high     11.997     13.166     -11.275    0.15683 * 3.5488    2.7662   0.95505     0.5961      0.83198     0.94198     59.008            6.0861
ff_1v98_125_low  ff      1.98  125    low      11.415     12.276     -14.48     1.1247    5.0402 *  4.2352   0.81182     0.45155     0.74062     0.7793      96.169            9.9189
ff_1v98_125_high ff      1.98  125    high     12.245     13.395     -14.787    1.1579    4.9369    4.0448   0.77967     0.35604     0.7257      0.75919     98.216            10.13
================ ======= ===== ====== ======== ========== ========== ========== ========= ========= ======== =========== =========== =========== =========== ================= ========

The schematic lacks the core's drawn capacitance, for which the circuit is
tuned, so its mu is below 1 at 6 of the 16 combinations (see the open item
above).


Gate resistance
~~~~~~~~~~~~~~~

M1's 64 fingers of 6 um at L 0.18 um, with poly at 48 ohm per square, give
2.1 ohm when contacted at both ends, as the layout does, and 8.3 ohm at one
end. ``make gate-noise`` puts that resistance in series with M1's gate in a
copy of the input stage and runs the noise testbench at ss_hot_low and at
ss, 1.62 V, 125 C with high passives (schematic, nominal devices, run of
2026-12-24 on the circuit of commit b6c73e8).

============ ========= ==================  ==================
Contact      Rgate     NF, max ss_hot_low  NF, max ss, 1.62 V,
                                           125 C, high
============ ========= ==================  ==================
none         0         5.11 dB             5.00 dB
both ends    2.08 ohm  5.22 dB             5.10 dB
one end      8.33 ohm  5.52 dB             5.42 dB
============ ========= ==================  ==================

Contacting the gates at both ends costs 0.11 dB, and one end would cost
0.41 dB. Neither the kit's nfet_01v8 cards nor the extraction carry gate
resistance, so the extracted figures leave it out. On the extracted core,
133 ohm on every finger (the same resistance, both ends contacted) takes the
noise figure at ss_hot_low from 5.18 to 5.35 dB (trial).

Stability
~~~~~~~~~

``make stability-plot`` writes ``doc/elkloop_mu_ff_cold.png``, mu with S11,
S21 and S22 from 10 MHz to 10 GHz at ff_cold, the locked corner of lowest mu
(extracted, nominal devices).

.. image:: elkloop_mu_ff_cold.png

The lowest mu is 1.15 at 10 MHz below the band, 1.29 near 0.5 GHz in the
band and 1.20 near 3 GHz above it (nominal devices, ``make stability-plot``
of 2026-12-25 on the circuit of commit d438218). Over the five corners with
16 mismatch samples the lowest is 1.09, and over 800 samples at ff_cold
1.05 (``signoff run`` of commit d438218). Each minimum has its own
cause:

- Near 10 MHz the load's 100 pF coupling leaves S22 near -1.5 dB while the
  pin network still matches the input.
- Near 200 MHz N1 changes from its inverting cascode path through Ld to its
  non-inverting path through C1 and Lg, and N2's current turns partly
  regenerative at the pin. Cf and C2 keep the V-V loop closed and M2's
  source grounded there, and Rpd with Lpd loads the pin.
- At the top of the band the loops hold S22 near -3.4 dB behind Rso.
- Near 3 GHz the Lg branch resonates with the capacitance at d1, and Lb with
  M1's gate lifts the N2 loop. Rlg damps the first and Rg3 rolls off the
  second.

Operating point
~~~~~~~~~~~~~~~

Vds - Vdsat of M1 and M2, and the stack current (``make design-runs``,
extracted). The headroom testbench reads Vdsat from a replica of each
transistor biased at its terminal voltages, because the extracted core
renumbers its devices.

========== ====== ====== ========
Corner     M1 (V) M2 (V) Stack
========== ====== ====== ========
tt         0.645  0.513  7.19 mA
ss_cold    0.815  0.634  5.64 mA
ff_cold    0.940  0.552  5.69 mA
ff_hot     0.401  0.263  9.53 mA
ss_hot_low 0.348  0.429  9.31 mA
========== ====== ====== ========

The rows ``m1_headroom`` (at least 0.2 V at ss_cold, ff_hot and ss_hot_low)
and ``m2_headroom`` (at least 0.1 V at ff_hot and ss_hot_low) judge the same
testbench in ``signoff run``. The stack current follows the PTAT reference,
which is why it is highest hot.

Startup from a DC-short source
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The startup testbench with the 50 ohm source replaced by 1 uH to ground
(``make design-runs``, tt, extracted): the supply current settles within 1 %
of the .op at full supply in 1.08 us, the output rings 0.03 nV peak to peak
over the last 100 ns, g1 ends at 0.874 V, equal to its .op, and the pin ends
at 0 V.
