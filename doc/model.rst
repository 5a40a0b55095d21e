Channel model
=============

The model (``python/fosse_chop/model.py``) is a linear, periodic description of the channel in
numpy. Its parameters are fitted at each corner from short block runs on the same netlist that
signoff simulates, and the model bench compares its gain with the settled gain of the whole
channel's transient.

Core
----

The pair's current is the chopped input through the C_s high-pass, less the pull of the servo on
the pair's memory m, and it is integrated on the output capacitance C_o behind the output's
parasitic pole w_p:

.. math::

   i = G_m (u - m), \qquad \dot m = w_c (u - m) + w_s v, \qquad w_c = \frac{G_m}{2 C_s}

.. math::

   C_o \dot v = i - G_o v, \qquad
   H(s) = \frac{G_m s}{(s C_o + G_o)(s + w_c) + G_m w_s} \cdot \frac{1}{1 + s / w_p}

C_o includes the CDS load with one path reading and the other in reset, which is the state in which
the core is fitted. The input u is a square wave whose levels change when each chopper phase closes,
because the gates hold the old level through the non-overlap gap.

CDS
---

Each side has five nodes: aop, the x node of each path and the pre-hold of each path. The series
capacitor C_A (equal to C_B) joins aop to x, x carries C_x to ground and each pre-hold carries C_p.
A pre-hold is joined to its x node by its sample switch while the reset still holds x at vcm, so it
is reset with x and then tracks x through the whole reading. The reading therefore reaches the
pre-hold divided by

.. math::

   d = \frac{C_A}{C_A + C_x + C_p}

and aop is loaded by C_B to vcm for the path in reset and C_A in series with C_x + C_p for the
path that reads:

.. math::

   C_L = C_B + C_A (1 - d), \qquad C_\mathrm{own} = C_o - C_L

The switches change state at the edges below, measured from the clock rise. Path A reads from ra
opening to sa opening, in phi2, and path B from rb opening to sb opening, in phi1.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Edge
     - typ (ns)
     - Effect
   * - sa opens
     - 1.4
     - path A's pre-hold keeps its reading
   * - ra closes
     - 3.2
     - x_A returns to vcm, so both series capacitors are in reset
   * - h closes, opens
     - 5.2, 17.4
     - the pre-holds are transferred onto the held outputs
   * - sb closes
     - 20.2
     - path B's pre-hold joins x_B in reset and is reset with it
   * - rb opens
     - 70.4
     - path B reads
   * - sb opens
     - 1001.4
     - path B's pre-hold keeps its reading
   * - rb closes
     - 1003.2
     - x_B returns to vcm
   * - sa closes
     - 1020.2
     - path A's pre-hold joins x_A in reset
   * - ra opens
     - 1070.4
     - path A reads

Between edges the free nodes n follow the output current, with P the projection of the free nodes
onto all five and C the nodal capacitance matrix:

.. math::

   \dot n = P (P^T C P)^{-1} P^T e_\mathrm{aop} \, i

When a switch closes, each joined group keeps its charge and a node in reset goes to vcm:

.. math::

   n^+ = P (P^T C P)^{-1} P^T C \, n^-

The state (m, the current behind w_p and the five nodes) is carried over one period by matrix
exponentials between edges and by these maps at the edges. The fixed point of the period map is
the periodic steady state, and the pre-holds are read when h closes.

h joins path A's pre-hold and path B's crossed pre-hold to each output, so that the held output
after pulse n is

.. math::

   y_n = a \, y_{n-1} + (1 - a) \frac{p_A - p_B}{2}, \qquad a = \frac{C_{ht}}{2 C_p + C_{ht}}

Gain
----

In steady state the held output is (p_A - p_B)/2, so the hold factor does not enter the gain. The top
level crosses the outputs, which gives

.. math::

   G = -\frac{p_A - p_B}{2} \quad \text{per volt of input}

With the load parked in the reading state the same gain is the sum over the harmonics of f_ch of
the core's transfer times the input's Fourier coefficients c_k, which the bench prints as
``model_unswitched_gain_db``:

.. math::

   \Delta(t_1, t_2) = 2 \, \mathrm{Re} \sum_{k \ge 1} H(k f_{ch}) \, c_k
   \left(e^{j 2 \pi k t_2 / T} - e^{j 2 \pi k t_1 / T}\right), \qquad
   G_u = -\frac{d}{2} \left[\Delta_A - \Delta_B\right]

The difference between G and G_u is what the resets do to aop's level between the windows, which
G_o turns into a slope in the next window.

Offset and tone
---------------

The input-referred offset is

.. math::

   V_{os} = -\frac{1}{G} \left[\frac{s_A - s_B}{2} + h_s + r_c D_{ra} + \frac{d}{2} R\right] + V_{ch}

where s_A and s_B are the differential pre-hold levels with no signal, h_s the settled held output
less the crossed sum, r_c the held output's level while ra is closed and D_ra the part of the period
that ra is closed. A drift of aop - aon at rate r leaves R = r (t_wA - t_wB) with windows t_wA and
t_wB, and one that decays with time constant tau leaves about -r t_w (T/2) / tau. V_ch is the
chopper's disturbance at each transition, an area that is taken through the switched model as a
2 ns pulse from each closing edge. It cancels in A - B but for what the high-pass carries from one
window into the other.

The tone at f_ch comes from the ra lines. The level r_c over ra's closed part, and the spikes of
area r_k at ra closing and -r_k at ra opening from the skew between ra and ra_b, give

.. math::

   V_{tone} = \frac{\sqrt 2}{G} \left| c_1(r_c) + \frac{r_k}{T}
   \left(e^{-j 2 \pi t_{ra,close} / T} - e^{-j 2 \pi t_{ra,open} / T}\right) \right|

Noise
-----

The held sample is a weighted sum of aop - aon at four taps: +1 at sa opening, -1 at ra opening,
-1 at sb opening and +1 at rb opening. The one-sided ``.noise`` spectrum S_out of aop - aon is
folded through them at the sample rate f_ch:

.. math::

   S_\mathrm{fold}(f) = \sum_k S_\mathrm{out}(|f + k f_{ch}|)
   \left| \sum_i w_i \, e^{j 2 \pi (f + k f_{ch}) t_i} \right|^2

The kT/C samples are white and held for T, so each adds 2 T times its variance. With C_v = C_own + C_B
the capacitance from aop to ground beside the path, and the series term C_s' = C_A C_v / (C_A + C_v):

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Sample
     - Variance on one pre-hold or output
   * - reset opening
     - kT (C_x + C_p + C_s') / (C_A + C_x + C_p)^2
   * - sample opening
     - kT (1 / C_p - 1 / (C_p + C_x + C_s'))
   * - h opening
     - kT (1 / C_ht - 1 / (2 C_p + C_ht)) / (1 - a)^2

Two sides of two paths, halved in the crossed sum, leave one side's reset and sample variance, and
h leaves that of both outputs. The input-referred density at 1 kHz is

.. math::

   V_n = \frac{1}{G} \sqrt{\left(\frac{d}{2}\right)^2 S_\mathrm{fold}
   + 2 T \left(\sigma^2_\mathrm{reset} + \sigma^2_\mathrm{sample} + 2 \sigma^2_h\right)}

This is an estimate. The ``.noise`` run is static, with path A in reset and path B reading, and
the switches' own noise enters only as kT/C.

Wake-up and valid
-----------------

After the release, two synchroniser clocks and N_B bypass clocks pass, and the first period in
which both paths read a full window ends with the first useful h pulse. Each pulse leaves the hold
factor a of the held output's error, so the wake-up, with the release t_r after a clock rise, is

.. math::

   t_\mathrm{wake} = (2 + N_B + N_h) \, T - t_r, \qquad N_h = \min \{ n : a^n \le 1\% \}

and the error when valid rises at count N_V is a^(N_V - N_B).

The model leaves out the servo's re-centring after its bypass (any drift of aop - aon is read as
offset), the amplifier's slewing and output swing, the mismatch of the core, the chopper's
on-resistance at the input, and clock coupling other than that of the ra lines onto the held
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
     - bias and core, driven through 500 ohm, CDS parked as in phi1
     - G_m / C_o and the three poles from the transfer (100 kHz to 20 MHz), C_o from the output
       impedance (1 to 3 MHz)
   * - ``benches/model/clock.sp``
     - phase lines with the chopper and the CDS as their loads
     - edge times of sa, sb, ra, rb, h, phi1 and phi2 at both clock edges
   * - ``benches/model/cds.sp``
     - CDS on a stand-in amplifier output through rhigh, phases from kit drivers
     - C_A, C_x, C_p and C_ht from four AC states at 10 kHz, switch charges and ra coupling
       after ten periods of a transient
   * - ``benches/model/chopper.sp``
     - chopper on the shunt inputs into bias and core
     - area of each input's disturbance after one transition
   * - ``benches/model/noise.sp``
     - static copy of the channel in phi1, as the noise bench
     - output noise spectrum of aop - aon, 10 Hz to 100 MHz

The AC states of the CDS deck give the ratios r_x = v(x_B) / v(aop) with path B's sample open,
r_s = v(p_A) / v(aop) with path A reading, and r_h = v(outp) / v(aop) with h closed as well, and
the load of aop with one and with both paths in reset. Then

.. math::

   C_A = \frac{C_\mathrm{both} - C_\mathrm{one}}{r_x}, \quad
   C_x = C_A \left(\frac{1}{r_x} - 1\right), \quad
   C_p = \frac{C_A}{r_s} - C_A - C_x, \quad
   C_{ht} = \frac{C_A}{r_h} - C_A - C_x - 2 C_p

The transfer s / H is a cubic in s with real coefficients, so it is fitted by weighted linear
least squares. The split of the output's own pull between G_o and w_s is the one whose admittance
best matches the measured one from 100 kHz to 1 MHz.

The clock deck drives the phase lines from kit-buffered pulses with the clock generator's timing,
because the clock generator in the tree still has the q lines that the CDS no longer has. Its
instance is kept in the deck as a comment with the new ports.

Results
-------

The figures below come from one run of the model bench at typ on the extracted core, with the
other blocks as schematics and the stand-in phases. The channel transient did not run, because
the top level's clock generator instance has the new ports and the cell does not, so no transistor
gain was read.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - typ
   * - model gain
     - 31.37 dB
   * - model gain with the load parked
     - 31.28 dB
   * - model offset, nominal devices
     - 0.60 uV
   * - chopper share of the offset
     - below 1 pV
   * - model tone at f_ch
     - 0.008 uV
   * - model noise at 1 kHz
     - 19.7 nV/rtHz
   * - model wake-up
     - 11.98 us
   * - error at valid (N_B = 2, N_V = 6)
     - 0.0066%
   * - G_m, C_o, C_own
     - 289 uS, 3.87 pF, 0.36 pF
   * - C_s, its corner, G_o, w_s
     - 81 pF, 282 kHz, -0.65 uS, 9.8 krad/s
   * - parasitic pole, core fit error
     - 41.8 MHz, 7.6%
   * - C_A, C_x, C_p, C_ht
     - 2.50 pF, 79 fF, 1.59 pF, 0.315 pF
   * - d, hold factor a
     - 0.600, 0.090
   * - windows A and B, ra closed
     - 931.0 ns, 931.0 ns, 53.4%
   * - s_A, s_B, h_s
     - 0.00002 uV, -0.00004 uV, -22.27 uV
   * - r_c, r_k
     - -0.0001 uV, 216 uV ns

Nearly all of the offset is h_s, the differential step that the transfer leaves on the held
outputs. Both sides of each pre-hold see the same switch charge, so s_A and s_B are near zero, and
the only difference between outp and outn in the cell is the extra 0.3 fF from ra and ra_b onto
outp, which stands for a routing mismatch. The aop stand-in, vcm and so the held outputs of the CDS
deck settle over about nine periods, so its transient reads the levels after ten. The fit gives a negative G_o, and the core fit's
error of 7.6% comes from the shape of the re-sized core's transfer, which the model's three poles
do not follow closely.

Model bench
-----------

``PYTHONPATH=python python3 -m fosse_chop.model_bench`` is the ``model`` bench of
``signoff/fosse_chop.toml``. It runs the five block decks, fits the model and prints its figures,
and then runs ``benches/model/gain.sp``, which is the gain bench's stimulus (0 V from power-up,
+1 mV from a second release at 51 us, 100 us) with the channel fixture. The transistor gain is read
with the settled-record extraction of the gain bench. The bench prints ``gain_error_db`` only when
that record is settled. When the record is refused it prints the reason and, under names that no
row reads, the gain from the same averaged periods without the settling check and the largest
movement. A failed simulation or an unreadable output ends the bench with exit status 1, after the
model's figures if the block runs succeeded.

``make model`` runs the bench at the four corners and then prints, from the fits that it left, the
model's figures by corner, the held output over -5 to +5 mV in 0.5 mV steps, the offset and tone
over 1,000 draws (seed 1) of the switch charges, and the wake-up and the error at valid against N_B
and N_V. Each charge step is drawn per side with a relative sigma of the kit's V_T sigma of its
NMOS (3.9 mV um over the square root of W L) over a 0.25 V overdrive.
