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
input through the C_s high-pass, with its corner at G_m / 2 C_s, and it is integrated on the output
capacitance C_o, less the output conductance G_o, behind the output's parasitic pole. The CDS
sample is the change of aop - aon from R opening to the next H opening, divided onto X by
C_cds / (C_cds + C_X). In steady state the held output leaves no error at H, so the hold factor
does not enter the gain.

R loads the output with C_cds while it is closed, and when it closes it returns X to vcm and pulls
the output by C_cds X over the closed load. The charge is conserved, but the output's level in the
window moves, and G_o (mostly the servo's lead path, which passes R2 / (R1 + R2) of aop at f_ch)
turns that into about 0.2 dB less gain. The model therefore takes the periodic steady state of the
piecewise-linear system over one period, with matrix exponentials for each stretch between edges,
and reads X when H opens. With R parked open the same model reduces to the sum over the harmonics
of f_ch of the core's transfer times the input's Fourier coefficients, which the bench prints as
``model_unswitched_gain_db``. A transient of the core and CDS with the chopped drive at typ, eight
periods long and run once outside the bench, gave 35.59 dB with R parked open and 35.35 dB with R
switching, against 35.66 and 35.48 dB from the model. Its windows still moved by about 0.01 dB a
period at the end.

Other figures
-------------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Model
   * - Offset
     - Differential charge steps of R on X and of H on the held outputs, the R line's coupling onto
       the held outputs while R is closed, and the chopper's differential disturbance at each
       transition taken through the same path as the signal. A constant at the output cancels in
       1 - z^-1, and a drift leaves its slope times the window.
   * - Tone at f_ch
     - Fundamental of the R line's coupling step over the part of the period that R is closed.
   * - Noise at 1 kHz
     - The .noise spectrum of aop - aon in the window, folded by ``noise.folded_density`` through the
       window and the sampling, divided onto X, plus the kT/C of the reset sample (C_cds in series
       with C_o) and of the hold sample.
   * - Wake-up
     - Two synchroniser clocks, N_B bypass clocks and the first full window, then one period for each
       H pulse until the error is within 1%, with the hold factor a = C_ht / (C_cds C_o / (C_cds +
       C_o) + C_ht) left after each pulse.

The model leaves out the servo's re-centring after its bypass, the amplifier's slewing and output
swing, the mismatch of the core, and clock coupling other than that of the R line onto the held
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
     - bias and core, driven through 500 ohm, CDS parked in its window
     - G_m / C_o and the three poles from the transfer (100 kHz to 20 MHz), C_o from the output
       impedance (1 to 3 MHz)
   * - ``benches/model/clock.sp``
     - clockgen with its next stages, the sequencer's outputs from kit buffers
     - edge times of H, phi1, phi2 and R in one period
   * - ``benches/model/cds.sp``
     - CDS on a stand-in amplifier output through rhigh, R and H from kit drivers
     - C_cds, C_X and C_ht from three AC states at 10 kHz, charge steps of R and H, R line coupling
   * - ``benches/model/chopper.sp``
     - chopper on the shunt inputs into bias and core
     - area of each input's disturbance after one transition
   * - ``benches/model/noise.sp``
     - static copy of the channel in the window, as the noise bench
     - output noise spectrum of aop - aon, 10 Hz to 100 MHz

The transfer s / H is a cubic in s with real coefficients, so it is fitted by weighted linear
least squares. The lowest root is the output conductance and the middle one the C_s corner.

Results
-------

Each column is one run of the model bench (``signoff sim signoff/fosse_chop.toml model``) on the
extracted core, with the other blocks as schematics, and each level read about 40 us after its
release (typ alone, the other three corners together, six runs at a time on eight cores). The
clean-clone sign-off run gives the same figures.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - typ
     - slow_cold
     - slow_hot
     - fast_hot
   * - model gain
     - 35.48 dB
     - 35.66 dB
     - 33.86 dB
     - 34.81 dB
   * - model gain with R parked open
     - 35.66 dB
     - 35.77 dB
     - 34.04 dB
     - 35.11 dB
   * - transistor gain, settled
     - 35.35 dB
     - 35.47 dB
     - 33.65 dB
     - 34.66 dB
   * - gain error, model against transistors
     - 0.13 dB
     - 0.19 dB
     - 0.20 dB
     - 0.15 dB
   * - model offset, nominal devices
     - -4.55 uV
     - -4.04 uV
     - -4.94 uV
     - -5.35 uV
   * - model tone at f_ch
     - 4.17 uV
     - 3.73 uV
     - 4.57 uV
     - 4.91 uV
   * - model noise at 1 kHz
     - 23.6 nV/rtHz
     - 20.4 nV/rtHz
     - 26.5 nV/rtHz
     - 29.9 nV/rtHz
   * - model wake-up
     - 15.98 us
     - 15.98 us
     - 15.98 us
     - 15.98 us
   * - G_m, C_o
     - 295 uS, 3.10 pF
     - 321 uS, 3.37 pF
     - 222 uS, 3.38 pF
     - 249 uS, 2.82 pF
   * - C_s corner, G_o
     - 389 kHz, 0.79 uS
     - 399 kHz, 0.49 uS
     - 273 kHz, 0.71 uS
     - 354 kHz, 1.29 uS
   * - C_cds, C_X, C_ht, hold factor
     - 4.50 pF, 80 fF, 0.68 pF, 0.269
     - 4.94 pF, 82 fF, 0.73 pF, 0.266
     - 4.95 pF, 83 fF, 0.73 pF, 0.266
     - 4.05 pF, 76 fF, 0.62 pF, 0.272
   * - ngspice CPU of the bench
     - 509 s
     - 516 s
     - 522 s
     - 520 s

The CPU times were taken with other runs on the machine, and the 100 us channel transient takes
most of each. With the earlier 58 us record every transistor gain was refused, because its 0 V
level still moved 0.18 to 0.34 mV over the averaged periods.

The model's wake-up of 15.98 us leaves out the servo's re-centring after its bypass. The wakeup
bench gives 25.98 us at typ and slow_hot on the extracted core, and the difference is that tail.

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
and N_V. Each charge step is drawn per side with a relative sigma of the kit's V_T sigma of its
NMOS (3.9 mV um over the square root of W L) over a 0.25 V overdrive.
