elkloop design notes
====================

These notes keep each design failure met while the LNA was built, with its
cause and its fix, followed by the design runs that sign-off does not judge.
The core is drawn (``layout/lna_core.tcl``) and every locked row is judged on
its extracted netlist (capacitance only). Figures are marked *extracted*,
*schematic* or *model*.

The figures name their run:

``signoff run``
   ``signoff run signoff/elkloop.toml`` of 2026-12-23 on the extracted core,
   16 mismatch samples at every corner; report in ``build/signoff/elkloop/``.

``signoff sim``
   ``signoff sim signoff/elkloop.toml BENCH --corner CORNER --samples 0``,
   one testbench at one corner with nominal devices, on the extracted core, or
   on the schematic where ``--schematic`` is named.

``model runs``
   ``signoff sim signoff/elkloop.toml model --corner CORNER`` at each of the
   five corners, nominal devices and 16 mismatch samples, on 2026-12-23 at
   commit d26804f. The model testbench's files are in each run's folder.

``make`` targets
   ``make design-runs``, ``make sweep``, ``make sweep-schematic``,
   ``make gate-noise``, ``make bias-loop`` and ``make stability-plot``, each
   run on 2026-12-23 at the committed sources.

``trial``
   A scratch copy of a testbench, run by ngspice with the start-up file that
   signoff writes (``ngbehavior=hsa``), with one value changed. Trials are not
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

The noise figure misses 5 dB at the hot fast corners (open)
   On the extracted core the noise figure at 2.5 GHz is 5.24 dB at ff_hot and
   5.15 dB at ff_hot_low (``signoff run``), and the gate resistance of M1
   adds about 0.11 dB (``make gate-noise``, schematic). At 125 C every
   resistor and channel makes 1.37 times its noise at 290 K, which alone
   takes the 4.1 dB of tt to about 5.1 dB. At 2.5 GHz N1's open-loop gain is
   only 2.3 to 2.9 (``make design-runs``, extracted), so Rlg, M2 and Lb's loss
   add to M1's own noise. Three attempts are recorded above: the revision on
   the schematic (4.74 dB, which the extraction took to 6.4 dB), the layout
   rework (6.0 to 5.5 dB, trial) and the retune on the extracted netlist
   (5.24 dB). The row stays in ``signoff/pending``.

IIP3 misses -12 dBm at ss_cold (open)
   On the extracted core IIP3 is -13.8 dBm at ss_cold and -7.8 to -10.2 dBm at
   the other corners (``signoff run``). The upper IM3 product is 6 dB above
   the lower one there. Trials at ss_cold on the extracted netlist gave
   -12.5 dBm with Lb at 2.5 nH (S11 then -9.1 dB at ss_cold), -13.3 dBm with
   Ccomp at 0.3 pF, -13.3 dBm with R1 at 5.3 or 6.4 ohm, -13.3 dBm with M3 at
   128 um and -12.9 dBm with M2 at 240 um. The asymmetry points at the 100 MHz
   beat of the two tones, which falls inside the gain that the low-band
   stability fix keeps down to 50 MHz, but that cause is not confirmed. The
   row stays in ``signoff/pending``.

The schematic alone is not stable
   The circuit is tuned on the extracted core. Without the core's drawn
   capacitance, the schematic gives mu of -0.20 at ff_cold near 4 GHz
   (``signoff sim --schematic``), because the larger Ccomp then lifts N2 above
   the band. Simulate the extracted core, which ``make layout`` and
   ``signoff extract`` write, rather than the leaves.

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

Design runs
-----------

The model
~~~~~~~~~

``model/lna.va`` has an input branch (re, le, ce) driven by the error
voltage v(in) - beta v(sense), a core gain a0 / (1 + s / (q w0) + s^2 / w0^2)
on the voltage of ce, an impedance rs parallel cs at sense, rso to the pin,
a pin network rsh parallel csh, N2's gm0 (1 + s / wz) / (1 + s / wp), a
feedback factor beta0 (1 + s / wz) / (1 + s / wp), a cubic term c3 on the
open-circuit voltage at sense, and white noise sources vn and in at the
input. ``elkloop/model.py`` fits each form to its block response from 1.0 to
2.0 GHz. Its parameters at tt with nominal devices (model runs):

==========  =====================================  =================================
Parameter   Value                                  From
==========  =====================================  =================================
re, le, ce  71.3 ohm, 1.17 nH, 2.99 pF             N1 and feedback testbenches
a0, f0, q   16.5, 3.40 GHz, 0.88                   N1 testbench
beta0       0.129, zero at 22.8 GHz                feedback testbench
rs, cs      17.4 ohm, 0.25 pF                      N2 testbench (current into sense)
rsh, csh    697 ohm, 1.07 pF                       all three
gm0         3.34 mS, zero 1.90 GHz, pole 3.09 GHz  N2 testbench
rso         10.7 ohm                               N1 testbench (current into out)
c3          2.92 per square volt                   two tones of 2 and 4 mV on N1
vn, in      0.69 nV and 11.5 pA per root Hz        N1 noise testbench at 1 GHz
==========  =====================================  =================================

S21 at 1.5 GHz of the model and the extracted transistors differ by 0.13 to
0.17 dB at tt, 0.11 to 0.14 dB at ss_cold, 0.14 to 0.17 dB at ff_cold, 0.15
to 0.18 dB at ff_hot and 0.19 to 0.23 dB at ff_hot_low over the 16 samples
(model runs), against 0.5 dB. The model is about 0.15 dB high everywhere,
which is the fit's error at 1.5 GHz. The model's noise figure at 1 GHz at tt
is 3.03 dB against 3.32 dB from the transistors' noise testbench (model runs),
within the 0.5 dB aimed at. The model takes vn and in as uncorrelated, and
its densities are those at 1 GHz.

The model's IIP3 falls from -5.7 dBm at 0.5 GHz to -16.2 dBm at 2.5 GHz and
is -9.4 dBm at 1.5 GHz, where the transistors give -9.9 to -10.2 dBm over
the 16 samples at tt (model runs, two-tone testbench in ``signoff run``).
Only the output cubic term is modelled, and its suppression follows the
loop gain, which falls with A above the band's middle.


Open-loop N1 gain
~~~~~~~~~~~~~~~~~

The magnitude of v(sense)/v(g1) with both loops open, sense loaded by a replica of R2,
Cf and R1 and out by 50 ohm through 100 pF (``make design-runs``, extracted).

========== ======= ======= =======
Corner     0.5 GHz 1.5 GHz 2.5 GHz
========== ======= ======= =======
tt         11.06   4.89    2.65
ss_cold    11.65   5.07    2.73
ff_cold    11.01   5.23    2.87
ff_hot     10.36   4.66    2.49
ff_hot_low 8.35    4.13    2.28
========== ======= ======= =======

The plan asked for at least 8 across the band. A single tank at d1 cannot
hold that across 5 to 1 with the drawn capacitance at d1 (about 0.3 pF of
route, finger and MIM fringe beside the device and Ld's pad), so the loop
gain is near 1 above 1 GHz. The V-V loop with N2 open still crosses 0 dB at
every corner (peak 6.5 dB at tt, ``signoff run``).

Corner sweep
~~~~~~~~~~~~

``make sweep`` runs the sparam, noise and headroom testbenches with nominal
devices at all 16 combinations of process, supply, temperature and passives,
on the extracted core, and ``make sweep-schematic`` does the same on the
schematic. Both write the whole table to ``build/``, with a * on every
figure that misses its limit. S21 at 1.5 GHz must lie within 1 dB of its tt
value, which is 12.55 dB extracted and 11.94 dB on the schematic. The stack
current is in mA. A combination is named by process, supply and temperature
(ss_1v62_m40 is ss, 1.62 V, -40 C).

Extracted core (``make sweep``):

================ ======== ======= ======== ========= ========= ======== ======= ======= ======
Combination      Passives S21 min S21 1.5G S11 max   mu min    NF max   M1 (V)  M2 (V)  Stack
================ ======== ======= ======== ========= ========= ======== ======= ======= ======
ss_1v62_m40_low  low      11.124  11.696   -10.301   1.1555    3.5353   0.49721 0.67044 5.4769
ss_1v62_m40_high high     11.924  12.74    -11.607   1.1896    3.5534   0.48346 0.60505 5.5926
ss_1v62_125_low  low      10.843  11.404 * -10.043   1.1616    5.3195 * 0.34782 0.42854 9.3084
ss_1v62_125_high high     11.572  12.268   -11.039   1.1928    5.4103 * 0.32232 0.31234 9.485
ss_1v98_m40_low  low      11.285  11.898   -11.202   1.1555    3.4442   0.82859 0.69922 5.521
ss_1v98_m40_high high     12.07   12.878   -12.809   1.1895    3.4574   0.81453 0.63369 5.6356
ss_1v98_125_low  low      11.313  11.909   -11.547   1.1618    5.1442 * 0.67594 0.45979 9.3989
ss_1v98_125_high high     12.037  12.721   -12.226   1.1932    5.2146 * 0.64988 0.34275 9.5809
ff_1v62_m40_low  low      11.34   12.064   -11.866   1.1548    3.2562   0.60986 0.60179 5.5142
ff_1v62_m40_high high     12.162  12.879   -10.509   0.82937 * 3.2747   0.59389 0.53774 5.6299
ff_1v62_125_low  low      11.281  11.667   -10.676   1.1603    5.1118 * 0.43374 0.37627 9.3583
ff_1v62_125_high high     12.029  12.599   -10.736   1.1894    5.2103 * 0.40127 0.26328 9.5314
ff_1v98_m40_low  low      11.377  12.062   -11.565   1.1546    3.1888   0.95638 0.61621 5.5756
ff_1v98_m40_high high     12.191  12.794   -8.9078 * 0.54401 * 3.1997   0.93963 0.55245 5.6885
ff_1v98_125_low  low      11.542  11.923   -12.323   1.1603    4.9553   0.77591 0.39601 9.4662
ff_1v98_125_high high     12.302  12.787   -11.717   1.1888    5.0261 * 0.74196 0.2831  9.6426
================ ======== ======= ======== ========= ========= ======== ======= ======= ======

The misses are the noise figure above 5 dB at every hot combination but one
(up to 5.41 dB at ss, 1.62 V, 125 C, high), which the pending noise row
covers, and three that no locked corner holds. At ff, -40 C with high
passives the high capacitor corner pulls the Lg and input resonances into
the top of the band, where S21 peaks near 17.6 dB, and mu falls to 0.54 at
1.98 V (0.83 at 1.62 V) near 2.9 GHz with S11 at -8.9 dB. At ss, 1.62 V,
125 C with low passives S21 at 1.5 GHz lies 1.15 dB below typical. A trial
with Ccomp at 0.3 pF and Rlg at 64 ohm held mu at 1.19 at the first of these,
but took S11 at ff_hot to -9.2 dB and the spread at ff_hot_low to 1.03 dB.
These misses stand in ``signoff/pending``.

Schematic (``make sweep-schematic``):

================ ======== ======= ======== ========= =========== ====== ======= ======= ======
Combination      Passives S21 min S21 1.5G S11 max   mu min      NF max M1 (V)  M2 (V)  Stack
================ ======== ======= ======== ========= =========== ====== ======= ======= ======
ss_1v62_m40_low  low      11.177  11.344   -14.639   0.72455 *   3.2086 0.49574 0.66933 5.5203
ss_1v62_m40_high high     11.956  11.966   -13.291   0.18346 *   3.1007 0.48203 0.60364 5.6317
ss_1v62_125_low  low      10.899  11.063   -13.996   0.67739 *   4.6731 0.34502 0.42795 9.3461
ss_1v62_125_high high     11.574  11.575   -12.198   0.27302 *   4.5592 0.31954 0.31159 9.5174
ss_1v98_m40_low  low      11.328  11.495   -14.811   0.4813 *    3.1885 0.82711 0.69811 5.5647
ss_1v98_m40_high high     12.07   12.078   -13.579   0.016039 *  3.08   0.81308 0.63228 5.6749
ss_1v98_125_low  low      11.355  11.479   -14.497   0.37545 *   4.5952 0.67312 0.45918 9.4379
ss_1v98_125_high high     11.947  11.948   -12.903   0.010473 *  4.4756 0.64708 0.34195 9.6147
ff_1v62_m40_low  low      11.358  11.52    -12.704   -0.069652 * 3.1304 0.60795 0.60508 5.4542
ff_1v62_m40_high high     12.103  12.111   -10.887   -0.353 *    3.0024 0.59196 0.54157 5.5728
ff_1v62_125_low  low      11.334  11.482   -13.361   1.1607      4.5288 0.43027 0.38001 9.2941
ff_1v62_125_high high     12.051  12.055   -11.713   0.60815 *   4.4136 0.3978  0.26765 9.4699
ff_1v98_m40_low  low      11.383  11.496   -11.255   -0.23127 *  3.129  0.95451 0.61955 5.5141
ff_1v98_m40_high high     12.044  12.045   -9.6427 * -0.49661 *  2.9968 0.93775 0.55633 5.6301
ff_1v98_125_low  low      11.577  11.649   -13.497   0.63861 *   4.4602 0.77245 0.39982 9.4004
ff_1v98_125_high high     12.177  12.177   -12.204   0.20069 *   4.335  0.7385  0.28756 9.5798
================ ======== ======= ======== ========= =========== ====== ======= ======= ======

The schematic lacks the core's drawn capacitance, for which the circuit is
tuned, so its mu is below 1 at most combinations. Its noise figure stays
below 4.7 dB, 0.6 to 0.7 dB below the extracted core.


Gate resistance
~~~~~~~~~~~~~~~

M1's 64 fingers of 6 um at L 0.18 um, with poly at 48 ohm per square, give
2.1 ohm when contacted at both ends, as the layout does, and 8.3 ohm at one
end. ``make gate-noise`` puts that resistance in series with M1's gate in a
copy of the input stage and runs the noise testbench at ff_hot_low
(schematic, nominal devices).

============ ========= ========= =========
Contact      Rgate     NF, max   NF, 1 GHz
============ ========= ========= =========
none         0         4.53 dB   4.18 dB
both ends    2.08 ohm  4.64 dB   4.30 dB
one end      8.33 ohm  4.96 dB   4.63 dB
============ ========= ========= =========

Contacting the gates at both ends costs 0.11 dB, and one end would cost
0.43 dB. The schematic reads 0.6 dB below the extracted core at this corner,
so the extracted figure with the gate resistance is near 5.2 dB, which the
pending noise row already misses.

Stability
~~~~~~~~~

``make stability-plot`` writes ``doc/elkloop_mu_ff_cold.png``, mu with S11,
S21 and S22 from 10 MHz to 10 GHz at ff_cold, the locked corner of lowest mu
(extracted, nominal devices).

.. image:: elkloop_mu_ff_cold.png

The lowest mu is 1.15 at 10 MHz below the band, 1.38 at 0.5 GHz in the band
and 1.37 at 3.3 GHz above it (nominal devices). Over the five corners with
mismatch the lowest is 1.14 (``signoff run``). Each minimum has its own cause:

- Near 10 MHz the load's 100 pF coupling leaves S22 near -1.5 dB while the
  pin network still matches the input.
- Near 200 MHz N1 changes from its inverting cascode path through Ld to its
  non-inverting path through C1 and Lg, and N2's current turns partly
  regenerative at the pin. Cf and C2 keep the V-V loop closed and M2's
  source grounded there, and Rpd with Lpd loads the pin.
- At the top of the band the loops hold S22 near -4 dB behind Rso.
- Near 3.3 GHz the Lg branch resonates with the capacitance at d1, and Ccomp
  raises N2's transconductance and with it S12. Rlg damps that resonance.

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
ff_cold    0.956  0.616  5.58 mA
ff_hot     0.401  0.263  9.53 mA
ff_hot_low 0.434  0.376  9.36 mA
========== ====== ====== ========

The rows ``m1_headroom`` (at least 0.2 V at ss_cold and ff_hot) and
``m2_headroom`` (at least 0.1 V at ff_hot and ff_hot_low) judge the same
testbench in ``signoff run``. The stack current follows the PTAT reference,
which is why it is highest hot.

Startup from a DC-short source
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The startup testbench with the 50 ohm source replaced by 1 uH to ground
(``make design-runs``, tt, extracted): the supply current settles within 1 %
of the .op at full supply in 1.08 us, the output rings 0.08 nV peak to peak
over the last 100 ns, g1 ends at 0.874 V, equal to its .op, and the pin ends
at 0 V.
