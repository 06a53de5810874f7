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
``lna_core``, the five inductors, the pads and the estimated loads of the
nets that leave the core, and the package's ground inductance between the
chip's ground and the board's. Its vss is the board's ground, to which your
source, your load and the off-chip parts return.

=====  ==========  ==============================================================
Port   Direction   Use
=====  ==========  ==============================================================
in     input       RF input, 50 ohm. It carries no DC and may be driven by a
                   source that is a DC short.
out    output      RF output, behind Rso. It sits near VDD - I Rload, so you must
                   couple the load through a capacitor (the testbenches use
                   100 pF).
iref   input       Bias reference current, sourced into the pin by a current
                   source on VDD. The pin sits at 0.85 to 0.90 V.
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
Reference current       400 uA at 27 C, proportional to absolute temperature,
                        ramping with VDD (see Bias reference for its
                        tolerance)
Reference source room   at least 0.1 V of Vsd - |Vdsat| above its saturation
                        with the pin at 0.85 to 0.90 V
Package ground          50 pH from the chip's ground to the board's
Supply connection       VDD on bumps, as the ground. The figures have VDD at
                        the pin, and a bond wire on VDD is not covered.
Source                  50 ohm
Load                    50 ohm through at least 100 pF
======================  ======================================================

The stack current is about 18 times the reference (7.3 mA at tt), and N2
runs at about 0.8 mA from a bias branch of its own fed from VDD (0.87 mA at
ff_cold, 0.63 mA at ff_hot). The testbenches feed the reference through the
output stage of ``spice/reference.spice``, a 160/1 um pfet_01v8 mirror on
VDD, whose room is at least 0.39 V at every corner.

The match is tuned for a package with 50 pH of ground inductance, for
example flip-chip bumps on a laminate with four ground bumps in parallel.
With nominal devices S11 at the worst corner is -9.9 dB at 25 pH, -10.2 dB
at 50 pH and -7.7 dB at 100 pH, while mu stays above 1 up to 200 pH and
falls to 0.52 at 350 pH (trials in the design notes).

Operating points
----------------

With nominal devices (``signoff run`` of 2026-12-25 at commit d438218,
headroom and startup testbenches, extracted core). M3's current is read from
Rx. The margins are Vds - Vdsat, and the reference room is the output
pfet's Vsd - \|Vdsat\|. ss_cold_low (ss, 1.62 V, -40 C) and ff_hot_low (ff,
1.62 V, 125 C) have low resistors and MIM capacitors, and hold the least
gain. ss_cold_lowv (ss, 1.62 V, -40 C) has high passives, and holds the
input match of the cold corners at low supply.

============  ==========  ==========  ========  ========  ========  ==========  ==========  ========
Corner        Stack       M3          V(iref)   M1        M2        M3          Reference   Supply
              current     current               margin    margin    margin      room        power
============  ==========  ==========  ========  ========  ========  ==========  ==========  ========
tt            7.30 mA     0.80 mA     0.87 V    0.68 V    0.57 V    0.80 V      0.68 V      15.38 mW
ss_cold       5.90 mA     0.80 mA     0.89 V    0.84 V    0.68 V    0.90 V      0.90 V      13.96 mW
ff_cold       6.13 mA     0.87 mA     0.85 V    0.96 V    0.59 V    0.82 V      0.94 V      14.57 mW
ff_hot        9.55 mA     0.63 mA     0.89 V    0.46 V    0.35 V    0.67 V      0.40 V      17.38 mW
ss_hot_low    9.00 mA     0.73 mA     0.90 V    0.41 V    0.50 V    0.76 V      0.39 V      16.69 mW
ss_cold_low   5.13 mA     0.73 mA     0.88 V    0.54 V    0.72 V    0.86 V      0.56 V      10.05 mW
ff_hot_low    9.32 mA     0.82 mA     0.87 V    0.49 V    0.44 V    0.68 V      0.42 V      17.33 mW
ss_cold_lowv  5.28 mA     0.56 mA     0.89 V    0.52 V    0.67 V    0.85 V      0.54 V      10.00 mW
============  ==========  ==========  ========  ========  ========  ==========  ==========  ========

The power row holds at tt only. Hot, the PTAT reference raises the stack
current and the power with it.

Bias reference
--------------

The LNA needs a reference current proportional to absolute temperature,
400 uA at 27 C. Its slope holds the input match at both ends of the
temperature range, because N1's gain falls as the devices heat up and the
PTAT current restores it. With a constant 400 uA the LNA misses the gain
when hot and keeps little S11 margin when cold. The measured comparison is
in Reference current under Receiver figures, and the corner figures of the
next section assume the PTAT reference.

At 400 uA the lowest S21 at the low-passive crossings misses 10 dB on a
few mismatch samples (see Limitations), and no other reference value mends
it, because the gain at those crossings needs more current while mu at
ff_cold and the power at tt need less. The power at tt sets the high side.
Over 240 mismatch samples it already exceeds 16 mW at 400 uA, 16.08 mW on
the worst (see Limitations). On the 16 samples of the power row it reaches
15.97 mW at 0.5 % above 400 uA and 16.04 mW at 1 % above, against 15.90 mW
at 400 uA (trials on copies of the startup deck of the worst sample of
``signoff run`` at commit d438218). mu at ff_cold
with nominal devices is 1.149 at 400 uA and 1.021 at 7.5 % above (trials on
that run's sparam deck), and mu over 800 mismatch samples is at least
1.047. The crossings, the other corners and the two-tone, noise, loop and
model testbenches were not run with the reference scaled. The stack
current follows the reference one for one, and nothing in the LNA trims
it, so the tolerance of your reference adds directly to the spread of the
gain, of mu and of the power.

Performance
-----------

The transistor figures are from ``signoff run signoff/elkloop.toml`` of
2026-12-26 at commit 76d5112 (the circuit of d438218) on the extracted
core. Typical is tt (1.8 V, 27 C) with nominal devices, or the range of the
16 mismatch samples at tt where the row runs with mismatch only. The range
is over the five locked corners tt, ss_cold, ff_cold, ff_hot and
ss_hot_low, each with 16 mismatch samples, and over ss_cold_low and
ff_hot_low for the rows that run there without a corner list. More rows
hold the lowest S21 at ss_cold_low and ff_hot_low over 200 samples each, mu
and S21 at 1.5 GHz at ff_cold over 800 samples, the supply power at tt over
240 samples and S11 at ss_cold_lowv over 40 samples. The model figures come
from the same run's model testbench.

==============================  ===================  ===================  ==========================  =========
Parameter                       Typical              Range                Limit                       View
==============================  ===================  ===================  ==========================  =========
S21, 0.5 to 2.5 GHz, lowest     11.5 dB              10.6 dB, and 9.93    at least 10 dB (missed at   extracted
                                                     dB at ss_cold_low    the crossings)
                                                     over 200 samples
S21 at 1.5 GHz                  12.9 dB              11.6 to 13.9 dB      within 1 dB of typical      extracted
                                                                          (missed, 1.29 dB below,
                                                                          and 1.03 dB above over
                                                                          800 samples at ff_cold)
S11, 0.5 to 2.5 GHz, highest    -13.7 to -14.3 dB    -9.9 dB, and -10.1   at most -10 dB (missed at   extracted
                                                     dB at ss_cold_lowv   ff_cold on one sample)
                                                     over 40 samples
Noise figure, band, highest     4.06 to 4.12 dB      5.20 dB              at most 5 dB (missed)       extracted
Noise figure at 1 GHz           3.43 dB                                   3.5 dB (stretch)            extracted
IIP3, tones 1.45 and 1.55 GHz   -9.1 to -9.6 dBm     -11.5 to -9.1 dBm    at least -12 dBm            extracted
IIP3 across the band, lowest    -15.8 dBm                                 -8 dBm (stretch, missed)    model
Supply power                    14.9 to 15.9 mW      16.08 mW over 240    at most 16 mW (missed on    extracted
                                                     samples at tt        2 of 240 samples)
Start-up settling               0.73 us              0.96 us              at most 10 us               extracted
Rollett mu, 10 MHz to 10 GHz    1.14                 1.09, and 1.05 over  above 1                     extracted
                                                     800 samples at
                                                     ff_cold
Loop phase margin               94 deg               79 deg               at least 45 deg             extracted
Loop gain margin                10.0 dB              7.9 dB               at least 6 dB               extracted
M3's Vds - Vdsat                0.80 V               0.67 V               at least 0.1 V              extracted
Reference room                  0.68 V               0.39 V               at least 0.1 V              extracted
Resistor DC density, highest    71 uA/um             93 uA/um (Rload)     at most 100 uA/um           extracted
Model S21 error at 1.5 GHz      0.16 to 0.21 dB      0.24 dB              at most 0.5 dB              model
==============================  ===================  ===================  ==========================  =========

S11 misses at ff_cold on one of its 16 samples (-12.3 to -9.9 dB) and holds
at the other corners, -10.56 dB at ff_hot and -10.13 dB at ss_cold_lowv
(ss, 1.62 V, -40 C, high passives) on their worst samples. The noise figure
misses at ss_hot_low on all of its samples. M1's gate resistance, which the
extraction leaves out, adds about 0.17 dB to the noise figure at ss_hot_low
(5.35 dB nominal, trial on the core of commit b6c73e8). The limitations
below give the reasons.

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
``build/typical/elkloop_tt.s2p`` from a run at tt, with the noise parameters
described under Receiver figures.

Receiver figures
----------------

These figures describe the LNA inside your receiver at tt (1.8 V, 27 C) with
nominal devices and the PTAT reference of the testbenches. Each comes from a
make target that runs its own testbenches through ``signoff sim
benches/receiver/receiver.toml`` on the extracted core, as ``make typical``
does. The target prints a ``run:`` line (target, commit, clean or modified
tree, and the view of the core) and its figures as ``name = value``, and
writes the plot shown into ``doc/`` with the run in its title. The targets
are not part of sign-off, and no row judges them. Every figure below comes
from ``make receiver`` on the circuit of commit d438218, with only
documents and plots changed in the tree, on the extracted core (capacitance
only).

==============================  ================================================
Target                          Figures
==============================  ================================================
``make receiver``               every target below
``make receiver-compression``   input and output 1 dB compression at 1.5 GHz
``make receiver-ports``         S22, S12, gain flatness and group delay
``make receiver-supply``        supply to output at 10 MHz and 1.5 GHz
``make receiver-noise``         noise parameters across the band
``make receiver-reference``     reference current window, and a constant
                                reference against the PTAT one at three
                                temperatures
==============================  ================================================

Compression
~~~~~~~~~~~

A single tone at 1.5 GHz from 50 ohm is stepped from -36 to -15 dBm of
available power, each level in a transient of 100 ns with steps of at most
8 ps. The fundamental at the load is taken by FFT over the last 20 ns (30
periods), and the target fails if it moved by more than 0.02 dB from the
20 ns before. The gain at -36 dBm is the small-signal gain, and the 1 dB
point is interpolated between the levels on either side of it.

=================  ==========  ===========  =========  ==============================
Small-signal gain  Input P1dB  Output P1dB  View       Run
=================  ==========  ===========  =========  ==============================
12.87 dB           -20.5 dBm   -8.6 dBm     extracted  ``make receiver-compression``,
                                                       d438218
=================  ==========  ===========  =========  ==============================

The gain begins to fall well below the 1 dB point, by 0.2 dB at -26 dBm and
0.5 dB at -23 dBm.

.. image:: receiver_compression.png

Output match, isolation, flatness and group delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These come from the sparam testbench over 0.5 to 2.5 GHz (201 points).
Flatness is the highest less the lowest S21 in the band, and the group delay
is taken from the phase of S21, including the testbench's 100 pF output
coupling.

======================  ===================  =========  ==========================
Parameter               Value                View       Run
======================  ===================  =========  ==========================
S22, highest            -3.4 dB              extracted  ``make receiver-ports``,
                                                        d438218
S12, highest            -28.8 dB             extracted  same
S21                     11.51 to 13.33 dB    extracted  same
Flatness                1.82 dB              extracted  same
Mean group delay        261 ps               extracted  same
Group-delay variation   192 ps               extracted  same
======================  ===================  =========  ==========================

The output is not matched. S22 is highest at the bottom of the band and
falls towards the top. If a filter or mixer after the LNA needs a 50 ohm
source, you must allow for S22 near -3.4 dB.

.. image:: receiver_ports.png

Supply to output
~~~~~~~~~~~~~~~~

An AC source of 1 V rides on VDD and on the reference mirror's supply, as on
one shared rail. The input is terminated in 50 ohm and the output drives
50 ohm through 100 pF. The transfer is v(load) over the ripple. Relative to
S21 it is the ripple referred to the input as an incident wave, so a figure
of -24.1 dB means that a 1 mV ripple looks like 62 uV arriving at the input.

=========  ================  ========  ================  =========  ============================
Frequency  Supply to output  S21       Relative to S21   View       Run
=========  ================  ========  ================  =========  ============================
10 MHz     -12.2 dB          -6.4 dB   -5.9 dB           extracted  ``make receiver-supply``,
                                                                    d438218
1.5 GHz    -11.2 dB          12.9 dB   -24.1 dB          extracted  same
=========  ================  ========  ================  =========  ============================

At 10 MHz the LNA has no gain for the signal, so supply ripple there reaches
the output almost as strongly as a signal at the input would. Decouple VDD
below the band accordingly.

.. image:: receiver_supply.png

Noise parameters
~~~~~~~~~~~~~~~~

The noise testbench is run with nine noiseless sources, each a resistor in
series with an inductor or a capacitor. Seven of them fit the noise
parameters (50, 25 and 100 ohm, 50 ohm with 4 nH or 4 pF, 25 ohm with
2.5 nH and 100 ohm with 3 pF), and 35 and 75 ohm check the fit. NFmin,
Gamma_opt (referred to 50 ohm) and Rn are fitted by least squares at each of
41 frequencies. The target fails if the fit misses the direct ``.noise`` run
with the 35 or 75 ohm source at 1.5 GHz by more than 0.1 dB.

=========  =======  ================  ========  ==============  =========
Frequency  NFmin    Gamma_opt         Rn        NF from 50 ohm  View
=========  =======  ================  ========  ==============  =========
0.5 GHz    4.05 dB  0.091 at -30 deg  36.8 ohm  4.09 dB         extracted
1.0 GHz    3.26 dB  0.204 at 81 deg   28.2 ohm  3.43 dB         extracted
1.5 GHz    3.05 dB  0.337 at 113 deg  20.9 ohm  3.51 dB         extracted
2.0 GHz    3.05 dB  0.415 at 137 deg  14.0 ohm  3.73 dB         extracted
2.5 GHz    3.40 dB  0.396 at 159 deg  11.2 ohm  4.02 dB         extracted
=========  =======  ================  ========  ==============  =========

All rows come from ``make receiver-noise`` at d438218. The fit meets its own
seven sources within 0.001 dB, and the check at 1.5 GHz gives:

======  ==========  ============  =========
Source  Direct      From the fit  View
======  ==========  ============  =========
35 ohm  3.460 dB    3.460 dB      extracted
75 ohm  3.884 dB    3.884 dB      extracted
======  ==========  ============  =========

Gamma_opt moves away from 50 ohm towards the top of the band, where a 50 ohm
source costs up to 0.70 dB against NFmin. The noise figure from 50 ohm
agrees with the noise testbench of sign-off (3.43 dB at 1 GHz, and 4.09 dB
at its highest, at 0.5 GHz, in the run of ``make typical`` on the same
circuit).

``make typical`` fits the same noise parameters and writes them after the
S-parameters of ``build/typical/elkloop_tt.s2p`` as a Touchstone 1.0 noise
block (frequency, NFmin in dB, the magnitude and angle of Gamma_opt, and Rn
normalised to 50 ohm), so that RF tools read them. It fails on the same
0.1 dB check. Run on the circuit of d438218 on the extracted core, it gave the same
35 and 75 ohm figures as the table above.

.. image:: receiver_noise.png

Reference current
~~~~~~~~~~~~~~~~~

The LNA needs 400 uA at 27 C. A constant reference is swept from 200 to
640 uA at 27 C, and the window is where S21 at 1.5 GHz stays within 0.5 dB
of its value at 400 uA and S11 stays at most -10 dB across the band.

===============  =====================  ==================  =========  ===============================
Window           S21 at 1.5 GHz per     Limited by          View       Run
                 10 % of reference
===============  =====================  ==================  =========  ===============================
354 to 473 uA    0.36 dB                S21 on both sides   extracted  ``make receiver-reference``,
                                                                       d438218
===============  =====================  ==================  =========  ===============================

At tt, a reference of 400 uA within 11 % holds S21 within 0.5 dB. S11
alone stays at most -10 dB from about 270 to 640 uA. The supply current is
19.1 times the reference plus about 0.9 mA, including the reference's own
branch. The rows at the other corners need a much closer reference (see
Bias reference).

A constant reference in place of the PTAT one moves the LNA as follows (same
run). The reference column gives the current at that temperature.

===========  ========  =========  ===========  ===========  ==============  ==============
Temperature  Kind      Reference  S11,         S21,         S21 at 1.5 GHz  Supply current
                                  highest      lowest
===========  ========  =========  ===========  ===========  ==============  ==============
-40 C        PTAT      311 uA     -14.3 dB     11.34 dB     12.80 dB        6.81 mA
-40 C        constant  400 uA     -11.4 dB     11.63 dB     13.56 dB        8.52 mA
27 C         either    400 uA     -14.0 dB     11.51 dB     12.89 dB        8.54 mA
125 C        PTAT      531 uA     -12.9 dB     11.70 dB     13.03 dB        11.04 mA
125 C        constant  400 uA     -10.4 dB     9.95 dB      11.93 dB        8.55 mA
===========  ========  =========  ===========  ===========  ==============  ==============

Hot, a constant reference drops the lowest S21 below the 10 dB that the
specification asks for and leaves S11 0.4 dB from the -10 dB limit. Cold,
it leaves S11 with 1.4 dB of margin. This is why the LNA asks for a PTAT reference.

.. image:: receiver_reference.png

Inductors
---------

The inductors are outside the drawn core and are modelled by ``ind_q10``, with
a Q of 10 from 0.5 to 2.5 GHz. Their pads and terminals are estimated in
``spice/lna.spice``.

=====  =======  ===============================  ==============================
Name   Value    Place                            Realisation
=====  =======  ===============================  ==============================
Lb     4.25 nH  pin to Cin                       on-chip spiral
Lpk    2.2 nH   VDD to Rload (shunt peaking)     on-chip spiral
Lg     16 nH    C1 to M2's gate                  large spiral, low self-resonance
Ld     43 nH    M1's drain to M2's source        off-chip part, through two pads
Lpd    36 nH    Rpd to the board's ground        off-chip part, through one pad
=====  =======  ===============================  ==============================

The two off-chip parts must have at most 133 fF of winding capacitance, a
self-resonance of at least 2.1 GHz for Ld and 2.3 GHz for Lpd. The figures
assume a 0402 wire-wound series of that class (the 0402HR series gives
1.93 GHz at 51 nH), and ``lna_passives`` carries 133 fF across each part.
A part with less capacitance lowers the noise figure at the hot corners but
costs stability margin at ff_cold. Ld's capacitance lands on d1, so do not
choose a part with more.

Layout
------

The drawn core measures 821 x 502 um (411,630 um2). It holds every transistor,
resistor and MIM capacitor, and no inductor. M5's four fingers sit among M1's
64 in one diffusion row and one guard ring (16, two of M5, 32, two of M5 and
16 fingers), each pair on a diffusion of its own, with dummy fingers at both
ends, so the mirror ratio holds. The picture is written by ``make layout-png``.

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
                                   ``build/typical/elkloop_tt.s2p``, with the
                                   noise parameters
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
Stack current 7.3 mA, not 3.2 mA    M1 was doubled to 64 fingers and R1 lowered to
                                    4.6 ohm for the noise figure and the gain at the
                                    hot corners. The power is near 15 mW against
                                    about 8 mW in the original budget.
Rso between sense and out           Both loops pull the output impedance near
                                    4 ohm, and mu fell below 1 in the band.
Rpd and Lpd at the pin              Below the band N2 made the input conductance
                                    negative.
Rlg across Lg                       Damps the Lg resonance above the band, where both
                                    loops oscillated.
Rg3 at M3's gate                    Lags N2's transconductance at the top of the
                                    band, which holds the input conductance positive
                                    at ff_cold.
Cf 60 pF, C2 120 pF                 Keep the V-V loop closed and M2's source grounded
                                    down to 50 MHz, for mu below the band.
Ccomp 0.17 pF                       Lifts N2 at the top of the band for the match
                                    when hot. It is a MIM, and more of it costs mu
                                    and S11 at the high capacitor corner.
Plain shunt peaking                 Lpk in place of the bridged T-coil, as the
                                    specification asks.
M5 as a diode                       Takes the reference current at 0.85 to 0.90 V, so
                                    a current source on VDD has room to drive it.
                                    Four fingers at M1's current density keep its
                                    offset against M1 small enough for mu at ff_cold,
                                    which is why the reference is 400 uA.
N2 bias of its own                  Puts M3 in moderate inversion at every corner,
                                    with its current following VDD, which is high at
                                    the cold corners and low at the hot ones.
==================================  ==================================================

Limitations
-----------

With the real surroundings in place (the pads, the winding capacitance of
the off-chip parts and the package's ground), the input match and the noise
figure at the top of the band no longer both hold at every corner. S11
reaches -9.9 dB at ff_cold on one of its 16 mismatch samples, and -8.5 dB
at ss, 1.62 V, 125 C with high passives in the corner sweep. The noise
figure is 5.20 dB at 125 C with ss devices, and about 0.17 dB more with
M1's gate resistance, which neither the kit's device cards nor the
extraction carry. S21 at 1.5 GHz spreads from 1.29 dB below to 0.98 dB
above its typical value over the corners, against 1 dB, and reaches
1.03 dB above over 800 samples at ff_cold. The model's IIP3
falls below -8 dBm above about 0.8 GHz and reads 1.4 to 4.6 dB below the
transistors at 1.5 GHz. All of them are listed in ``signoff/pending`` with
their analysis. S21 at typical lies between 11.5 and 13.3 dB across the
band.

The gain is not met at every part: at the low-passive crossings the lowest
S21 falls below 10 dB on the mismatch samples with the least stack
current, 9.93 dB at ss_cold_low (three of 200 samples), at 2.5 GHz, against
10.26 dB with nominal devices. ff_hot_low holds 10.05 dB over its 200
samples. The gain there needs more stack current, while the power at tt
needs less, and no reference value gives both (see Bias reference). mu at
ff_cold keeps 0.047 above 1 over 800 samples. The row stands in
``signoff/pending`` with its analysis and the attempts made on it.

The supply power at tt is not met on every part: it exceeds 16 mW on the
mismatch samples with the most stack current, 16.08 mW on the worst and on
two of 240 samples, against 15.38 mW with nominal devices. Those samples
also carry the highest S21 at 1.5 GHz at ff_cold. Both follow M5's offset
against M1, which a larger M5 narrows only with more reference current, and
a lower stack current costs the gain at the low-passive crossings and widens
the rise. Both rows stand in ``signoff/pending`` with their attempts.

The match is tuned for 50 pH of ground inductance. A package with much less
or much more costs S11 at the hot corners or at ff_cold (see Operating
conditions).

Simulate the extracted core rather than the leaf schematics. The circuit is
tuned with the core's drawn capacitance, and without it the schematic gives
mu below 1 at 6 of the 16 corner combinations.

The specification asks for no logic, so you get no logic testbench, reset
test or OpenROAD flow.
