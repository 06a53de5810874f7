elkloop datasheet
=================

elkloop is a low-noise amplifier for 0.5 to 2.5 GHz in SKY130. It gives you a
50 ohm input match and at least 10 dB of gain from a 1.8 V supply, for the
front end of a multi-band receiver. Two feedback loops set its behaviour. The
V-V loop (R2 and R1 around the two-stage amplifier N1) sets the gain, and the
V-I loop (the transconductor N2) returns a current to the input that sets
the input resistance from that gain. The core is drawn in Magic, and unless a
figure says otherwise it comes from the core's extracted netlist
(capacitance only).

Ports
-----

You instantiate ``lna`` from ``spice/lna.spice``. It holds the drawn core
``lna_core``, the five inductors and the estimated loads of the nets that
leave the core.

=====  ==========  ==============================================================
Port   Direction   Use
=====  ==========  ==============================================================
in     input       RF input, 50 ohm. It carries no DC and may be driven by a
                   source that is a DC short.
out    output      RF output, behind Rso. It sits near VDD - I Rload, so you must
                   couple the load through a capacitor (the testbenches use
                   100 pF).
iref   input       Bias reference current from VDD.
vdd    supply      1.8 V nominal.
vss    supply      Ground.
=====  ==========  ==============================================================

``lna_open`` has the same ports plus sense, fbv and fbn. Both loops sense M2's
drain at sense, ahead of Rso. fbv is the input of the V-V loop and fbn that
of N2, and ``lna`` ties both to sense. Use ``lna_open`` only to open the loops.

Operating conditions
--------------------

======================  ======================================================
Condition               Range
======================  ======================================================
VDD                     1.62 to 1.98 V
Temperature             -40 to 125 C
Reference current       200 uA at 27 C, proportional to absolute temperature,
                        ramping with VDD
Source                  50 ohm
Load                    50 ohm through at least 100 pF
======================  ======================================================

The stack current is about 36 times the reference (7.2 mA at tt).

Bias reference
--------------

The LNA needs a reference current proportional to absolute temperature,
200 uA at 27 C. Its slope holds the input match at both ends of the
temperature range, because N1's gain falls as the devices heat up and the
PTAT current restores it. If you feed a constant 200 uA instead, the match
and the gain move as the table shows (tt process, 1.8 V, extracted core,
nominal devices, from trials of the sparam testbench described in the design
notes).

===========  ================  =============  ======================  ==============
Temperature  Reference         S11, highest   S21, lowest (1.5 GHz)   Supply current
===========  ================  =============  ======================  ==============
-40 C        PTAT, 155 uA      -14.1 dB       12.3 dB (13.5 dB)       6.5 mA
-40 C        constant, 200 uA  -11.2 dB       12.4 dB (13.9 dB)       8.3 mA
27 C         either, 200 uA    -13.6 dB       12.2 dB (13.3 dB)       8.3 mA
125 C        PTAT, 265 uA      -12.8 dB       12.2 dB (13.1 dB)       10.8 mA
125 C        constant, 200 uA  -10.5 dB       10.8 dB (12.4 dB)       8.2 mA
===========  ================  =============  ======================  ==============

With a constant reference the LNA still meets S11 and S21 at tt, but with
little margin when hot, and the corner figures of the next section assume
the PTAT reference.

Performance
-----------

The transistor figures are from ``signoff run signoff/elkloop.toml`` of
2026-12-23 at commit 7ed2ae7 on the extracted core. Typical is tt (1.8 V,
27 C) with nominal devices, or the range of the 16 mismatch samples at tt
where the row runs with mismatch only. The range is over the five locked
corners tt, ss_cold, ff_cold, ff_hot and ss_hot_low, each with 16 mismatch
samples. The model figures come from the same run's model testbench.

==============================  ===================  ===================  ==========================  =========
Parameter                       Typical              Range                Limit                       View
==============================  ===================  ===================  ==========================  =========
S21, 0.5 to 2.5 GHz, lowest     12.2 dB              11.1 dB              at least 10 dB              extracted
S21 at 1.5 GHz                  13.3 dB              11.9 to 14.0 dB      within 1 dB of typical      extracted
                                                                          (missed, 1.4 dB below)
S11, 0.5 to 2.5 GHz, highest    -13.6 dB             -10.8 dB             at most -10 dB              extracted
Noise figure, band, highest     3.76 to 3.82 dB      4.95 dB              at most 5 dB                extracted
Noise figure at 1 GHz           3.3 dB                                    3.5 dB (stretch)            extracted
IIP3, tones 1.45 and 1.55 GHz   -10.7 to -10.9 dBm   -13.6 to -9.1 dBm    at least -12 dBm (missed)   extracted
IIP3 across the band, lowest    -16.5 dBm                                 -8 dBm (stretch, missed)    model
Supply power                    14.2 to 15.4 mW                           at most 16 mW               extracted
Start-up settling               1.1 us               1.4 us               at most 10 us               extracted
Rollett mu, 10 MHz to 10 GHz    1.18                 1.16                 above 1                     extracted
Loop phase margin               96 deg               85 deg               at least 45 deg             extracted
Loop gain margin                9.3 dB               7.4 dB               at least 6 dB               extracted
Model S21 error at 1.5 GHz      0.31 to 0.34 dB      0.38 dB              at most 0.5 dB              model
==============================  ===================  ===================  ==========================  =========

The loop margins are read with a schematic replica of R2, Cf and R1 loading
sense while the V-V loop is open, and the model's block testbenches load
sense the same way.

S-parameters from 10 MHz to 10 GHz at the five corners with nominal devices:

.. image:: elkloop_sparam.png

Rollett mu at the five corners:

.. image:: elkloop_mu.png

Noise figure across the band, the highest of the 16 samples at each corner:

.. image:: elkloop_noise.png

The model against the extracted transistors at tt, and the model's IIP3
across the band:

.. image:: elkloop_model.png

The plots are written by ``make datasheet-plots`` from the data of the last
``make signoff``. ``make typical`` writes the Touchstone file
``build/typical/elkloop_tt.s2p`` from a run at tt.

Inductors
---------

The inductors are outside the drawn core and are modelled by ``ind_q10``, with
a Q of 10 from 0.5 to 2.5 GHz. Their pads and terminals are estimated in
``spice/lna.spice``.

=====  ======  ===============================  ==============================
Name   Value   Place                            Realisation
=====  ======  ===============================  ==============================
Lb     4 nH    pin to Cin                       on-chip spiral
Lpk    2 nH    VDD to Rload (shunt peaking)     on-chip spiral
Lg     16 nH   C1 to M2's gate                  large spiral, low self-resonance
Ld     50 nH   M1's drain to M2's source        off-chip, through two pads
Lpd    75 nH   Rpd to ground at the pin         off-chip, through one pad
=====  ======  ===============================  ==============================

Layout
------

The drawn core measures 777 x 498 um (387,032 um2). It holds every transistor,
resistor and MIM capacitor, and no inductor. M5's two fingers sit among M1's
64 in one diffusion row and one guard ring (16, M5, 32, M5 and 16 fingers),
each on a diffusion of its own, with dummy fingers at both ends, so the mirror
ratio holds. The picture is written by ``make layout-png``.

.. image:: lna_core_layout.png

Views
-----

=================================  ===============================================
View                               Where
=================================  ===============================================
Leaf schematics (xschem)           ``xschem/``: lna_input, lna_stage2,
                                   lna_feedback, lna_n2, lna_bias
SPICE                              ``spice/lna_core.spice``, ``spice/lna.spice``,
                                   ``spice/ind_q10.spice``
Layout                             ``make layout`` writes
                                   ``build/layout/lna_core.gds``
Extracted netlist                  ``signoff extract signoff/lna_core.toml
                                   lna_core`` after ``make layout``
Verilog-A model                    ``model/lna.va``, compiled by ``make model``
                                   into ``build/model/lna.osdi``
Touchstone file                    ``make typical`` writes
                                   ``build/typical/elkloop_tt.s2p``
=================================  ===============================================

The model is a two-port with ports in, out and vss. Its parameters come from
block testbenches of N1, the feedback network and N2 on the extracted core, so
take them for your corner from ``model_parameters.txt`` in the model
testbench's folder. For example, at tt:

.. code-block:: text

   signoff sim signoff/elkloop.toml model --corner tt --samples 0
   cat build/signoff/elkloop.sim.model/spec/model/tt/model_parameters.txt

Then load ``build/model/lna.osdi`` with ``pre_osdi`` in a ``.control`` block
and write a ``.model NAME elkloop_lna`` line with those values. The model is
continuous-time, with white noise sources at their 1 GHz density. Its
second- and third-order terms are fitted at every corner, but its IIP3 at
1.5 GHz reads 1.0 to 2.8 dB below the transistors' (``make model-iip3``,
nominal devices, see the design notes), so treat it as pessimistic. At tt it
follows S21 within about 0.4 dB from 1 to 2 GHz and 1.1 dB at 2.5 GHz, and
S11 more loosely at the band edges.

Changes from the published design
---------------------------------

The design follows the published conference paper on a low-noise amplifier
for UWB and broadband use with active dual-loop negative feedback (2 to
7 GHz, 0.13 um CMOS, 1.2 V), sections II and III, with these changes.

==================================  ==================================================
Change                              Reason
==================================  ==================================================
Band 0.5 to 2.5 GHz                 SKY130's nfet_01v8 is slower than the published
                                    0.13 um device.
1.8 V supply                        The current-reuse stack needs the headroom. M2's
                                    gate sits at VDD, and its Vds is Vgs2 less the
                                    drop on Rload and Lpk, lowest at ff_hot.
Stack current 7.2 mA, not 3.2 mA    M1 was doubled to 64 fingers and R1 lowered to
                                    4.6 ohm for the noise figure and the gain at the
                                    hot corners. The power is near 15 mW against
                                    about 8 mW in the original budget.
Rso between sense and out           Both loops pull the output impedance near
                                    4 ohm, and mu fell below 1 in the band.
Rpd and Lpd at the pin              Below the band N2 made the input conductance
                                    negative.
Rlg across Lg                       Damps the Lg resonance above the band, where both
                                    loops oscillated.
Rg3 at M3's gate                    Rolls off the N2 loop above the band. Without it
                                    the loop had 4.6 dB of gain margin at ff_cold.
Cf 60 pF, C2 120 pF                 Keep the V-V loop closed and M2's source grounded
                                    down to 50 MHz, for mu below the band.
Ccomp 0.25 pF                       Lifts N2 at the top of the band for the match
                                    when hot. It is a MIM, and 0.4 pF took mu below 1
                                    at the high capacitor corner.
Plain shunt peaking                 Lpk in place of the bridged T-coil, as the
                                    specification asks.
Mirror with a replica of M2         Holds the stack current against the supply.
==================================  ==================================================

Limitations
-----------

IIP3 falls to -13.6 dBm at ss_cold and -13.4 dBm at ff_cold, below the
specification's -12 dBm, and the model's IIP3 falls below -8 dBm above about
0.8 GHz. S21 at 1.5 GHz spreads from 1.4 dB below to 0.7 dB above its typical
value over the corners, against 1 dB, and the corner sweep on the extracted
core (``make sweep``) shows the same miss at three combinations with low
passives. All of them are listed in ``signoff/pending`` with their analysis.
S21 rises by about 2 dB from 0.5 to 2.5 GHz at typical.

The noise figure meets 5 dB with 0.05 dB to spare at ss_hot_low. Neither
the kit's device cards nor the extraction carry M1's gate resistance, which
would add about 0.1 dB there.

Simulate the extracted core rather than the leaf schematics. The circuit is
tuned with the core's drawn capacitance, and without it the schematic gives
mu below 1 near 4 GHz at most corners.

The specification asks for no logic, so you get no logic testbench, reset
test or OpenROAD flow.
