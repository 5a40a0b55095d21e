Channel model
=============

The model (``python/fosse_chop/model.py``) is a linear, periodic description of the channel in
numpy. Its parameters are fitted at each corner from short block runs on the same netlist that
signoff simulates, and the model bench compares its gain with the settled gain of the whole
channel's transient.

Core
----

Each side of the core is described in differential mode by two admittances, both fitted as rational
functions: the short-circuit transadmittance Y_f(s) from the chopped input u to the output current,
and the core's own output admittance with its input held:

.. math::

   i = Y_f(s) \, u - Y_r(s) \, v - G_o v, \qquad Y_o(s) = s C_\mathrm{own} + G_o + Y_r(s)

.. math::

   Y_f(s) = \sum_k \frac{r_k}{s - p_k}, \qquad Y_r(s) = \sum_k \frac{q_k}{s - w_k}

with complex poles in conjugate pairs. Y_f holds the C_s high-pass of the split-source pair and the
roll-off of the folded cascode, and Y_r holds the servo's network and the cascodes. Each pole is one
real state (each pair two), scaled by the pole's magnitude so that the matrix exponentials below
stay well conditioned. C_own is placed on aop beside the CDS, and with the CDS parked (one path
reading, the other in reset, the load C_L below) the core's transfer is

.. math::

   H(s) = \frac{Y_f(s)}{s (C_\mathrm{own} + C_L) + G_o + Y_r(s)}

The input u is a square wave whose levels change when each chopper phase closes, because the gates
hold the old level through the non-overlap gap.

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

   C_L = C_B + C_A (1 - d)

The switches change state at the edges below, measured from the clock rise (clock deck of the model
bench at typ, schematic clock generator). Path A reads from ra opening to sa opening, in phi2, and
path B from rb opening to sb opening, in phi1.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Edge
     - typ (ns)
     - Effect
   * - sa opens
     - 0.5
     - path A's pre-hold keeps its reading
   * - ra closes
     - 1.2
     - x_A returns to vcm, so both series capacitors are in reset
   * - h closes, opens
     - 2.4, 15.6
     - the pre-holds are transferred onto the held outputs
   * - sb closes
     - 22.5
     - path B's pre-hold joins x_B in reset and is reset with it
   * - rb opens
     - 91.0
     - path B reads
   * - sb opens
     - 1000.6
     - path B's pre-hold keeps its reading
   * - rb closes
     - 1001.3
     - x_B returns to vcm
   * - sa closes
     - 1022.7
     - path A's pre-hold joins x_A in reset
   * - ra opens
     - 1091.1
     - path A reads

Between edges the free nodes n follow the output current, with P the projection of the free nodes
onto all five and C the nodal capacitance matrix:

.. math::

   \dot n = P (P^T C P)^{-1} P^T e_\mathrm{aop} \, i

When a switch closes, each joined group keeps its charge and a node in reset goes to vcm:

.. math::

   n^+ = P (P^T C P)^{-1} P^T C \, n^-

The state (the core's own states and the five nodes) is carried over one period by matrix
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
the core's own admittance turns into a slope in the next window.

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

After the release, one synchroniser clock and N_B bypass clocks pass, and the first period in
which both paths read a full window ends with the first useful h pulse. Each pulse leaves the hold
factor a of the held output's error, so the wake-up, with the release t_r after a clock rise, is

.. math::

   t_\mathrm{wake} = (1 + N_B + N_h) \, T - t_r, \qquad N_h = \min \{ n : a^n \le 1\% \}

and the error when valid rises at count N_V is a^(N_V - N_B).

The model leaves out the servo's re-centring after its bypass (any drift of aop - aon is read as
offset), the amplifier's slewing and output swing, the mismatch of the core, the chopper's
on-resistance at the input, clock coupling other than that of the ra lines onto the held outputs,
and the part of the transfer switches' charge and leakage that follows the signal.

Fit
---

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Deck
     - Circuit
     - Parameters
   * - ``benches/model/core.sp``
     - bias and core, driven through 500 ohm, CDS parked as in phi1, and a second bias and core
       with no CDS
     - Y_f from the transfer and output impedance of the first, Y_o from the output impedance of
       the second (10 kHz to 50 MHz)
   * - ``benches/model/clock.sp``
     - clock generator from a kit-buffered clock, with the chopper and the CDS as its loads and
       the sequencer's outputs from kit buffers
     - edge times of sa, sb, ra, rb, h, phi1 and phi2 at both clock edges, two periods after
       cds_hold falls
   * - ``benches/model/cds.sp``
     - CDS on a stand-in amplifier output through rhigh, phases from kit drivers at the clock
       generator's typ edges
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

With H the transfer and Z the output impedance of the first core, H / Z is Y_f whatever the load,
so the CDS switches stay out of it. The second core gives Y_o directly. The parked CDS cannot be
used for Y_o, because its reset switches (a few kohm in series with C_B) make the real part of the
loaded admittance rise with the square of the frequency above a few MHz, which the model's ideal
switches do not carry. Each admittance is fitted by vector fitting with relative weights over the
whole sweep: three pole pairs start spread over the sweep, and twenty passes move them to the zeros
of the weighting function, with any pole in the right half plane mirrored. Y_o is fitted with its
constant G_o and its s term C_own. The core fit error is the larger of the two fits' relative
errors from 100 kHz to 10 MHz.

The CDS deck's edges are fixed at the clock generator's typ timing at every corner. They bear only
on the switch charges and the ra coupling, so on the offset and the tone, and not on the gain.

Results
-------

The figures below come from one run of the model bench at each corner (``signoff sim
signoff/fosse_chop.toml model --corner NAME -j 1``) on the extracted core, with the other blocks as
schematics. The model's figures come from the model, and the transistor gain from the channel
transient of the same run.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - typ
     - fast_hot
     - slow_hot
     - slow_cold
   * - model gain (dB)
     - 33.95
     - 33.42
     - 31.83
     - 34.05
   * - model gain with the load parked (dB)
     - 34.03
     - 33.56
     - 31.90
     - 34.11
   * - transistor gain (dB)
     - 33.70
     - 32.96
     - 31.75
     - not read
   * - gain error (dB)
     - 0.26
     - 0.46
     - 0.08
     - not read
   * - model offset, nominal devices (uV)
     - 0.45
     - 0.98
     - 0.40
     - 0.12
   * - model tone at f_ch (uV)
     - 0.006
     - 0.005
     - 0.012
     - 0.009
   * - model noise at 1 kHz (nV/rtHz)
     - 17.7
     - 21.2
     - 22.5
     - 16.6
   * - model wake-up (us)
     - 11.98
     - 11.98
     - 11.98
     - 11.98
   * - error at valid, N_B = 2, N_V = 6 (%)
     - 0.0066
     - 0.0080
     - 0.0052
     - 0.0051
   * - abs(Y_f) at f_ch (uS)
     - 380
     - 314
     - 315
     - 430
   * - C_own, C_own + C_L (pF)
     - 0.383, 3.89
     - 0.378, 3.54
     - 0.388, 4.23
     - 0.386, 4.23
   * - Re Y_o at f_ch (uS)
     - 0.21
     - 0.35
     - 0.25
     - 0.22
   * - core fit error (%)
     - 0.37
     - 0.32
     - 0.83
     - 0.17
   * - C_A, C_p, C_ht (pF)
     - 2.50, 1.59, 0.315
     - 2.25, 1.44, 0.302
     - 2.75, 1.73, 0.322
     - 2.75, 1.73, 0.319
   * - C_x (fF)
     - 79
     - 77
     - 78
     - 77
   * - d, hold factor a
     - 0.600, 0.090
     - 0.597, 0.095
     - 0.603, 0.085
     - 0.604, 0.084
   * - windows A and B (ns)
     - 909.4, 909.6
     - 943.2, 943.3
     - 893.0, 893.3
     - 863.1, 863.4
   * - ra closed (%)
     - 54.5
     - 52.8
     - 55.3
     - 56.8
   * - h_s (uV)
     - -22.3
     - -46.0
     - -15.5
     - -6.1
   * - r_k (uV ns)
     - 216
     - 164
     - 332
     - 322

At slow_cold the channel transient stopped with "timestep too small" at 12.1 us (node shunt_p),
so no transistor gain was read there. The chopper's share of the offset is below 0.2 nV at every
corner.

The model reads high at every corner. A transient of the model bench's gain deck at fast_hot with
aop, aon and the pre-holds saved (+1 mV, 20 to 26 us, extracted core) located most of the
difference in the transfer. Path A's step at aop over its window was -79.8 mV, as in the model,
and path B's was 78.2 mV against 79.8 mV. The held output then settled 5.4% below the mean of the
two pre-holds, because h opening stepped it by -1.2 mV and it drooped by a further 1.0 mV over the
period through the transfer switches at 100 C. Both are in proportion to the signal, and the model
has neither. Note also that the channel fixture's PMOS mirror gives 5.07 uA at fast_hot against
the 5 uA of the core deck's ideal source, which on its own would put the transistors about 0.1 dB
higher.

Nearly all of the offset is h_s, the differential step that the transfer leaves on the held
outputs with no signal. Both sides of each pre-hold see the same switch charge, so s_A and s_B are
below 0.001 uV, and the only difference between outp and outn in the cell is the extra 0.3 fF from
ra and ra_b onto outp, which stands for a routing mismatch. The aop stand-in, vcm and so the held
outputs of the CDS deck settle over about nine periods, so its transient reads the levels after
ten.

Model bench
-----------

``PYTHONPATH=python python3 -m fosse_chop.model_bench`` is the ``model`` bench of
``signoff/fosse_chop.toml``. It runs the five block decks, fits the model and prints its figures,
and then runs ``benches/model/gain.sp``, which is the gain bench's stimulus (+1 mV from the release
at 3 us, 0 V from 33.1 us, 54 us) with the channel fixture. The transistor gain is read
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
