fosse-chop datasheet
====================

fosse-chop is a chopper-stabilised amplifier with correlated double sampling for the IHP SG13G2
process. It reads the microvolt drop across an on-die metal shunt and holds it, amplified about 60
times, on a differential output that a power manager samples once per read. A transmission-gate
chopper moves the input to the 500 kHz clock, a fully differential folded-cascode amplifier with a
split-source coupling capacitor gains it, and a series-capacitor CDS brings it back to baseband onto
a hold capacitor once per clock period. The amplifier's offset and 1/f noise are cancelled by the
CDS, and a low-pass DC servo keeps the amplifier's own offset from saturating it. A wake-up
sequencer in sg13g2_stdcell brings the channel up after power-down and asserts ``valid``.

.. image:: core_layout.png
   :width: 160

Ports
-----

==========  =========  ====================================================================
Port        Direction  Function
==========  =========  ====================================================================
vdd, vss    supply     1.08 to 1.32 V, one supply for the analog blocks and the logic
inp, inn    input      shunt sense, common mode 0.6 to 0.7 V, up to +-5 mV differential,
                       100 ohm source each
clk         input      500 kHz, 50% duty, running in power-down as well
iref        input      5 uA sunk into the IP, off in power-down
pd          input      power-down, active high, asynchronous, high while vdd ramps
outp, outn  output     held output, outp - outn = G (inp - inn), common mode at vcm, for a
                       load of 200 fF a side
valid       output     asserted N_V = 6 counted clocks after a release; the held output can
                       still be more than 1% from its final value then (Wake-up)
==========  =========  ====================================================================

Operating conditions
--------------------

=====================  ===========================================
Condition              Range
=====================  ===========================================
supply                 1.08 to 1.32 V
temperature            -20 to 100 C
input common mode      0.6 to 0.7 V
input                  -5 to +5 mV differential
clock                  500 kHz
reference              5 uA
=====================  ===========================================

Operation
---------

The held output is written during H (10 to 20 ns after each rising edge of clk). It also steps
slightly at each falling edge, when R opens, and that step is part of the tone at f_ch. After a
release of pd the sequencer's reset is held until its gated rail is up, then released through a
two-flip-flop synchroniser clocked by phi1. The CDS reset is held until the synchroniser releases,
the servo's low-pass is bypassed for N_B = 2 further clocks, and ``valid`` is registered on the
falling edge of the sixth counted clock (N_V = 6), so it never moves during H. ``pd`` drops
``valid`` at once and parks the phases with R closed.

=====================  ===========  ============  ========
Sequencer state        cds_hold     lpf_bypass    valid
=====================  ===========  ============  ========
power-down, reset      1            1             0
counts 0 to N_B - 1    0            1             0
counts N_B to N_V - 1  0            0             0
count N_V              0            0             1 at the next falling edge
=====================  ===========  ============  ========

Performance
-----------

Every figure below is from the clean-clone sign-off run of this tree (``signoff run`` on
``signoff/fosse_chop.toml`` and ``signoff/core.toml``), with the amplifier core as its extracted
layout (capacitance only) and the other blocks as schematics with estimated wire loads, unless the
source column says otherwise. The corners are typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C,
slow passives), slow_hot (ss, 1.08 V, 100 C, slow passives) and fast_hot (ff, 1.32 V, 100 C, fast
passives). A held level is the mean of four clock periods that agree with each other and with the
two periods after them within 0.12 mV, the kT/C noise of one reading. Where a record still moved
by more, the bench gives no figure and the table says by how much it moved, and a row that is seen
to fail says so in words.
The plots are drawn by ``scripts/datasheet_plots.py`` (``make datasheet``) from the records of the
same run, and the layout picture by ``layout/core_png.py``.

.. list-table::
   :header-rows: 1
   :widths: 26 11 10 10 10 10 23

   * - Parameter
     - Limit
     - typ
     - slow_cold
     - slow_hot
     - fast_hot
     - Source, bench
   * - settled gain, 0 V to +1 mV
     - >= 30 dB
     - 35.35 dB
     - 35.47 dB
     - 33.65 dB
     - 34.66 dB
     - extracted core, gain
   * - full-scale gain, -5 to +5 mV, after valid
     - >= 30 dB
     - 35.35 dB
     - no figure (moves 0.30 mV)
     - no figure (0.15 mV)
     - no figure (0.18 mV)
     - extracted core, channel
   * - held output error when valid rises, -5 mV, first release after power-up (fails after an
       earlier read, +1 mV after a -5 mV read, see Wake-up)
     - <= 1%
     - 0.36%
     - no figure
     - no figure
     - no figure
     - extracted core, channel
   * - wake-up to within 1%, +1 mV after a 23 us read at -5 mV and 1 us of power-down, against
       the level 41 to 53 us after the release (see Wake-up)
     - <= 20 us (stretch 10)
     - fails, 25.98 us
     - fails, the level moves 0.14 mV
     - fails, 25.98 us
     - fails, the level moves 0.26 mV
     - extracted core, wakeup
   * - input-referred noise at 1 kHz, estimate
     - <= 60 nV/rtHz (stretch 35)
     - 24.4 nV/rtHz
     - 21.3 nV/rtHz
     - 27.6 nV/rtHz
     - 31.0 nV/rtHz
     - extracted core, noise
   * - residual input offset, untrimmed, over mismatch
     - <= 100 uV
     - fails (30 samples)
     - fails (10 samples)
     - 
     - fails (10 samples)
     - extracted core, offset (over mismatch below)
   * - tone at f_ch, input-referred, 30 samples
     - <= 10 uV
     - no figure
     - 
     - 
     - 
     - extracted core, offset
   * - power-down current, clock running
     - <= 300 nA
     - 
     - 
     - 
     - 161 nA
     - extracted core, powerdown
   * - active supply current
     - <= 150 uA
     - 63.8 uA
     - 
     - 
     - 
     - extracted core, supply
   * - CMFB phase margin, worse R state
     - >= 45 deg
     - 71.7 deg
     - 72.7 deg
     - 72.3 deg
     - 72.8 deg
     - schematic core, cmfb_loop
   * - servo phase margin, low-pass in place
     - >= 45 deg
     - 85.6 deg
     - 87.2 deg
     - 86.2 deg
     - 83.2 deg
     - schematic core, dc_loop
   * - servo phase margin, low-pass bypassed
     - >= 45 deg
     - 98.8 deg
     - 98.2 deg
     - 98.0 deg
     - 99.4 deg
     - schematic core, dc_loop
   * - servo loop gain at 1 kHz
     - >= 20 dB
     - 25.2 dB
     - 21.9 dB
     - 23.7 dB
     - 29.3 dB
     - schematic core, dc_loop
   * - core window gain at f_ch, CDS as load
     - >= 24 dB
     - 27.38 dB
     - 27.26 dB
     - 25.07 dB
     - 27.09 dB
     - extracted core alone, window
   * - model gain error against the transistors
     - <= 0.5 dB
     - 0.13 dB
     - 0.19 dB
     - 0.20 dB
     - 0.15 dB
     - model and extracted core, model

The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are
silent in a transient. The amplifier's ``.noise`` spectrum at aop - aon, with the chopper in phi1
and the CDS in its window, is folded through the window's weighting and the sampling, the kT/C of
the reset and hold samples is added, and the sum is divided by the gain that the same bench
measures in its own transient.

Over mismatch
-------------

The offset bench runs 30 fixed-seed mismatch samples at typ and ten each at slow_cold and
fast_hot. In each sample the channel is released with 0 V input, read for offset and tone, powered
down, and released again with +1 mV for the wake-up, the error when ``valid`` rises and the gain.

The offset fails at typ, slow_cold and fast_hot. The DC servo re-centres the amplifier's own offset
for tens of us after its bypass, and the CDS reads that slope as signal (design review R5, R13).
Over the averaged periods, 10 to 18 us after the release, the held 0 V level moved 0.31 to 113 mV in
the 30 samples at typ (5 uV to 1.9 mV referred to the input), 0.16 to 63 mV in the ten at fast_hot
and 0.22 to 93 mV in the ten at slow_cold. In some samples the held 0 V level is therefore beyond
100 uV referred to the input while it still moves. The wake-up and the error when ``valid`` rises
fail for the same reason, because in some samples the held +1 mV output is still more than 1% from
its final value when ``valid`` rises and 20 us after the release. The tone and the gain have no
figure, because the bench reads them only from settled levels. The figure shows the held output of
the 30 samples at typ from the release to the second power-down. The model puts the offset of the
switches' charge injection at -4.5 uV and its spread over 1,000 draws of the switch charges at 0.02
uV, which leaves out the core's own mismatch and the servo.

.. image:: offset_samples.png

Wake-up
-------

The wake-up fails at every corner. The wakeup bench reads -5 mV for 23 us after a release, powers
the channel down for 1 us and releases it with +1 mV. Its final level is the held output 41 to 53
us after the release. After an earlier read that level is not yet the settled +1 mV level, because
the held output overshoots the level of a read without that history and returns over tens of us
while the servo re-centres after its bypass (design review R5, R14). The wake-up is longer after a
longer read. Against that level the held output enters and stays within 1% 25.98 us after the
release at typ and at slow_hot, above the 20 us limit. ``valid`` rises 17 us after the release,
while the held output is still more than 1% from that level. At slow_cold and fast_hot
the level still moves 0.14 and 0.26 mV over its averaged periods, and the row fails there too.
The model, which leaves that tail out, gives 15.98 us at every corner. Two attempts at the 10 us
stretch row (a one-flip-flop synchroniser with N_B = 1, and the same with a faster servo during the
bypass) left the held output 15 and 33% short 10 us after the release.

.. image:: wakeup.png

Gain and model
--------------

The model (``python/fosse_chop/model.py``) takes its parameters at each corner from block runs on
the same netlist, and the model bench compares its gain with the transistor channel's settled
gain. It agrees within 0.13 to 0.20 dB at the four corners against the 0.5 dB limit.

===================================  ==========  ==========  ==========  ==========
Model figure                         typ         slow_cold   slow_hot    fast_hot
===================================  ==========  ==========  ==========  ==========
gain                                 35.48 dB    35.66 dB    33.86 dB    34.81 dB
offset, nominal devices              -4.55 uV    -4.04 uV    -4.94 uV    -5.35 uV
tone at f_ch                         4.17 uV     3.73 uV     4.57 uV     4.91 uV
noise at 1 kHz                       23.6 nV     20.4 nV     26.5 nV     29.9 nV
wake-up, without the servo's tail    15.98 us    15.98 us    15.98 us    15.98 us
===================================  ==========  ==========  ==========  ==========

The records too long for CI come from the model, with the parameters that the model bench fitted
in the sign-off run (``python3 -m fosse_chop.model_records`` on that run's fits, which ``make
model`` also runs). The model is linear, so over -5 to +5 mV in 0.5 mV steps the held output is
the gain times the input (-297 to +297 mV at typ), with 309 mV peak to peak on aop - aon at full
scale. Over 1,000 draws (seed 1) of the per-side charges of the reset, hold and chopper switches,
the largest offset is 4.61, 4.07, 5.01 and 5.72 uV at typ, slow_cold, slow_hot and fast_hot, and
the tone stays at the 3.7 to 4.9 uV of the R line's planted coupling in every draw. With the hold
factor of 0.27, ``valid`` needs N_V at least N_B + 4 for an error under 1% (0.53% at N_V = N_B + 4,
1.95% at N_B + 3), and each bypass clock adds 2 us to the wake-up (13.98 us at N_B = 1, 15.98 us at
N_B = 2).

.. image:: gain_corners.png

Noise
-----

.. image:: noise_spectrum.png

The spectrum is the amplifier's output noise before folding. The CDS folds the band around f_ch
(dotted) to baseband, and the 1/f region below it is cancelled by 1 - z^-1.

Sequencer
---------

The sequencer contains six flip-flops and a Gray counter, so that ``lpf_bypass`` is decoded without
a glitch. Its self-checking testbench around a model of the analog side releases power-down at 15
points of a clock period, powers down again within the sequence and after ``valid`` and glitches
``pd``, on the RTL and on the gate netlist. The kit's stock OpenROAD flow places and routes it in a
91.2 x 94.5 um die (core 55.7 x 56.7 um, set by the power grid) with 463 um2 of cells.

=========================================  ==========  ==========
Check                                      Limit       Result
=========================================  ==========  ==========
testbench, failed checks                   0           0
Icarus reset test, unknown outputs         0           0
setup slack, slow corner, 5% derate        >= 0 ns     19.37 ns
hold slack, fast corner, 5% derate         >= 0 ns     0.133 ns
routing, DRC and antenna violations        0           0
=========================================  ==========  ==========

Open items
----------

The DC servo still re-centres for tens of us after its bypass and after every change of input
(design review R5). Its tail makes the wake-up fail (25.98 us against 20 us after a 23 us read),
keeps the full-scale levels moving at slow_cold, slow_hot and fast_hot, and makes the offset, the
wake-up and the error when ``valid`` rises fail over mismatch, while the tone over mismatch has no
figure yet. The R timing that would cut the planted R-line coupling (design review R9) is not in the
clock generator. These rows, with the run time of the sign-off run, stand in ``signoff/pending``
with their figures, and the attempts at each are in the design notes.
