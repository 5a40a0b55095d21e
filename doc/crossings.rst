Crossings
=========

The corners that CI runs (typ, slow_cold, slow_hot, fast_hot) take the ends of the supply,
temperature and process ranges together. The crossings below take them against each other: slow
devices cold, fast devices hot at the low supply, fast devices cold at the high supply, and the
passives at the opposite end from the transistors. Each block is run alone in its shortest bench,
loaded by its next stage, and the whole channel is run once at each crossing. The figures are from
the schematic netlists with estimated wire loads, except the channel's in the last run, whose core
is the extracted layout.

``make crossings`` runs every bench below at every crossing with ``signoff sim`` on
``benches/crossings.toml``, two ngspice runs at a time, and prints the figures and the table of the
rows that hold at every crossing. The last run, with six ngspice runs at a time in place of two,
took about 12 minutes of wall time, most of it the six channel transients. The configuration sits outside ``signoff/`` so that CI does not run it, and it
holds the same ``[spice]``, ``[library]`` and ``[[cell]]`` entries as ``signoff/fosse_chop.toml``.
Records are left in ``build/signoff/crossings/spec/BENCH/CROSSING``.

Corners
-------

vicm is the input common mode that the benches apply.

============  =======  ======  =======  ========  ====  ======
Crossing      Process  vdd     Temp     res, cap  hbt   vicm
============  =======  ======  =======  ========  ====  ======
typ           tt       1.2 V   27 C     typical   typ   0.65 V
ss_cold       ss       1.08 V  -20 C    wcs       wcs   0.7 V
ff_hot_low    ff       1.08 V  100 C    bcs       bcs   0.6 V
ff_cold       ff       1.32 V  -20 C    bcs       bcs   0.65 V
ss_fast_rc    ss       1.08 V  100 C    bcs       wcs   0.7 V
ff_slow_rc    ff       1.32 V  100 C    wcs       bcs   0.6 V
============  =======  ======  =======  ========  ====  ======

typ is run as the reference for each bench.

Run on the current blocks
-------------------------

The last ``make crossings`` ran on the blocks as they stand: CMFB sense pairs of 8/1 um, C_s and
C_f as cross-connected halves, the Gray-coded sequencer, and the channel bench that reaches each
input level from its own power-down release and refuses a held output that still moves. The
figures that these changes moved are below. The chopper, CDS and clock generator figures, the
sequencer's counts and every bias line and current other than the CMFB's are the same as in the
first run further down, to the digits printed there.

===============================  =====  =======  ==========  =======  ==========  ==========
Figure                           typ    ss_cold  ff_hot_low  ff_cold  ss_fast_rc  ff_slow_rc
===============================  =====  =======  ==========  =======  ==========  ==========
CMFB phase margin (deg)          71.7   72.3     72.9        71.3     73.2        72.7
servo phase margin (deg)         85.6   86.5     83.5        84.5     82.3        87.5
servo bypassed, margin (deg)     98.8   97.7     99.3        99.1     98.6        99.3
servo loop gain at 1 kHz (dB)    25.2   22.2     28.9        27.7     29.0        23.6
CMFB tail margin (V)             0.184  0.078    0.177       0.273    0.095       0.297
quiescent output CM (V)          0.595  0.511    0.543       0.670    0.512       0.678
vcm (V)                          0.598  0.539    0.540       0.659    0.537       0.660
===============================  =====  =======  ==========  =======  ==========  ==========

The wider sense pairs give the CMFB tails 65 to 80 mV more margin at the slow crossings, and the
quiescent common mode now sits 28 mV below vcm at ss_cold (it was 64.5 mV below at full scale in
the first run, and the tail margin was 13 mV).

The channel was run again at every crossing with the bench that reads each level about 40 us
after its release, in a 100 us record solved with KLU, on the extracted core. It gave a figure at
typ only: 35.35 dB of full-scale gain and a held error of 0.36% when valid rises. At the other
crossings the extractor refused a level that still moved over its averaged periods:

============  =========  ======================  =========
Crossing      Level      Averaged periods        Movement
============  =========  ======================  =========
ss_cold       +5 mV      87.1 to 95.1 us         0.271 mV
ff_hot_low    -5 mV      37.1 to 45.1 us         0.185 mV
ss_fast_rc    -5 mV      37.1 to 45.1 us         0.218 mV
ff_slow_rc    +5 mV      87.1 to 95.1 us         0.144 mV
============  =========  ======================  =========

The moving levels are the servo's re-centring after the bypass (design review, R5 and R12), which
stays open. At ff_cold ngspice stopped with "timestep too small" at 69 us. The chopper, CDS, clock
generator, loop and bias figures of the same run are those printed above and in the first run, to
the digits printed there. The bias bench reads device operating points by instance name, so it was
run with ``--schematic`` for this table; with the extracted core it stops on the renamed devices.

In the run before, the channel bench read each level 20 to 28 us after its release. On the
extracted core its extractor refused the -5 mV level, whose held output still moved by 0.138,
0.243, 0.123, 0.162, 0.138 and 0.133 mV over the averaged periods from 23 to 31 us at typ,
ss_cold, ff_hot_low, ff_cold, ss_fast_rc and ff_slow_rc, against 0.12 mV. On the schematic core
with its estimated wire loads it moved by 0.58, 0.57, 0.28, 0.24 and 0.50 mV at typ, ss_cold,
ff_hot_low, ss_fast_rc and ff_slow_rc, and at ff_cold ngspice stopped at 73 us. The full-scale
gain, valid error and output levels of the channel below are from the first run, on the earlier
blocks and the earlier channel bench (-5 mV, then a step to +5 mV, read without a settling check).

First run
---------

The tables below are from the first run, before the CMFB, C_s and C_f changes.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Bench
     - Block
     - Stimulus and load
   * - ``block_chopper``
     - chopper
     - DC sweep of a test current through 10 kohm of rhigh into each output, with the phases held
       in each state by kit buffers. Inputs come from the shunt model at vicm, and the outputs
       drive the core, biased by the bias block.
   * - ``cmfb_loop``
     - core (amp, servo, cmfb)
     - Existing AC bench with a Tian probe at the CMFB output.
   * - ``dc_loop``
     - core (amp, servo, cmfb)
     - Existing AC bench of the servo loop in both modes.
   * - ``block_cds``
     - cds
     - 12 us transient. aop and aon come from pulse sources through 100 kohm of rhigh onto 2.7 pF
       of C_L, R and H from kit buffers and gates, vcm from a 50 kohm rhigh divider, and the
       outputs drive 200 fF.
   * - ``block_bias``
     - bias
     - Operating point with iref at 5 uA from a PMOS mirror and the lines loaded by the core and
       the CDS, then again in power-down.
   * - ``block_clockgen``
     - clockgen and sequencer
     - 22.5 us transient from power-up, with pd released at 3.02 us just after a clock rise and
       the phases driving the chopper and the CDS.
   * - ``channel``
     - whole channel
     - Existing 50 us transient, -5 mV then +5 mV.

The CDS bench parks R closed until the clock fall at 6 us, as ``cds_hold`` does, and then runs R
and H at the channel's timing. Its H pulse lasts 11 ns, the shortest that the clock generator
gives at any crossing. The hold factor is the share of the difference between X and the held
output that is left after one H pulse, taken differentially. The first pulse after the reset ends
sees the largest error, so its figure is the one quoted. Later pulses see a smaller error, and the
H gate's charge injection raises their ratio.

The bias bench takes its currents from the device operating points (``@n...[ids]``), so it depends
on the instance names inside ``bias`` and ``core``. Its output range is the range of aop that keeps
both cascodes of the amplifier saturated at the quiescent point (sink drain plus the NMOS
cascode's saturation voltage, folding node less the PMOS cascode's), and the CMFB tail margin is
its drain-source voltage less its saturation voltage at the quiescent point.

Agreement at typ
----------------

Each block bench was checked against the channel at typ before the crossings were run.

- Clock generator: every phase gap agrees with the channel bench within 0.02 ns at typ and
  0.04 ns at every crossing, the H width within 0.05 ns (14.38 ns against 14.33 ns at typ), and
  ``valid`` rises at the same time to 1 ns.
- Chopper: 407 ohm for each gate at typ. The channel bench does not print R_on.
- Bias: the bias block draws 17.2 uA and the core 45.7 uA, 63.0 uA together, against 63.7 uA for
  the whole channel in the supply bench of the last sign-off run (README). Tails carry 15.1 uA, sources 20.1 uA and sinks 4.0 uA,
  as planned.
- CDS: the hold factor is 0.266 at typ, against 0.26 from C_ht / (C_cds C_L / (C_cds + C_L) + C_ht)
  with the drawn values. In the channel record at typ, the first whole period after the +5 mV
  step leaves 0.31 of the error, and later periods settle more slowly (0.36 to 0.48) because the
  core itself is still settling.

Results
-------

Chopper
~~~~~~~

On-resistance of each transmission gate at mid-rail, from ``block_chopper``. The four gates read
the same to five digits, since no mismatch is drawn. The limit of the plan is 1 kohm at typ.

================  =====  =======  ==========  =======  ==========  ==========
Figure            typ    ss_cold  ff_hot_low  ff_cold  ss_fast_rc  ff_slow_rc
================  =====  =======  ==========  =======  ==========  ==========
R_on (ohm)        407    1548     464         190      1203        254
================  =====  =======  ==========  =======  ==========  ==========

Every gate conducts at every crossing. R_on exceeds 1 kohm at ss_cold and ss_fast_rc, where the
limit does not apply. The noise bench, whose budget assumes 1 kohm, was not run at the crossings.

Core
~~~~

From ``cmfb_loop`` and ``dc_loop``. Phase margins are the worse of the R states.

===============================  =====  =======  ==========  =======  ==========  ==========
Figure                           typ    ss_cold  ff_hot_low  ff_cold  ss_fast_rc  ff_slow_rc
===============================  =====  =======  ==========  =======  ==========  ==========
CMFB phase margin (deg)          73.6   73.7     76.0        73.3     76.7        74.5
servo phase margin (deg)         85.7   86.6     83.6        84.5     82.3        87.5
servo bypassed, margin (deg)     98.8   97.8     99.3        99.1     98.6        99.3
servo loop gain at 1 kHz (dB)    25.2   22.2     28.9        27.7     29.0        23.6
===============================  =====  =======  ==========  =======  ==========  ==========

Every margin is above 45 deg and the loop gain above 20 dB at every crossing.

CDS
~~~

From ``block_cds``. The window is X (differential) just before the third H pulse.

===============================  =====  =======  ==========  =======  ==========  ==========
Figure                           typ    ss_cold  ff_hot_low  ff_cold  ss_fast_rc  ff_slow_rc
===============================  =====  =======  ==========  =======  ==========  ==========
hold factor, first pulse         0.266  0.263    0.267       0.268    0.265       0.265
hold factor, third pulse         0.298  0.257    0.332       0.326    0.310       0.292
window (mV)                      160    131      184         175      184         151
X less vcm when R opens (mV)     0.21   0.54     0.14        0.09     0.26        0.19
X within 1 mV of vcm after (ns)  23     42       36          10       39          17
===============================  =====  =======  ==========  =======  ==========  ==========

X is reset to vcm within 42 ns of R closing at every crossing, far inside the R phase of about
1 us. The hold factor stays at 0.263 to 0.268 with an 11 ns H pulse.

Bias
~~~~

From ``block_bias``, with the core and the CDS as its load and pd low. R and H are held closed,
so that the held outputs have a DC path to vcm.

===============================  =====  =======  ==========  =======  ==========  ==========
Figure                           typ    ss_cold  ff_hot_low  ff_cold  ss_fast_rc  ff_slow_rc
===============================  =====  =======  ==========  =======  ==========  ==========
vbn (V)                          0.397  0.450    0.339       0.366    0.425       0.340
vbp (V)                          0.688  0.521    0.643       0.840    0.553       0.877
vpc (V)                          0.510  0.373    0.435       0.673    0.353       0.663
vnc (V)                          0.455  0.501    0.402       0.417    0.494       0.410
vcm (V)                          0.598  0.539    0.540       0.659    0.537       0.660
iref (uA)                        5.04   5.00     5.04        5.08     5.01        5.07
vbp diode (uA)                   2.57   2.27     2.70        2.80     2.41        2.83
vpc diode (uA)                   1.49   1.23     1.63        1.70     1.35        1.72
vnc diode (uA)                   2.11   1.84     2.21        2.32     1.96        2.33
vcm divider (uA)                 11.1   7.2      15.6        14.6     15.4        11.6
input pair tail (uA)             15.1   14.6     15.5        15.5     15.1        15.6
PMOS source (uA)                 20.1   17.6     21.3        21.8     19.0        22.3
folded branch, sink (uA)         3.99   2.19     4.60        5.17     3.01        5.48
CMFB tail (uA)                   1.85   1.55     2.04        2.02     1.75        2.12
servo tail (uA)                  0.97   0.73     1.16        1.14     0.87        1.20
bias supply (uA)                 17.2   12.5     22.1        21.4     21.1        18.5
core supply (uA)                 45.7   39.2     48.8        50.1     42.8        51.5
output range, low (V)            0.364  0.335    0.421       0.312    0.447       0.425
output range, high (V)           0.829  0.756    0.647       0.985    0.645       0.882
quiescent output CM (V)          0.597  0.506    0.546       0.675    0.509       0.686
CMFB tail margin (V)             0.116  0.013    0.102       0.214    0.014       0.222
===============================  =====  =======  ==========  =======  ==========  ==========

In power-down, from the operating point with pd high and iref off:

===============================  =====  =======  ==========  =======  ==========  ==========
Figure                           typ    ss_cold  ff_hot_low  ff_cold  ss_fast_rc  ff_slow_rc
===============================  =====  =======  ==========  =======  ==========  ==========
bias leakage (nA)                0.34   0.03     12.2        0.64     0.50        14.2
core and CDS leakage (nA)        0.19   0.01     20.5        0.20     5.16        22.9
vcm, floating (V)                0.64   0.54     0.99        0.70     0.96        1.10
===============================  =====  =======  ==========  =======  ==========  ==========

The highest leakage, 37.1 nA at ff_slow_rc, is inside the plan's 80 nA share for bias, amp, CMFB,
CDS and vcm divider. These are steady-state figures. vcm floats up in power-down, and a short
power-down may not reach that state.

Clock generator and sequencer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From ``block_clockgen``. Gaps are between 50% crossings at the clock rise at 21 us and the clock
fall at 22 us. Times are from the start of the run, and clocks are counted from the end of
``cds_hold``.

===============================  ======  =======  ==========  =======  ==========  ==========
Figure                           typ     ss_cold  ff_hot_low  ff_cold  ss_fast_rc  ff_slow_rc
===============================  ======  =======  ==========  =======  ==========  ==========
H width (ns)                     14.4    19.4     11.1        11.2     11.1        18.4
H to phi2 at rise (ns)           1.21    1.58     1.32        0.92     1.51        1.32
phi2 to phi1 at rise (ns)        3.74    3.56     5.35        2.77     6.08        5.04
phi1 to R at rise (ns)           0.44    0.63     0.43        0.29     0.61        0.36
R to phi1 at fall (ns)           2.65    4.01     2.65        1.78     3.78        2.13
phi1 to phi2 at fall (ns)        0.48    0.81     0.45        0.30     0.75        0.34
cds_hold falls (us)              7.020   7.026    7.019       7.016    7.020       7.026
lpf_bypass falls (us)            11.020  11.026   11.019      11.015   11.020      11.025
valid rises (us)                 20.004  20.006   20.004      20.002   20.006      20.003
release to cds_hold (clocks)     2.00    2.00     2.00        2.00     2.00        2.00
cds_hold to lpf_bypass (clocks)  2.00    2.00     2.00        2.00     2.00        2.00
cds_hold to valid (clocks)       6.49    6.49     6.49        6.49     6.49        6.49
lowest R under cds_hold (V)      1.194   1.075    1.075       1.313    1.076       1.314
===============================  ======  =======  ==========  =======  ==========  ==========

The sequencer follows its counts at every crossing: two clocks of synchroniser, N_B = 2 clocks of
bypass after the reset, and ``valid`` on the falling edge after N_V = 6 counts. R stays closed
under ``cds_hold``. The H width stays within the planned 10 to 20 ns, and the non-overlap gap
from phi2 to phi1 at the rise stays above 2 ns (2.77 ns at ff_cold).

Whole channel
~~~~~~~~~~~~~

From ``channel``. The lowest and highest single-ended levels of aop and aon after ``valid`` are
read from the bench's record (``wave.txt``), which the bench does not print, and the common-mode
error is the mean common mode less vcm from ``block_bias`` at the same crossing.

===============================  ======  =======  ==========  =======  ==========  ==========
Figure                           typ     ss_cold  ff_hot_low  ff_cold  ss_fast_rc  ff_slow_rc
===============================  ======  =======  ==========  =======  ==========  ==========
full-scale gain (dB)             35.39   35.51    34.42       35.89    34.18       34.40
held error at valid (%)          0.70    0.62     0.63        0.85     0.61        0.67
valid rises (us)                 20.004  20.006   20.004      20.002   20.006      20.003
H width (ns)                     14.33   19.33    11.14       11.21    11.08       18.40
H to phi2 at rise (ns)           1.20    1.56     1.31        0.91     1.50        1.32
phi2 to phi1 at rise (ns)        3.73    3.52     5.34        2.76     6.06        5.04
phi1 to R at rise (ns)           0.44    0.63     0.44        0.29     0.61        0.37
R to phi1 at fall (ns)           2.65    4.02     2.66        1.78     3.79        2.13
phi1 to phi2 at fall (ns)        0.48    0.81     0.45        0.30     0.74        0.34
aop, aon common mode, mean (V)   0.593   0.474    0.548       0.693    0.500       0.693
common mode, lowest (V)          0.580   0.412    0.545       0.671    0.482       0.683
common mode, highest (V)         0.598   0.513    0.551       0.734    0.509       0.710
common-mode error (mV)           -4.9    -64.5    +7.9        +34.0    -36.6       +33.0
lowest aop or aon (V)            0.442   0.266    0.437       0.573    0.374       0.585
highest aop or aon (V)           0.720   0.579    0.660       0.876    0.592       0.835
===============================  ======  =======  ==========  =======  ==========  ==========

The channel works at every crossing. The full-scale gain is at least 34.18 dB (ss_fast_rc) against
30 dB, and the held error when ``valid`` rises is at most 0.85% (ff_cold) against 1%.

Findings
--------

In the first run no block stopped working and no row was missed at the crossings. In the run on
the current blocks the channel gave no settled figure, as described above. The following are
listed because they are worse at a crossing than at the CI corners, or sit at the edge of a
device's range.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Finding
     - Figures
   * - The common mode of aop and aon falls well below vcm with slow devices at 1.08 V. The CMFB
       tails have almost no margin there, so the CMFB loses gain (design review, R8).
     - -64.5 mV at ss_cold and -36.6 mV at ss_fast_rc, with a CMFB tail margin of 13 mV and 14 mV
       at the quiescent point. The design review saw 40 to 50 mV at slow_cold and slow_hot.
   * - Full-scale aop and aon go below the level that keeps the NMOS cascode saturated with slow
       devices at 1.08 V (R8). The gain still holds, at 35.5 dB and 34.2 dB.
     - Lowest 0.266 V against 0.335 V at ss_cold, and 0.374 V against 0.447 V at ss_fast_rc. The
       design review saw 0.30 V.
   * - Full-scale aop or aon goes above the level that keeps the PMOS cascode saturated with fast
       devices at 1.08 V and 100 C, where the range is 0.42 to 0.65 V.
     - Highest 0.660 V against 0.647 V at ff_hot_low.
   * - The folded branch current falls with slow devices, because it is the difference of the
       PMOS source and the tail currents.
     - Sink 2.19 uA at ss_cold against 4 uA planned, and 3.01 uA at ss_fast_rc.
   * - The gap from phi1 opening to phi2 closing at the clock fall is shorter at the fast
       crossings than at the CI corners.
     - 0.30 ns at ff_cold and 0.34 ns at ff_slow_rc, below the 2 ns kept at the rise.
   * - R_on of the chopper gates exceeds the 1 kohm of the noise budget with slow devices.
     - 1548 ohm at ss_cold and 1203 ohm at ss_fast_rc.

Not run
-------

The gain, offset, wakeup, noise, powerdown and supply benches were not run at the crossings, and
no mismatch sample was run there. The noise figure at ss_cold and ss_fast_rc, where the chopper
gates exceed 1 kohm, is therefore not known. The power-down current of the whole channel with the
clock running was not run at ff_slow_rc, its worst crossing for leakage.
