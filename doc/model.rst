Channel model
=============

The model (``python/fosse_chop/model.py``) is a linear, periodic description of the channel in
numpy. Its parameters are fitted at each corner from short block runs on the same netlist that
signoff simulates, and the model bench compares its gain with the settled gain of the whole
channel's transient.

Gain
----

The chopped input reaches the pair as a square wave whose levels change when each chopper phase
closes, because the gates hold the old level through the non-overlap gap. The pair's current is the
input through the C_s high-pass, with its corner at G_m / 2 C_s, and the servo pulls the pair's
memory towards the output. The current is integrated on the output behind the output's parasitic
pole, less the output conductance G_o.

Each side of the CDS has two series capacitors. Path A (C_A) is reset to vcm by ra in phi1 and reads
in phi2, and path B (C_B) is reset by rb in phi2 and reads in phi1, so the output always sees one
series capacitor in reset. At the end of its reading each path is shared onto its pre-hold C_p by a
short sample pulse, and at the clock rise h joins both pre-holds to the held outputs with path B
crossed. The held output is (A - B) / 2 in steady state, where A and B are the differential
pre-hold samples, and every h pulse leaves a = C_ht / (2 C_p + C_ht) of the old error.

The model takes the periodic steady state of the piecewise-linear system over one period. Its state
is the pair's memory, the current behind the output pole, and the voltages of aop, of the X node of
each path and of each pre-hold, all of one side. Between edges the free nodes follow their nodal
capacitance matrix, and when a switch closes each joined group keeps its charge while a reset node
goes to vcm. The output's load therefore changes at every edge, and a sample moves aop as well as X,
because aop floats on the core's own capacitance and the other path's C_B. The pre-holds are read
when h closes. A constant slope of aop - aon leaves A - B only through the difference of the two
windows, while the chopped signal adds in A - B.

``model_unswitched_gain_db`` is the same transfer with the load parked at one path in reset and ideal
shares of C_A / (C_A + C_X + C_p), taken as the sum over the harmonics of f_ch of the core's
transfer times the input's Fourier coefficients.

Other figures
-------------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Model
   * - Offset
     - The difference of the two paths' pre-hold levels halved, the held output's own step at h,
       the ra level's coupling over the part of the period that ra is closed, and the chopper's
       disturbance at each transition taken through the switched model. A constant drift of
       aop - aon leaves its slope times the difference of the windows, and a drift that decays
       with time constant tau leaves about (T/2) / tau of its single-window step.
   * - Tone at f_ch
     - Fundamental of the ra lines' coupling onto the held outputs: the level while ra is closed
       and the spike that the skew between ra and ra_b leaves at each of its edges.
   * - Noise at 1 kHz
     - The .noise spectrum of aop - aon with one path in reset, folded by
       ``noise.folded_density`` through the four taps of A - B and the sampling, multiplied by
       (C_A / (C_A + C_X + C_p) / 2)^2, plus the kT/C of each series capacitor's reset, of the
       pre-hold reset, of the sample and of the transfer (``noise.held_ktc_density``).
   * - Wake-up
     - Two synchroniser clocks, N_B bypass clocks and the first period in which both paths read a
       full window, then one period for each h pulse until the error is within 1%.

The model leaves out the servo's re-centring after its bypass, the amplifier's slewing and output
swing, the mismatch of the core, and clock coupling other than that of the ra lines onto the held
outputs.

Fit
---

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Deck
     - Circuit
     - Parameters
   * - ``benches/model/core.sp``
     - bias and core, driven through 500 ohm, CDS parked as in phi1 (path A in reset)
     - G_m / C_o, the low quadratic and the parasitic pole from the transfer (100 kHz to 20 MHz),
       C_o from the output admittance (1 to 3 MHz), and the split of the output's own pull
       between G_o and the servo from the admittance below 1 MHz
   * - ``benches/model/clock.sp``
     - clockgen with its next stages, the sequencer's outputs from kit buffers
     - edge times of sa, h, ra, rb, q, sb, phi1 and phi2 in one period
   * - ``benches/model/cds.sp``
     - CDS on a stand-in amplifier output through rhigh, every line from kit drivers
     - C_A, C_X, C_p and C_ht from four AC states at 10 kHz, the pre-hold levels, the held
       output's step and the ra coupling from a transient with no signal
   * - ``benches/model/chopper.sp``
     - chopper on the shunt inputs into bias and core
     - area of each input's disturbance after one transition
   * - ``benches/model/noise.sp``
     - static copy of the channel in phi1
     - output noise spectrum of aop - aon, 10 Hz to 100 MHz

The transfer s / H is a cubic in s with real coefficients, so it is fitted by weighted linear
least squares. Its highest root is the parasitic pole, and the two low roots may be a complex pair.

Results
-------

The CDS deck was run once at typ on the schematic, outside signoff, with the header of
``signoff sim signoff/fosse_chop.toml model --corner typ --schematic``.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - typ, schematic
   * - C_A, C_X
     - 1.50 pF, 64 fF
   * - C_p, C_ht
     - 1.28 pF, 0.32 pF
   * - hold factor a
     - 0.112
   * - pre-hold levels of path A and B
     - below 1 pV each
   * - held output step, ra level, ra skew area
     - -20.6 uV, -0.43 uV, 0.22 uV us

The core of branch wt-servo (C_L removed, servo bypass across R1 and R2), run in the same way, does
not fit the model's core: the transfer fit leaves a 27% error at 100 kHz and 16% at 400 kHz.
The model bench has not been run, because the clock generator with the two-path lines is not yet
in the tree.

Model bench
-----------

``PYTHONPATH=python python3 -m fosse_chop.model_bench`` is the ``model`` bench of
``signoff/fosse_chop.toml``. It runs the five block decks and then ``benches/model/gain.sp``, which
is the gain bench's stimulus (0 V from power-up, +1 mV from a second release at 51 us, 100 us) with the
channel fixture. The transistor gain is read with the settled-record extraction of the gain bench.
The bench prints ``gain_error_db`` only when that record is settled. When the record is refused it
prints the reason, the model's figures and, under names that no row reads, the gain from the same
averaged periods without the settling check and the largest movement. A failed simulation or an
unreadable output ends the bench with exit status 1.

``make model`` runs the bench at the four corners and then prints, from the fits that it left, the
model's figures by corner, the held output over -5 to +5 mV in 0.5 mV steps, the offset and tone
over 1,000 draws (seed 1) of the switch charges, and the wake-up and the error at valid against N_B
and N_V. Each pre-hold's level and each held output's step is drawn per side with a relative sigma
of the kit's V_T sigma of its NMOS (3.9 mV um over the square root of W L) over a 0.25 V overdrive.
