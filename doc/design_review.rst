Design review
=============

The plan of the channel was reviewed before any circuit was drawn. Reviewers worked concrete cases
through the plan by hand (headroom, range, stability, start-up, the sequencer's order of events and
the CPU time of the longest run) and reported faults with a failing case. A second reading of the
plan added cases R1 to R4, and a review of the first landed channel, read against its run records,
added R5 to R11. A review of the drawn and modelled channel, read against its sign-off records, six
schematic transients and a behavioural comparison of one and two CDS paths, added R12 to R20. Their
fixes change the CDS to two paths, which has been built and run at typ but is not yet in the channel
(design notes, Two-path CDS). The table keeps each finding, the fix that the design carries or the
reason that it is still open, and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A 100 ns phase delay and a 50 ns hold pulse built from delay cells need about 270 cells, which
       leak several hundred nA at the fast hot corner and add 2000 transistors to the channel.
     - serious
     - Phases are ordered by logic, each edge waiting for the driven line of the edge before it. The
       hold pulse comes from a short one-shot. The clock generator holds at most 20 cells.
     - ``powerdown`` at fast_hot; ``channel`` prints the phase gaps; CPU time of ``channel`` in the
       CI log
   * - DR2
     - A common-mode loop sensing the held outputs sees only vcm, because the reset switch restores X
       every period, so a small current mismatch drives aop and aon into a rail.
     - serious
     - The CMFB senses aop and aon.
     - ``cmfb_loop``; ``channel`` prints the common mode of aop and aon
   * - DR3
     - During the hold pulse X sees C_cds in series with C_L, so the settling factor a is about 0.26 and
       valid at count 5 rose with a 7% error, on the edge that starts a transfer.
     - serious
     - C_cds and C_hold are sized by the series formula. N_V is 6, and valid is registered on the
       falling clock edge.
     - ``wakeup``; ``channel`` prints the held output's error when valid rises
   * - DR4
     - Low-frequency current noise of sources, sinks and tails is integrated over the window and is
       not cancelled by the difference of two samples.
     - serious
     - The noise estimate folds the whole .noise spectrum of aop and aon through the window weighting
       and the sampling, adds kT/C, and divides by the gain of the same run. The servo holds a loop
       gain of at least 10 at 1 kHz.
     - ``noise`` (prints the baseband share); ``dc_loop`` prints the loop gain at 1 kHz
   * - DR5
     - The kit's Liberty stops at fast -40 C, and flip-flop leakage scaled to fast_hot can exceed the
       power-down limit by itself.
     - serious
     - The sequencer sits on a gated rail behind a PMOS header, with always-on clamps on its outputs
       and its reset held until the rail is up. Cell leakage at fast_hot is simulated from the kit's
       cell netlists.
     - ``powerdown`` at fast_hot; ``wakeup`` from the gated state
   * - DR6
     - The servo drives C_L + C_cds while R is closed and C_L alone while it is open, so a loop sized for
       one state loses 15 to 28 degrees of margin in the other, more at fast_hot.
     - serious
     - The servo pair is degenerated with rhigh matched to the low-pass resistors, and the loop is
       sized at the heavier load.
     - ``dc_loop`` with R closed and open, low-pass in place and bypassed
   * - DR7
     - Minimum-size switches have R_on of 10 to 15 Mohm at slow_cold and mid-rail, so X never resets.
     - serious
     - Chopper, R and H are long-channel transmission gates.
     - ``gain`` and ``channel`` at slow_cold; ``offset``
   * - DR8
     - The held outputs float for most of the period, so 1 fF of unequal coupling from a phase line is
       a 31 uV tone at the input.
     - minor
     - The CDS schematic carries coupling from the phase lines to X and to the outputs, unequal by
       0.3 fF between the sides, so that the tone row sees it.
     - ``offset`` (tone)
   * - DR9
     - The gain formula G = G_m t_w / C_L ignores the C_s high-pass and the net window.
     - minor
     - Gain is taken from a transient in the same run.
     - ``gain``, ``channel``, ``noise``
   * - DR10
     - 120 sampled runs do not fit the CI time.
     - minor
     - One full-channel transient lasts at most 50 us of simulated time; planted circuit faults aim at
       single-run rows.
     - CI wall time
   * - R1
     - The servo re-centres after the bypass ends, because R starts to switch at the same moment, so
       the held output is not within 1% at 20 us.
     - serious
     - Held for the plan (wake-up 28 us at typ). The CDS reset now ends with the reset synchroniser,
       so R switches while the servo is still bypassed (wake-up 16 us at every corner, valid error
       0.63 to 0.70%). The wake-up bench runs 60 us and fails when its last five samples still move
       by more than 0.25%.
     - ``wakeup``; row ``valid_settled`` of the channel bench (at most 1% when valid rises)
   * - R2
     - Without a real hold capacitor the held node is the 200 fF load alone, and 0.3 fF of unequal
       coupling from the R line gives a tone above the limit.
     - serious
     - Held for the plan. cds carries a 0.4 pF C_hold, so C_ht is about 0.6 pF and a is 0.25.
     - ``offset`` (tone); block bench of cds (a = 0.252 at typ)
   * - R3
     - A noise figure taken as a band average lets excess flicker at 1 kHz pass.
     - serious
     - Held for the plan. The estimate sums the folded spectrum at 1 kHz and at every alias
       1 kHz + k f_ch, weighted by 4 sin^2(pi f t_w), and adds the kT/C density. The servo's loop gain
       at 1 kHz is printed by ``dc_loop``.
     - ``noise``; row ``servo_gain_1k`` of ``dc_loop`` (at least 20 dB at 1 kHz)
   * - R4
     - A noise bench with R closed loads the amplifier with C_L + C_cds and understates the window
       noise 2.5 times.
     - serious
     - Held for the plan. The static copy runs with R and H open, and X and the held outputs get
       their DC level from a 1 Tohm shunt on every node.
     - ``noise``
   * - R5
     - The bypass shorts only R1 of the servo's low-pass, so C_f holds a fifth of its final charge
       when the bypass ends. Under mismatch the servo re-centres for tens of us after valid, and
       its correction is integrated on C_L in each window.
     - serious
     - Open. Three attempts are recorded in the design notes: switches across R2 (C_f takes the
       instantaneous chopped output, not its mean), the same with a stronger degeneration (valid
       error 3.5 to 4.4% at the slow corners), and a low-pass that settles within the bypass
       (gain 29.6 dB at fast_hot). A fifth, a zero input during the bypass with C_f precharged on
       the output, settled the 0 V read but left the chopped output 0.42 of a half step off centre
       and the servo ringing. The servo keeps its first-cut low-pass, with C_f split. The gain,
       noise, channel, wake-up and model benches read each level about 40 us after its release,
       where the nominal 1 mV levels have settled at every corner. The full-scale levels at three
       corners, the wake-up and every mismatch sample still move.
     - ``gain``, ``noise`` and ``model`` met at every corner; ``channel`` at typ; ``wakeup`` and
       ``offset`` and ``channel`` away from typ refuse or miss, listed in ``signoff/pending``
   * - R6
     - Offset, tone and gain were averaged over held samples that still moved.
     - serious
     - Every settled level is the mean of four periods, which must agree with each other and with
       the two periods after them within 0.12 mV, the kT/C noise of one reading. Each level of a
       bench starts from its own power-down release, because a step within a read leaves a
       servo tail of tens of us, and is read about 40 us after it, except in the offset bench,
       whose 50 mismatch samples keep the 58 us record for run time.
     - pytest: a creeping record, a record that peaks and turns back, a peak inside the averaged
       periods, a settled record with a known offset, both orders of the two releases
   * - R7
     - The mismatch run was held at typ alone, and its records were too short for the servo.
     - serious
     - Rows ``offset_corners`` and ``tone_corners`` over ten fixed-seed samples at fast_hot and
       slow_cold. They read only settled records, so they stay open with R5.
     - ``offset`` at fast_hot and slow_cold
   * - R8
     - At the slow corners the common mode of aop and aon sits 40 to 50 mV below vcm and the CMFB
       tails have little headroom.
     - minor
     - The sense pairs are 8/1 um in weak inversion, which lifts their tails by about 60 mV. The
       channel bench prints the common-mode error and the lowest level of aop and aon.
     - ``channel``; ``make crossings`` (``block_bias`` prints the CMFB tail margin)
   * - R9
     - 4.5 of the 5.1 uV rms of tone come from the 0.3 fF planted on the R line.
     - minor
     - Open. A trial clock generator closed R only late in phi1 and met its own bench at every
       corner, but every channel transient with it stopped with "timestep too small" where R
       closed mid-phase. The clock generator is unchanged.
     - ``offset`` (tone); listed in ``signoff/pending``
   * - R10
     - Single MIMs for C_s and C_f put the bottom-plate load on one side only once extracted.
     - minor
     - C_s and C_f are two cross-connected halves each, in the schematic and in the drawn core.
     - LVS of the core (``signoff/core.toml``), and the planted fault that draws the C_s halves the
       same way round
   * - R11
     - A note said that m = 3 overstates the chopper's mismatch.
     - correction
     - The design notes now say that an m group has the sigma of its whole area.
     - none
   * - R12
     - The servo's lead resistor and C_f form a doublet of R2 2C_f = 29 us, and the bypass shorts
       only R1, so C_f leaves the bypass off its settled value (wake-up 25.98 us after a -5 mV read).
     - serious
     - Open in the tree. In the two-path build (history only) bypass switches to kp and kn short R1
       and R2 together and the degeneration stays in, so the servo's transconductance is the same
       in both modes. Its +1 mV level was within 0.12 mV from about 19 us in the four samples at
       typ, where a switch across the degeneration had left a 2.6% creep (offset bench, typ).
     - ``wakeup``; ``dc_loop`` in both modes; listed in ``signoff/pending``
   * - R13
     - The amplifier integrates on its load, so a single-path CDS reads every slope of aop - aon,
       the servo's correction included, as signal.
     - serious
     - Open. A two-path CDS read a constant output current at 0.6% of what one path reads (CDS
       bench, typ), but in the whole channel it clipped at full scale (R20). A second build, with
       the pre-holds joined to x in reset and a 70 ns reset swap, kept 0.26% at typ and slow_cold
       (CDS bench, schematic). In the whole channel it gave offsets of 3.6 to 11.5 uV and tones of
       0.09 to 0.23 uV over four samples at typ, but it is in the history only, because its
       full-scale levels still move and three of 41 transients stopped inside the kit's rhigh
       model (design notes).
     - ``offset`` and ``tone`` over mismatch; listed in ``signoff/pending``
   * - R14
     - R loads the outputs in phi1 only, so every change of amplitude moves the period mean into
       the servo's tail.
     - serious
     - Open, with R13. The two-path clock generators kept one series capacitor in reset at every
       moment and swapped the resets at the same delay after both clock edges, within 2 ns. The
       second build's clock generator opens the reading path's reset 70 ns after each edge, and
       the two windows were 929.5 and 929.7 ns long at typ (block_clockgen, schematic).
     - no bench in the landed channel; the attempt's ``block_clockgen`` and its step row (-5 to
       +5 mV while awake) come with the two paths; listed in ``signoff/pending``
   * - R15
     - The servo's 2 uS cannot hold the load's mismatch current, about 0.26 uA sigma, so
       mean(aop - aon) reaches 0.38 V at 3 sigma and the CMFB loses control.
     - serious
     - Open in the tree. Input tails of nine times the area and a servo with one shared tail
       brought the largest mean of aop - aon over 30 samples at typ from 672 to 46 mV in a static
       core bench, and with eight degeneration units a side the two-path channel held it within
       54.4 mV over four samples at typ (offset bench, history only).
     - the attempt's static core bench over 30 samples at typ, not in the tree; the offset bench's
       mean of aop - aon comes with the fix; listed in ``signoff/pending``
   * - R16
     - The hold factor is 0.27, not the 0.1 that the plan asked.
     - serious
     - Open. With two paths, a below 0.1 needs pre-holds of at least 1.45 pF, whose charge share
       divides the reading by about 0.37 (R20). Pre-holds of 1.5 pF joined to x in reset divide it
       by about 0.62 against 2.5 pF series capacitors, with a near 0.1 (estimate from the
       capacitors, not yet run in the channel).
     - ``wakeup``; listed in ``signoff/pending``
   * - R17
     - The whole sign-off run takes 204 to 461 CPU-minutes because every level is read 40 us after
       its release.
     - serious
     - Open. Short records need a held output that settles within a few periods (R12 to R14).
     - CPU time of the clean-clone CI run; ``cpu-per-run`` in ``signoff/pending``
   * - R18
     - Each MIM instance draws its own mismatch, so a ratio error between two paths enters the
       mismatch run.
     - note
     - None needed.
     - none
   * - R19
     - Symmetric nets of the drawn core carry extracted capacitances up to 49 fF apart.
     - minor
     - Open. Routing the halves of each pair from opposite channel ends, row by row, brought aop and
       aon within 1% on the two-path core, but not sa and sb, kp and kn, or gp and gn.
     - capacitance of each pair in the core's extraction (``signoff/core.toml``); listed in
       ``signoff/pending``
   * - R20
     - Zero input during the bypass leaves the C_s high-pass at rest, and two paths need matched
       pre-holds with one summed transfer, which divide the reading.
     - serious
     - Open. With 1.4 pF charge-sharing pre-holds the amplifier had to step 2.7 times the held step
       at aop, and the -5 and +5 mV reads drove aop and aon down to 0.19 V at typ, with their
       common mode pulled 75 to 207 mV below vcm by the CMFB's nonlinear sense pairs. Larger series
       capacitors, smaller pre-holds and a CMFB that senses the full swing linearly are next.
     - ``function_typ`` and ``function_corners`` once the two paths are in the channel

   * - R21
     - The wakeup bench takes one history's level 41 to 53 us after release as final, and valid
       rises after N_V clocks, so neither marks a settled output.
     - serious
     - Open with R5. The rows fail.
     - no bench, ``signoff/pending`` only
