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
``lna_core``, the five inductors of the amplifier, the output part Lout, the
pads and the estimated loads of the nets that leave the core, and the
package's ground inductance between the chip's ground and the board's. Its vss is the board's ground, to which your
source, your load and the off-chip parts return.

=====  ==========  ==============================================================
Port   Direction   Use
=====  ==========  ==============================================================
in     input       RF input, 50 ohm. It carries no DC and may be driven by a
                   source that is a DC short.
out    output      RF output, behind Rso, the output step and Lout. The core
                   blocks its DC with 47 pF and holds the pin at 0 V through
                   10 kohm, so you can load it directly or through a
                   capacitor (the testbenches use 100 pF).
gain_low input     Mode, a static 1.8 V CMOS input: low selects high gain,
                   high selects low gain. Drive it from a CMOS gate on VDD;
                   it has no pull-down, so do not leave it open.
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
Reference current       200 uA at 27 C, proportional to absolute temperature,
                        ramping with VDD
Reference source room   at least 0.1 V of Vsd - |Vdsat| above its saturation
                        with the pin at 0.85 to 0.90 V
Package ground          50 pH from the chip's ground to the board's
Source                  50 ohm
Load                    50 ohm through at least 100 pF
gain_low                below 0.3 V or above VDD - 0.3 V, with its edges no
                        faster than 100 ps
======================  ======================================================

The stack current is about 36 times the reference (7.2 mA at tt), and N2
runs at about 0.8 mA from a bias branch of its own fed from VDD (0.88 mA at
ff_cold, 0.63 mA at ff_hot). The testbenches feed the reference through the
output stage of ``spice/reference.spice``, an 80/1 um pfet_01v8 mirror on
VDD, whose room is at least 0.40 V at every corner.

The match is tuned for a package with 50 pH of ground inductance, for
example flip-chip bumps on a laminate with four ground bumps in parallel.
With nominal devices S11 at the worst corner is -9.9 dB at 25 pH, -10.2 dB
at 50 pH and -7.7 dB at 100 pH, while mu stays above 1 up to 200 pH and
falls to 0.52 at 350 pH (trials in the design notes).

Operating points
----------------

With nominal devices (``signoff run`` of 2026-12-24 at commit b6c73e8,
headroom and startup testbenches, extracted core). M3's current is read from
Rx, the margins are Vds - Vdsat, and the reference room is the output pfet's
Vsd - \|Vdsat\|.

==========  ==========  ==========  ========  ========  ========  ==========  ==========  ========
Corner      Stack       M3          V(iref)   M1        M2        M3          Reference   Supply
            current     current               margin    margin    margin      room        power
==========  ==========  ==========  ========  ========  ========  ==========  ==========  ========
tt          7.17 mA     0.82 mA     0.87 V    0.68 V    0.57 V    0.69 V      0.68 V      14.97 mW
ss_cold     5.80 mA     0.82 mA     0.89 V    0.83 V    0.68 V    0.77 V      0.91 V      13.67 mW
ff_cold     6.03 mA     0.88 mA     0.85 V    0.95 V    0.59 V    0.70 V      0.95 V      14.26 mW
ff_hot      9.28 mA     0.63 mA     0.89 V    0.46 V    0.35 V    0.57 V      0.41 V      16.64 mW
ss_hot_low  8.82 mA     0.76 mA     0.90 V    0.40 V    0.50 V    0.65 V      0.40 V      16.12 mW
==========  ==========  ==========  ========  ========  ========  ==========  ==========  ========

The power row holds at tt only. Hot, the PTAT reference raises the stack
current and the power with it.

Bias reference
--------------

The LNA needs a reference current proportional to absolute temperature,
200 uA at 27 C. Its slope holds the input match at both ends of the
temperature range, because N1's gain falls as the devices heat up and the
PTAT current restores it. If you feed a constant 200 uA instead, the match
and the gain move as the table shows (tt process, 1.8 V, extracted core,
nominal devices, from trials of the sparam testbench on the band-top revision
at commit 7ed2ae7, with an ideal reference and without the pads, parts and
package ground of the present testbenches).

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
the PTAT reference. Receiver figures gives the same comparison in both
modes with the present testbenches, and the window of reference current the
LNA accepts.

Performance
-----------

The transistor figures are from ``signoff run signoff/elkloop.toml`` of
2026-12-24 at commit b6c73e8 on the extracted core. Typical is tt (1.8 V,
27 C) with nominal devices, or the range of the 16 mismatch samples at tt
where the row runs with mismatch only. The range is over the five locked
corners tt, ss_cold, ff_cold, ff_hot and ss_hot_low, each with 16 mismatch
samples. The model figures come from the same run's model testbench.

==============================  ===================  ===================  ==========================  =========
Parameter                       Typical              Range                Limit                       View
==============================  ===================  ===================  ==========================  =========
S21, 0.5 to 2.5 GHz, lowest     11.3 dB              10.5 dB              at least 10 dB              extracted
S21 at 1.5 GHz                  12.5 dB              11.2 to 13.4 dB      within 1 dB of typical      extracted
                                                                          (missed, 1.25 dB below)
S11, 0.5 to 2.5 GHz, highest    -14.1 to -15.1 dB    -9.1 dB              at most -10 dB (missed)     extracted
Noise figure, band, highest     4.00 to 4.09 dB      5.23 dB              at most 5 dB (missed)       extracted
Noise figure at 1 GHz           3.47 dB                                   3.5 dB (stretch)            extracted
IIP3, tones 1.45 and 1.55 GHz   -8.6 to -9.2 dBm     -11.3 to -8.6 dBm    at least -12 dBm            extracted
IIP3 across the band, lowest    -16.7 dBm                                 -8 dBm (stretch, missed)    model
Supply power                    14.4 to 15.5 mW                           at most 16 mW               extracted
Start-up settling               1.2 us               1.5 us               at most 10 us               extracted
Rollett mu, 10 MHz to 10 GHz    1.15                 1.04                 above 1                     extracted
Loop phase margin               91 deg               77 deg               at least 45 deg             extracted
Loop gain margin                9.6 dB               7.5 dB               at least 6 dB               extracted
M3's Vds - Vdsat                0.69 V               0.57 V               at least 0.1 V              extracted
Reference room                  0.68 V               0.40 V               at least 0.1 V              extracted
Resistor DC density, highest    70 uA/um             90 uA/um (Rload)     at most 100 uA/um           extracted
Model S21 error at 1.5 GHz      0.18 to 0.21 dB      0.25 dB              at most 0.5 dB              model
==============================  ===================  ===================  ==========================  =========

S11 misses at ff_cold on four of its 16 samples, and the noise figure at
ss_hot_low on all of them. M1's gate resistance, which the extraction leaves
out, adds about 0.17 dB to the noise figure at ss_hot_low (5.35 dB nominal,
trial). The limitations below give the reasons.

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

Receiver figures
----------------

These figures describe the LNA inside your receiver at tt (1.8 V, 27 C) with
nominal devices, in both modes (``gain_low`` low for high gain, high for low
gain). Each comes from a make target that runs its own testbenches through
``signoff sim benches/receiver/receiver.toml`` on three cores, prints the
figures, names its run (commit, whether the tree was clean, and the view of
the core) and writes the plot shown. The targets are not part of sign-off.
The figures below were measured on the schematic of the core at commit
a3c4417 with a clean tree, because the core's layout is being redrawn for the
output gain step. They were run as ``make receiver`` with ``--schematic``
added to ``RECEIVER_SIM`` on the command line. As listed, the targets
simulate the extracted core, and their output names the view they used.

==============================  ================================================
Target                          Figures
==============================  ================================================
``make receiver``               every target below
``make receiver-compression``   input and output 1 dB compression at 1.5 GHz
``make receiver-ports``         S22, S12, gain flatness and group delay
``make receiver-supply``        supply to output at 10 MHz and 1.5 GHz
``make receiver-noise``         noise parameters across the band
``make receiver-reference``     reference current window, and a constant
                                reference against temperature
==============================  ================================================

Compression
~~~~~~~~~~~

A single tone at 1.5 GHz from 50 ohm is stepped from -36 to -15 dBm of
available power, each level in a transient of 100 ns with steps of at most
8 ps. The fundamental at the load is taken by FFT over the last 20 ns (30
periods), and the run is refused if it moved by more than 0.02 dB from the
20 ns before. The gain at -36 dBm is the small-signal gain, and the 1 dB
point is interpolated between the levels on either side of it.

=========  =================  ==========  ===========  ===========  =========================================
Mode       Small-signal gain  Input P1dB  Output P1dB  View         Run
=========  =================  ==========  ===========  ===========  =========================================
high gain  12.39 dB           -19.1 dBm   -7.7 dBm     schematic    ``make receiver-compression``, a3c4417
low gain   0.99 dB            -19.2 dBm   -19.2 dBm    schematic    ``make receiver-compression``, a3c4417
=========  =================  ==========  ===========  ===========  =========================================

The gain step follows the loops, so the input compresses at the same level
in both modes, and low gain lowers the output P1dB by the step.

.. image:: receiver_compression.png

Output match, isolation, flatness and group delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From the sparam testbench over 0.5 to 2.5 GHz (201 points). Flatness is the
highest less the lowest S21 in the band, and the group delay is taken from
the phase of S21, including the testbench's 100 pF output coupling.

=========  ============  ============  ===============  ========  ==========  ===============  =========  ============================
Mode       S22, highest  S12, highest  S21              Flatness  Mean delay  Delay variation  View       Run
=========  ============  ============  ===============  ========  ==========  ===============  =========  ============================
high gain  -3.8 dB       -31.2 dB      11.29 to 13.98   2.69 dB   172 ps      188 ps           schematic  ``make receiver-ports``,
                                       dB                                                                 a3c4417
low gain   -4.5 dB       -41.1 dB      0.35 to 1.97 dB  1.63 dB   170 ps      200 ps           schematic  ``make receiver-ports``,
                                                                                                          a3c4417
=========  ============  ============  ===============  ========  ==========  ===============  =========  ============================

The output is not matched. If a filter or mixer after the LNA needs a 50 ohm
source, you must allow for S22 near -4 dB.

.. image:: receiver_ports.png

Supply to output
~~~~~~~~~~~~~~~~

An AC source of 1 V rides on VDD, on the reference mirror's supply and, in
low gain, on the mode input, as on one shared rail. The input is terminated
in 50 ohm and the output drives 50 ohm through 100 pF. The transfer is
v(load) over the ripple. Relative to S21 it is the ripple referred to the
input as an incident wave, so a figure of -27 dB means that a 1 mV ripple
looks like 45 uV arriving at the input.

=========  =========  ================  ========  ================  =========  ============================
Mode       Frequency  Supply to output  S21       Relative to S21   View       Run
=========  =========  ================  ========  ================  =========  ============================
high gain  10 MHz     -19.5 dB          -13.8 dB  -5.6 dB           schematic  ``make receiver-supply``,
                                                                               a3c4417
high gain  1.5 GHz    -14.6 dB          12.4 dB   -27.0 dB          schematic  ``make receiver-supply``,
                                                                               a3c4417
low gain   10 MHz     -35.6 dB          -29.9 dB  -5.7 dB           schematic  ``make receiver-supply``,
                                                                               a3c4417
low gain   1.5 GHz    -25.5 dB          1.0 dB    -26.5 dB          schematic  ``make receiver-supply``,
                                                                               a3c4417
=========  =========  ================  ========  ================  =========  ============================

At 10 MHz the LNA has no gain for the signal, so supply ripple there reaches
the output almost as strongly as a signal at the input would. Decouple VDD
below the band accordingly.

.. image:: receiver_supply.png

Noise parameters
~~~~~~~~~~~~~~~~

The noise testbench is run with nine noiseless sources, each a resistor in
series with an inductor or a capacitor: 50, 25 and 100 ohm, 50 ohm with
4 nH or 4 pF, 25 ohm with 2.5 nH and 100 ohm with 3 pF for the fit, and 35
and 75 ohm to check it. NFmin, Gamma_opt (referred to 50 ohm) and Rn are
fitted by least squares at each of 41 frequencies. The target fails if the
fit misses the 35 or 75 ohm run at 1.5 GHz by more than 0.1 dB.

=========  =========  =====  ================  =======  ================  =========
Mode       Frequency  NFmin  Gamma_opt         Rn       NF from 50 ohm    View
=========  =========  =====  ================  =======  ================  =========
high gain  0.5 GHz    4.02   0.131 at -45 deg  38.5     4.09 dB           schematic
high gain  1.0 GHz    3.40   0.128 at 39 deg   32.3     3.47 dB           schematic
high gain  1.5 GHz    3.23   0.185 at 82 deg   27.2     3.37 dB           schematic
high gain  2.0 GHz    3.15   0.241 at 108 deg  22.0     3.38 dB           schematic
high gain  2.5 GHz    3.17   0.279 at 130 deg  17.4     3.47 dB           schematic
low gain   0.5 GHz    4.86   0.100 at -34 deg  45.7     4.90 dB           schematic
low gain   1.0 GHz    4.27   0.101 at 41 deg   37.9     4.31 dB           schematic
low gain   1.5 GHz    4.13   0.141 at 80 deg   33.3     4.22 dB           schematic
low gain   2.0 GHz    4.05   0.183 at 108 deg  27.8     4.19 dB           schematic
low gain   2.5 GHz    4.00   0.213 at 132 deg  22.4     4.18 dB           schematic
=========  =========  =====  ================  =======  ================  =========

NFmin is in dB and Rn in ohm. All rows come from ``make receiver-noise`` at
a3c4417. The check at 1.5 GHz:

=========  ======  ==========  ===============  =========
Mode       Source  Direct      From the fit     View
=========  ======  ==========  ===============  =========
high gain  35 ohm  3.534 dB    3.535 dB         schematic
high gain  75 ohm  3.492 dB    3.492 dB         schematic
low gain   35 ohm  4.383 dB    4.383 dB         schematic
low gain   75 ohm  4.348 dB    4.348 dB         schematic
=========  ======  ==========  ===============  =========

The optimum source lies close to 50 ohm, so a 50 ohm source costs at most
0.3 dB against NFmin in the band. ``make typical`` fits the same noise
parameters in high gain and writes them after the S-parameters of
``build/typical/elkloop_tt.s2p`` as a Touchstone 1.0 noise block
(frequency, NFmin in dB, the magnitude and angle of Gamma_opt, and Rn
normalised to 50 ohm), so that RF tools read them. It fails on the same
0.1 dB check. ``make typical`` has not yet been run with the noise block on
the extracted core.

.. image:: receiver_noise.png

Reference current
~~~~~~~~~~~~~~~~~

The LNA needs 200 uA at 27 C. A constant reference is swept from 100 to
320 uA at 27 C, and the window is where S21 at 1.5 GHz stays within 0.5 dB
of its value at 200 uA and S11 stays at most -10 dB across the band.

=========  ===================  ============================  =================  =========
Mode       Window               S21 at 1.5 GHz per 10 %       Limited by         View
                                of reference
=========  ===================  ============================  =================  =========
high gain  161 to over 320 uA   0.18 dB                       S21 below, none    schematic
                                                              above
low gain   162 to 315 uA        0.19 dB                       S21 on both sides  schematic
=========  ===================  ============================  =================  =========

A reference of 200 uA within 19 % therefore holds both modes (``make
receiver-reference`` at a3c4417). The supply current is 36 times the
reference plus about 1.1 mA, including the reference's own branch.

A constant reference instead of the PTAT one moves the LNA as follows
(same run). The reference column gives the current at that temperature.

=========  ===========  ========  =========  ===========  ===========  ==============  ==============
Mode       Temperature  Kind      Reference  S11,         S21,         S21 at 1.5 GHz  Supply current
                                             highest      lowest
=========  ===========  ========  =========  ===========  ===========  ==============  ==============
high gain  -40 C        PTAT      155 uA     -14.8 dB     11.16 dB     12.28 dB        6.66 mA
high gain  -40 C        constant  200 uA     -10.7 dB     11.38 dB     12.66 dB        8.29 mA
high gain  27 C         either    200 uA     -16.8 dB     11.29 dB     12.40 dB        8.30 mA
high gain  125 C        PTAT      265 uA     -17.2 dB     11.43 dB     12.57 dB        10.62 mA
high gain  125 C        constant  200 uA     -14.6 dB     11.20 dB     12.02 dB        8.28 mA
low gain   -40 C        PTAT      155 uA     -16.7 dB     -0.31 dB     0.33 dB         6.66 mA
low gain   -40 C        constant  200 uA     -12.3 dB     -0.09 dB     0.76 dB         8.29 mA
low gain   27 C         either    200 uA     -17.9 dB     0.35 dB      1.00 dB         8.30 mA
low gain   125 C        PTAT      265 uA     -17.2 dB     1.02 dB      1.73 dB         10.62 mA
low gain   125 C        constant  200 uA     -14.6 dB     0.80 dB      1.15 dB         8.28 mA
=========  ===========  ========  =========  ===========  ===========  ==============  ==============

Cold, a constant reference leaves S11 with less than 1 dB of margin in high
gain, which is why the LNA asks for a PTAT reference.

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
Lpk    2 nH     VDD to Rload (shunt peaking)     on-chip spiral
Lg     16 nH    C1 to M2's gate                  large spiral, low self-resonance
Ld     50 nH    M1's drain to M2's source        off-chip part, through two pads
Lpd    43 nH    Rpd to the board's ground        off-chip part, through one pad
=====  =======  ===============================  ==============================

The two off-chip parts must have a self-resonance of at least 1.93 GHz at
their value, that is at most 133 fF of winding capacitance. The figures
assume a 0402 wire-wound series of that class (the 0402HR series gives
1.93 GHz at 51 nH), and ``lna_passives`` carries 133 fF across each part.
A part with less capacitance lowers the noise figure at the hot corners but
costs stability margin at ff_cold. Ld's capacitance lands on d1, so do not
choose a part with more.

Layout
------

The drawn core measures 782 x 498 um (389,870 um2). It holds every transistor,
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

The same model file serves low gain. The command above also runs the model
testbench with ``gain_low`` asserted and writes its parameters to
``spec/model/tt_gain_low_1/model_parameters.txt``. That set holds
``gain_low=1`` and the step's elements, so copy it whole into the
``.model`` line. At tt it gives S21 at 1.5 GHz within 0.24 dB of the
transistors in low gain (schematic, see the design notes).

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
N2 bias of its own                  Puts M3 in moderate inversion at every corner,
                                    with its current following VDD, which is high at
                                    the cold corners and low at the hot ones.
==================================  ==================================================

Limitations
-----------

With the real surroundings in place (the pads, the winding capacitance of
the off-chip parts and the package's ground), the input match and the noise
figure at the top of the band no longer both hold at every corner. S11
reaches -9.1 dB at ff_cold on some mismatch samples, where the amplifier
sits near mu of 1, and -8.9 dB at ss, 1.62 V, 125 C with high passives in
the corner sweep. The noise figure is 5.1 to 5.2 dB at 125 C with ss
devices, and about 0.17 dB more with M1's gate resistance, which neither the
kit's device cards nor the extraction carry. S21 at 1.5 GHz spreads from
1.25 dB below to 0.95 dB above its typical value over the corners, against
1 dB. The model's IIP3 falls below -8 dBm above about 0.8 GHz and reads 1.4 to
4.6 dB below the transistors at 1.5 GHz. All of them are listed in
``signoff/pending`` with their analysis. S21 at typical lies between 11.3 and
13.1 dB across the band.

The match is tuned for 50 pH of ground inductance. A package with much less
or much more costs S11 at the hot corners or at ff_cold (see Operating
conditions).

Simulate the extracted core rather than the leaf schematics. The circuit is
tuned with the core's drawn capacitance, and without it the schematic gives
mu below 1 at 6 of the 16 corner combinations.

The specification asks for no logic, so you get no logic testbench, reset
test or OpenROAD flow.
