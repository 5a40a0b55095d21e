Design notes
============

Each entry is a failure met while the channel was brought up at the typical corner and then taken
over corners and mismatch, with its cause and the fix that the netlists now carry, or the reason that
no fix was kept. Figures are from schematic runs.

Chopper
-------

Gates of 3/1 um had 3.4 kohm of on resistance at typ
   A 3 um wide gate at L = 1 um cannot reach the 1 kohm noise budget. The gates are 15/0.5 um for
   both devices, where V_T is already low, which gives 406 ohm at typ and 1.2 kohm at slow_hot.

A single 24 um PMOS finger conducted less than a 16 um one
   The kit's model loses drive on very wide single fingers. Every device over 5 um is drawn as
   5 um fingers.

The m = 3 groups of the chopper were thought to overstate its mismatch
   The kit draws delvto and factuo with sigma over the square root of m w l, so an m = 3 group
   has the sigma of its whole area and its mismatch is right. Its three fingers move together,
   so a gradient or a split between fingers is not simulated.

Unequal NMOS and PMOS widths left 21 mV spikes on ap
   The overlap charge of the two halves does not cancel on complementary edges. Both halves now
   have equal widths, and the spike is 0.37 mV at typ.

CDS
---

The held outputs moved 7.3 mV in common mode at each hold pulse
   The hold gate dumps half its channel charge onto 0.6 pF. Half-width shorted dummies on the
   output side bring this to 0.86 mV.

Core and bias
-------------

The core currents were near zero at the first operating point
   The vbn line of the bias block was never joined to the iref diode. A short series switch
   (gate pd_b) now joins them and also isolates the pin in power-down.

The PMOS sources ran in triode
   The PMOS cascode bias was too high, so the folding nodes sat 0.15 V below vdd. The vpc diode
   was narrowed and the source devices widened.

The servo loop gain at 1 kHz was 12 dB
   The output resistance was about 3 Mohm, because the Early voltage of the kit's NMOS is only
   1.4 to 2.7 V even at L = 2 to 8 um. Cascodes, sinks and the input pair were lengthened, the
   folded current cut from 6.5 to 4 uA and the servo degeneration halved. The loop gain at 1 kHz
   is now 25 dB at typ.

The window gain was 34.7 dB with C_s = 60 pF and C_L = 3 pF
   The source resistance and the pair's 2/gm slow the C_s high-pass, and the output nodes carry
   parasitic capacitance. C_s is 66 pF and C_L 2.7 pF.

vcm started at 1.25 V after power-down and took tens of us to settle
   In power-down the divider is off and vcm floats, and the planned 3.3 Mohm divider with the
   CDS capacitors on it has a time constant of about 23 us. The divider is now 50 kohm a side
   (12 uA at 1.2 V), which settles vcm within 2 us of release.

Clock generator and sequencer
-----------------------------

Delay cells are only 0.3 to 0.45 ns each
   No short chain gives the hold pulse or the non-overlap gap. The hold pulse comes from an
   rhigh and MIM one-shot with a sense stage whose threshold tracks the resistor spread, and the
   gap from two slow MOS stages.

Inverter drivers on the parked phase lines would leak about 200 nA at fast_hot
   Each gate of the clock generator is arranged so that it sits in its stacked-off state in
   power-down (NAND inputs low, NOR inputs high), and long NMOS in the one-shot have a short
   footer switched off by pd_b.

lpf_bypass dropped for 0.5 ns at power-down release
   The isolation clamps let go before the sequencer's outputs were up. The release now waits
   for the sequencer's own lpf_bypass, which is high in reset, and then latches.

R opened for a whole hold pulse when the CDS reset ended
   The sequencer was clocked straight from clk. It now runs on a copy of phi1, so its outputs
   move only after the hold transfer.

cds_hold and lpf_bypass came out of synthesis as one net
   A subcircuit port cannot alias another. An output buffer is inserted on each output, and the
   netlist writer refuses ports that share a net.

Channel
-------

The held output crept by 4% for tens of us after the bypass ended
   While the CDS reset was held, R stayed closed and the servo settled against C_L + C_cds. When
   the reset and the bypass ended together, R began to switch, the mean of aop - aon moved, and
   the servo re-centred in its slow mode. Runs at typ with the bypass removed (wake-up 32 us), with
   R switching from release but no bypass (26 us) and with R switching from release under the
   bypass (16 us) showed that R must switch while the servo is still fast. The CDS reset now ends
   with the reset synchroniser, two counted clocks before the bypass ends, and wake-up is 18 us
   at typ (28 us before), and 16 us at every corner once the supplies ramp at power-up.

ngspice stopped with "timestep too small" at edges of the clock and power-down inputs
   The stop came whenever a kit buffer's input ramped over 1 ns or more while the sequencer sat on
   its gated rail. The bench sources now ramp in 100 ps into the kit buffers, which still give the
   pins their own edges. Looser settings (reltol = 1e-3, or trtol = 20) brought the stop back at
   the phase edges, so the benches keep reltol = 1e-4 with a 20 ns step limit.

The operating point failed at slow_cold with the supply already up
   With pd high the sequencer's rail is collapsed and the operating point has no good start.
   The benches ramp the supplies and the input common mode from 0 with pd high, as at power-up.
   Ramps of 50 ns and 0.5 us stopped at slow_cold while the logic resolved at half supply, and a
   2 us ramp runs.

The iref pin was driven far outside the rails at release
   An ideal 5 uA source has no compliance, and the bias block's input switch opens a few ns
   after the source turns on. The bench feeds iref from a PMOS mirror.

Servo after the bypass
----------------------

The bypass shorted only R1, so C_f still held a fifth of its charge when the bypass ended
   C_f charged through R2 with a time constant of about 29 us. Under mismatch the servo then
   re-centred for tens of us after valid, and its correction was integrated on C_L in each window.
   Five fixed-seed samples at fast_hot at 0 V input held 13.9 to -19.0 mV at 20 us and were still
   at 0.8 to 3.3 mV of magnitude at 60 us (scratch bench of the held output, schematic).

Three attempts to charge C_f within the bypass, none kept
   1. Switches across R2, with the original degeneration. With a signal present, aop - aon is a
      square wave at f_ch, and the switches leave C_f at its value at the instant the bypass ends,
      not at its mean. The error then decays with the slow low-pass: a +1 mV read at typ crept
      from 59.49 to 61.81 mV between 45 and 57 us (offset bench, schematic).
   2. The same switches with a degeneration of about 40 kohm in place of 415 kohm and C_f halved.
      The channel bench's error when valid rises was 3.5% at slow_cold and 4.4% at slow_hot.
   3. A low-pass fast enough to settle within the bypass (R1 of four units, C_f of two 0.27 pF
      halves, degeneration 116 kohm, no switch across R2). At 0 V input the held output was flat
      from valid on, but the faster servo takes part of the chopped signal: the settled gain fell
      to 32.2 dB at typ and 29.6 dB at fast_hot, and the noise estimate rose to 38.5 and
      57.6 nV/rtHz (gain and noise benches, schematic).
   A fourth variant, with R1 of five units, C_f of two 0.18 pF halves and a degeneration of about
   270 kohm, held the 0 V output flat over five samples at typ and at fast_hot (0.5 to 3 uV of
   movement from 30 to 60 us, scratch bench), with a gain of 33.9 dB at typ and 32.8 dB at
   slow_hot and a noise estimate of 31.8 and 44.7 nV/rtHz at typ and fast_hot (gain and noise
   benches as they stood before the settled extraction). With the settled extraction its +1 mV
   and -5 mV reads at typ still moved by 0.22 and 0.47 mV over the averaged periods (gain and
   channel benches), so it was not taken into the sign-off run. It is the nearest to a fix.
   The servo keeps its first-cut low-pass with C_f as two cross-connected halves, and the fault
   stays open: the offset and tone rows are judged only on records that have stopped moving. In
   the sign-off run's offset bench at typ (0 V from release), samples 1 to 5 held -16.8, -38.7,
   +73.5, +62.9 and -13.7 mV at 15 us and -5.2, -11.7, +21.7, +17.6 and -4.3 mV at 25 us, while the
   mean of aop - aon over the period before 25 us reached -404 mV in sample 3.

A zero input during the bypass left the chopped output off centre, so it was not kept
   The fifth attempt closed both chopper phases while lpf_bypass was high, so that the amplifier
   saw no input while the servo settled, and shorted R1 and R2 so that C_f sat on the output. C_f
   became two 1 pF halves behind three units of R2 and 17 of R1, the degeneration about 100 kohm
   with 2 uA tails, so that the bypass loop settled in about 1 us. The clock generator kept its
   20 cells by forcing the phase drivers from lpf_bypass, merging the valid clamp into one and3
   cell, and clocking the sequencer from phi1 ahead of the override (inverted, with the sequencer's
   edges swapped). At 0 V the held output settled within three periods of the bypass end (offset
   bench, typ, six fixed-seed samples, schematic), but the first of those periods still fell in
   the averaged window, which moved by 0.13 to 0.19 mV. With a signal it failed. The first step
   after the bypass was 0.42 of half a full step (12.7 against 30 mV for +1 mV), because the CDS
   reset and the charge on C_s carry a state from the last chopped period that a zero input does
   not recreate. The mean of aop - aon was left 12 mV (+1 mV read) and 59 mV (-5 mV read) off its
   settled value, and the servo loop, with 59 deg of phase margin (dc_loop, typ), rang at about
   25 kHz while it removed it. The held -5 mV read rose from -207 mV at 13 us to -312 mV at 31 us
   (channel bench, typ), and the wake-up read after a power-down moved 1.37 mV over its averaged
   periods. With the fourth variant's servo in place of this one, the +1 mV read peaked at
   51.59 mV at 49 us and fell to 51.43 mV by 55 us. A buffer on phi1 as the sequencer's clock
   stopped ngspice with "timestep too small" as phi1 rose in four of four samples; the inverting
   NAND2 ran.

Why the servo moves after every change of input (analysis, not simulated)
   R loads aop and aon with C_cds during phi1 only, so the chopped output is not the same shape
   in the two halves of a period. Charge balance fixes the level at which R closes, while the
   servo holds the time average of aop - aon, and that average sits away from the reset level by
   an amount proportional to the input. Every change of input, and the end of the bypass, then
   leaves the servo to move the waveform by that amount at its own slow rate, and the CDS reads
   its correction as signal. A servo that sensed the output at the end of phi1 and at the end of
   phi2, weighted C_L against C_L + C_cds, would not see the input at all. This is an estimate
   from the charge on the two nodes and has not been built or simulated.

R timing in the clock generator
-------------------------------

A delay that closes R only late in phi1 stopped every channel transient
   A trial clock generator closed R 680 to 870 ns after phi1 closed, from an rhigh and MIM ramp
   started by phi1 and cleared at the clock fall, with a weak-inversion PMOS sense. Its own bench
   gave R closed for 110 to 301 ns over the four corners and 162.8 nA of power-down current at
   fast_hot (159.1 nA before). Every channel transient with it stopped with "timestep too small"
   at or near the moment R closed mid-phase, with 5, 10 and 20 ns step limits, so the tone was
   never measured and the clock generator is unchanged.

Wake-up stretch
---------------

A one-flip-flop synchroniser and N_B = 1 moved the step two periods earlier but not the tail
   With one synchroniser stage and one bypass clock, the held output 10 us after the release with
   +1 mV was 49.9 mV against 31.7 mV with the present sequencer, and both were still creeping by
   0.15 and 0.18 mV a period 32 us after the release (58.8 and 58.7 mV). The wake-up bench gives
   no figure for either, because the final level moves 0.98 and 1.10 mV over its averaged periods
   (wakeup bench, typ, extracted core, one run each).

A faster servo during the bypass left a larger tail
   Switches across R2 as well as R1 during the bypass, with the same one-flip-flop synchroniser
   and N_B = 1, gave 42.8 mV 10 us after the release and a final level still moving 2.60 mV over
   the averaged periods (wakeup bench, typ, schematic). C_f leaves the bypass at the instantaneous
   chopped output, as in the first attempt at the servo's bypass.

Settled records and run time
----------------------------

A step within one read left a tail that the servo took tens of us to remove
   A step of the input moves the mean of aop - aon, because the chopped output is a square wave
   whose levels jump only at chopper transitions. The low-pass servo then re-centres it with a
   time constant of about 9 us, and its correction is integrated on C_L in every window. At typ
   the held output after a 1 mV step to 0 V read 2.73, 2.11, 1.68, 1.36 and 1.10 mV over the next
   five periods, and a -5 mV to +5 mV step was still 2% short 26 us later (channel and gain
   benches, schematic). Steps timed at the middle of a phase or centred on a chopper transition
   left the same tail. Every bench that needs two settled levels now reaches each level from its
   own power-down release, and the extractors refuse a record that still moves.

Levels read 10 to 20 us after their release were still moving
   With the servo's slow re-centring after its bypass, the gain bench's 0 V level moved 0.13 to
   0.30 mV over its averaged periods 10 to 18 us after the release. Read about 35 to 45 us after
   each release (0 V from 3 us, +1 mV from a second release at 51 us, 100 us in all), the four
   corners settled at 35.35, 35.47, 33.65 and 34.66 dB (typ, slow_cold, slow_hot, fast_hot). The
   0 V level still moved 0.025 to 0.03 mV over the last five periods at typ and slow_cold, and the
   +1 mV level at fast_hot peaked at 53.905 mV and fell to 53.828 mV by 99 us, both within the
   0.12 mV bound (gain bench, four corners, extracted core). The gain, noise, channel and model
   benches now read each level about 40 us after its release, and the wake-up bench takes its
   final level 41 to 53 us after the release. The offset bench keeps its 58 us record for the
   mismatch runs, because its 50 samples set most of the CPU time of the sign-off run.

The sequencer took 60% of the CPU time of a channel transient
   The 280 transistors of the synthesised sequencer are more than half of the channel's, and
   ngspice evaluates each at every time point. The same 50 us channel deck took 44 s of CPU with
   the sequencer's outputs driven from sources and 109 s with the sequencer (one run each at typ,
   on a loaded machine). The counter is now Gray coded, so the bypass is decoded from two of its
   bits without a glitch and needs no register: 6 flip-flops and 242 transistors in place of 7
   and 280.

Looser simulator settings stopped the channel transient
   reltol = 3e-4 and chgtol = 1e-13 each stopped with "timestep too small" during the supply ramp
   or at a clock edge, and a 200 ns step limit (8% fewer time points) stopped at 63 us in the
   channel bench. The benches keep reltol = 1e-4 with a 20 ns step limit.

The extracted core made the sign-off run 235 to 298 CPU-minutes long
   Magic's capacitance extraction gives the core 946 capacitors, most of them couplings between
   its nets, and the channel transient at typ took 242 s of CPU on the extracted core against
   200 s on the schematic (one run each, two runs on the machine). The whole sign-off run went
   from 151 to 235 and 298 CPU-minutes in two clean-clone CI runs of the same tree (8 cores). Stopping the sequencer's clock once
   valid is set saved 1% (198 against 201 s on the schematic channel) and a 50 ns step limit 8%
   (gain bench at the four corners), so neither was kept.

Later reads made the sign-off run 461 CPU-minutes long
   Reading each level about 40 us after its release lengthened the gain, noise and model records
   from 58 to 100 us, the channel record from 74 to 100 us and the wake-up record from 60 to
   80 us. The clean-clone CI run then took 27,646 s of user time (461 CPU-minutes) and 66 minutes
   of wall time on 8 cores. KLU in place of the default solver took 11% off each long transient
   with the same record to 15 nV (offset bench, typ, two samples), and is kept in the long decks
   but not in the noise bench, where it breaks .noise.

Two-path CDS
------------

The two-path CDS of design review R12 to R20 was built twice. The first build clipped at full
scale. The second, with the pre-holds joined in reset, was brought into the whole channel with a
re-sized core, a degenerated CMFB, a mirrored core layout, a clock generator that orders each edge
and a model fitted to it. It meets the gain, wake-up, offset and tone rows wherever its transients
run to their end, but its full-scale levels still move over their averaged periods, and three of
41 transients of its last development run stopped with "timestep too small", so a sign-off run
cannot be predicted yet.
Its netlists, benches, layout and model are in the history (the merges of the integration branch)
and not in the tree, so the channel, its benches and every figure in the datasheet are those of the
single-path CDS. Each figure below names its run.

Two series capacitors a side and charge-sharing pre-holds
   Path A (1.5 pF from aop) was reset in phi1 and read in phi2, path B the other way round. Each
   path was sampled onto a 1.4 pF pre-hold at the end of its reading, both pre-holds were reset to
   vcm during phi1, and one transfer a period shared path A's pre-hold and the crossed path B's
   pre-hold with each output, which carried no hold capacitor. The CDS bench drove aop and aon
   from a source through 10 Mohm of rhigh, 20 nA a side with no chopped input, with the phases
   from kit buffers in the planned order. One path alone read 5.12 mV and the held output moved
   0.03 mV, 0.60% of it (block bench, typ, schematic). With the core, chopper and bias and ideal
   phase sources, a +1 mV wake-up was within 1% about 14 us after the release, a -5 mV step while
   awake was at 99.5 to 99.8% of its new level after three transfers, and 300 nA of offset current
   forced into aop and aon moved the held output by 20 uV (0.4 uV at the input) once the servo
   had four times its present DC transconductance (scratch runs with ideal phase sources, typ,
   schematic core).

The pre-holds' division made the amplifier swing 2.7 times further
   A charge share onto a pre-hold at vcm divides the reading by C_X,eff / (C_X,eff + C_p), about
   0.37 here, and the hold factor a = C_ht / (2 C_p + C_ht) below 0.1 needs C_p of at least
   1.45 pF against the 0.32 pF that each output carries with the next stage and the switches. The
   gain therefore had to come from a larger step at aop, 2.7 times the held step where the single
   path needed 1.07 times. At 35.2 dB the -5 and +5 mV reads drove aop and aon down to 0.19 to
   0.23 V, their common mode 65 mV below vcm, and the +5 mV read moved between 285.6 and 291.3 mV
   from period to period (channel bench with the 1 ohm shunt, typ, extracted core with C_s raised
   to 99 pF). Pre-holds
   that track X through the reading divide by C_A / (C_A + C_p) instead, but with C_A = C_B =
   1.5 pF the step at aop shrinks only by a quarter for the same gain. A design that keeps the
   full-scale step inside the folded cascode's swing with a below 0.1 needs series capacitors of
   about 4 pF, and then about twice the input pair's transconductance and C_s to keep 35 dB
   (estimate from the charge shares, not simulated).

The clock generators stopped ngspice at the first reset swap after the release
   Two clock generators were built for the new lines (ra, rb, sa, sb, q and h with their
   complements). One ordered each edge through a latch on a multiplexer and an edge detector, the
   other from two delayed copies of the gated clock, each an rhigh and MIM delay with a buffer,
   with 38 kit cells each. Both stopped with "timestep too small" about 28 ns after the first
   clock fall after the release, where a delayed copy crossed the threshold of its sense stage or buffer, in the
   clock generator's own bench and in the channel benches. Without the sequencer, or with the
   sequencer clocked from a separate clean source, the same bench ran to its end. Clocking the
   sequencer from the gated clock moved the stop to 9 us, and chgtol = 1e-13 then let the clock
   generator's bench run at typ (sample pulses 11.9 and 11.0 ns, h 14.0 ns, non-overlap 2.55 and
   2.54 ns, reset swaps 2 ns apart between the edges). The channel benches still stopped at 11 to
   21 us with chgtol = 1e-13 alone or with abstol = 1e-11 or vntol = 1e-5. They ran to their end
   with trtol = 1 and the first clock generator (822 s of CPU for 54 us), or with a 1 ohm shunt in
   place of the 1 mohm one and the second, and the clock generator's bench with a 0.3 ns step
   limit (180 s for 9 us). The gain bench that ran (+1 mV from the release, then 0 V) gave 35.2 dB, and
   its +1 mV level alternated by 0.2 mV from period to period, over the 0.12 mV bound (gain bench,
   typ, extracted core, 222 s of CPU on a loaded machine for 54 us).

The common mode of aop and aon sagged with the chopped swing
   With the two-path load the CMFB's weak-inversion sense pairs see the whole sawtooth of aop and
   aon, and their steering is far from linear at a few hundred mV. The common mode then fell below
   vcm in proportion to the swing, and the servo and CDS could not correct it. With ideal phase
   sources, the core with C_s of 99 pF and the two-path servo, and 1.5 pF series capacitors:

   .. list-table::
      :header-rows: 1

      * - Pre-hold, series capacitor
        - Input
        - Held output at typ
        - Lowest aop or aon, typ and slow_cold
        - Common mode against vcm, typ and slow_cold
      * - 1.4 pF, 1.5 pF
        - 0 V
        - 0
        - 0.59 and 0.50 V
        - -2.6 and -40 mV
      * - 1.4 pF, 1.5 pF
        - +1 mV
        - 53.8 mV
        - 0.54 and 0.40 V
        - -4.1 and -64 mV
      * - 1.4 pF, 1.5 pF
        - +-5 mV
        - 265 mV
        - 0.18 and 0.065 V
        - -75 and -207 mV
      * - 0.6 pF, 1.5 pF
        - +-5 mV
        - 437 mV
        - 0.17 and 0.06 V
        - -82 and -211 mV
      * - 0.6 pF, 2.5 pF
        - +-5 mV
        - 427 mV
        - 0.24 and 0.07 V
        - -53 and -196 mV

   (scratch runs with ideal phase sources, schematic core, one run each.) Larger series
   capacitors with smaller pre-holds lower the swing at aop for the same held step, at the cost of
   a hold factor near 0.2, but at slow_cold every variant left the common mode about 0.2 V low at
   full scale. The CMFB must sense the outputs linearly over the full swing (degenerated pairs or a
   switched-capacitor CMFB) before the two paths can go into the channel.

Servo and core for the two-path load
   With the bypass switches moved to kp and kn, so that they short R1 and R2 together, a minimum
   switch across the degeneration during the bypass, one shared 2 uA tail with 104 kohm a side,
   and the input tails as three 5.3/2 um devices in series (nine times the old area), the largest
   mean of aop - aon over 30 samples at typ fell from 672 to 46 mV (static core bench at its
   operating point, schematic). The CMFB loop kept 63.8 deg, the servo 60.9 deg with its low-pass
   and 48.6 deg bypassed, and the servo's loop gain at 1 kHz 27.8 dB, each at its worst corner
   (loop benches, schematic core, with the two-path load). These sizes were made for the two-path
   load without C_L and have not been run with the single-path CDS.

Pre-holds joined in reset
   In the second build each pre-hold is joined to its x node while that node is still held at vcm,
   so it is reset with x and tracks it through the reading. The reading is then divided by
   C_A / (C_A + C_X + C_p) rather than by the charge share at the end, and the step at aop falls
   for the same held step. With 2.5 pF series capacitors and 1.5 pF pre-holds the division is
   about 0.62, aop steps 1.6 times the held step, and a stays near 0.1. The q switches and their
   lines are gone.

The reset kick of one path leaked into the other path's reading
   With the reset swap 2 ns long, the CDS bench read 3.85 mV on path A and 3.65 mV on path B for
   the same increment of aop (7.62 mV), and the held output kept 3.8% of one path's reading. Each x
   node starts 1.8 to 2.1 mV off vcm when its reset opens, because the other path's reset, closed
   2 ns earlier, is still pulling its reading out of aop with a time constant of about 10 ns. The
   reset of the path that has just been sampled now closes at the edge and the other path's reset
   opens 70 ns later, and the resets and samples are 3/0.5 um NMOS with 2 x 3/0.5 um PMOS, so that
   both the kick and the pre-hold's reset through two switches settle within the gap at
   slow_cold. The held output then keeps 0.26% of one path's reading at typ and at slow_cold (CDS
   bench, schematic, phases from kit buffers), and each window loses 70 ns of the half period.

A clock generator for the joined pre-holds ran where the earlier two had stopped
   The second build's clock generator (35 kit cells) orders each edge by logic: the reading path's
   sample opens, its reset closes, the transfer follows at the rise (an idle slot at the fall),
   the other path's sample closes about 20 ns after the edge, and that path's reset opens after
   the long delay, followed by the chopper. At typ the sample opened 0.50 and 0.52 ns after the
   rise and the fall, h lasted 13.8 ns, the resets swapped 69.6 and 69.8 ns apart, the phases
   kept 2.61 ns of non-overlap at both edges, and the two windows were 929.5 and 929.7 ns long.
   The swap spread from 39.7 ns at fast_hot to 114 ns at slow_cold, h from 7.5 to 25.7 ns and the
   non-overlap from 2.15 to 3.71 ns, and the window difference stayed within 0.35 ns (block_clockgen,
   schematic, typ, fast_hot, slow_hot and slow_cold). h is below the planned 10 ns at fast_hot, and
   the block bench's power-down figure at fast_hot read 221 nA, which has not been split by block
   yet. Every one of these block runs reached its end, but the gain bench at slow_cold stopped
   with "timestep too small" 3 ns after the release, where pd_b rose slowly under its loads. A
   later cut with a separate pd copy for the clock logic stopped at
   17.1 us, where a slow delay node crossed its gate's threshold (gain bench, slow_cold,
   schematic).

The whole channel ran on the second build, with the gain of the earlier core
   The gain bench (+1 mV from the release, then 0 V, 54 us) ran to its end at typ with the second
   build's CDS and clock generator and the core sized for the first two-path load, and both levels
   passed the settled check: 30.57 dB, 0 V level -0.087 mV and +1 mV level 33.68 mV (gain bench,
   typ, schematic core, 10,238 time points in about 157 s on a shared machine). The heavier load
   of the 2.5 pF series capacitors took about 4.6 dB from the 35.2 dB of the first build, so the
   core's transconductance and C_s must be raised before the other corners can hold 30 dB. The
   CMFB with degenerated pairs, the re-sized core and its layout, and the model for the joined
   pre-holds followed.

Large steps across gate transitions stopped ngspice at the phase edges
   With the later clock generator, the re-sized core and chgtol = 1e-13 the gain bench stopped with
   "timestep too small" at slow_cold 131 ns after a clock fall, and the channel bench at typ
   0.8 ns after the fall at which ``valid`` is registered. In every stop the last accepted step
   was about 11 ns long and carried a squaring gate of a delay chain halfway through its
   transition (b3 from 0.02 to 0.52 V). A logic node of a few fF holds a few fC, so a charge
   tolerance of 0.1 pC left its truncation error unchecked. The node that ngspice names (shunt_p
   or inp) is only the first node of the list that failed to converge. On the gain bench at
   slow_cold neither a Thevenin source in place of the 1 A into 1 mohm, nor itl4 = 40, gmin =
   1e-11, a 5 ns step limit, the default solver in place of KLU, trtol = 3 or 20 fF on inp and inn
   ran to the end, and neither did ideal resistors in the delay chains, the earlier clock
   generator, trap integration or the chopper without junction areas on the channel bench. Ideal
   chopper switches ran past 14 us (that run was not followed to its end), the chopper's m = 3
   written out as separate instances moved the stop to a later edge, and a 1 Tohm shunt on every
   node ran the gain bench to its end but stopped the channel bench at 7.1 us. trtol = 1 ran the
   gain bench to its end with 18,380 points in 54 us against 9,700, and the default chgtol of 1e-14
   the channel bench with 18,741, but at 1e-14 the wakeup bench still stopped at slow_hot
   (48.1 us). chgtol = 5e-15 ran that deck to its end with 21,439 points, and 1e-15 with 32,087
   (all scratch runs of the bench decks, one thread each on a loaded machine). The integration's
   decks run with chgtol = 5e-15, and the single-path decks in the tree keep the default.

The degeneration bypass left the servo short of charge when the bypass ended
   With a switch across the servo's degeneration during the bypass, the servo's transconductance
   fell about 3.6 times when the bypass ended, and C_f then had to charge through R1 and R2 to
   the larger voltage that the same mismatch current needs. In the offset bench at typ, the +1 mV
   level of the samples with the largest mismatch crept by up to 1.3 mV (2.6%) between 17 and
   35 us, mean(aop - aon) read 121 and -109 mV in the first period after ``valid``, and none of
   the six samples passed the settled check. With the switch held open the same two samples read
   58 and -33 mV and their +1 mV levels stayed within 0.12 mV from 19 us on (offset bench, typ,
   extracted core, two samples with the switch's gate tied low, scratch runs). The switch is gone
   from the integration's schematic and layout. Ten samples without it gave an offset of 1.0 to 13.6 uV, a
   tone of 0.02 to 0.36 uV, a gain of 33.97 to 34.25 dB, a wake-up of 11.98 to 13.98 us and an
   error at ``valid`` of at most 0.135%, but mean(aop - aon) reached 90.3 mV against 100 (offset
   bench, typ, extracted core, ten samples, with the two-flip-flop synchroniser).

The servo's range over mismatch was close to its limit
   With four degeneration units a side (104 kohm) the servo has about 3.5 uS, and one of ten
   samples at typ held mean(aop - aon) at 90.3 mV. Eight units (52 kohm) give about 5.4 uS. A
   sample that read 58 mV with four read 40 mV with eight, and settled as well (scratch run,
   typ, extracted core, extra units added to the extraction, which also changes that sample's
   draws). The integration's core is drawn with eight units a side.

The kit's rhigh model is where the transients stop
   chgtol = 5e-15 did not end the stops: three of the 41 transients of the development run below
   stopped, the noise bench at slow_hot at 34.1 us and two offset samples at slow_cold. On the channel deck that stopped at 5.13 us (slow_cold,
   schematic core, chgtol = 1e-13), every rhigh instance replaced by an ideal resistor of the same
   value with 5 fF to its body at each end ran to 54 us with 10,355 points. Ideal resistors in the
   clock generator alone moved the stop to 7.0 us, and the kit's model with its two parasitic
   capacitances set to zero moved it to 12.1 us (scratch runs, one each). Every resistor of the
   kit uses the same r3_cmc model, so another resistor is no way round it. Which term of the model
   fails to converge is not known yet.

The whole channel on the second build
   With chgtol = 5e-15, the servo without its degeneration switch and with eight units a side, and
   the one-flip-flop synchroniser, the benches gave (development run of every bench, extracted
   core, four mismatch samples a corner):

   .. list-table::
      :header-rows: 1

      * - Figure
        - typ
        - slow_cold
        - slow_hot
        - fast_hot
      * - settled gain, gain bench (dB)
        - 34.26
        - 34.82
        - 32.20
        - 33.61
      * - wake-up after a -5 mV read, wakeup bench (us)
        - 8.98
        - 8.98
        - 8.98
        - 10.98
      * - noise, estimate (nV/rtHz)
        - 17.97
        - 16.11
        - stopped at 34.1 us
        - 21.92
      * - error when valid rises, channel bench (%)
        - 0.038
        - 0.051
        - no figure
        - 0.047

   Over the four samples at typ the offset was 3.6 to 11.5 uV, the tone 0.09 to 0.23 uV, the gain
   34.21 to 34.27 dB, the wake-up 9.98 us, the error at valid at most 0.36%, the largest
   mean(aop - aon) 54.4 mV and the common-mode error at most 19.1 mV (offset bench). The channel
   bench gave no full-scale gain at any corner. After the -5 to +5 mV step the held output
   overshoots by about 0.5 mV (0.2% of the level) and returns within about 8 us, so the +5 mV
   level moved 0.50, 0.39 and 0.50 mV over its averaged periods (41 to 49 us) at typ, slow_cold and
   fast_hot, and at slow_hot the -5 mV level drifted 0.135 mV over 21 to 29 us. Read from the held
   samples, the output was within 0.2 to 0.8% of its last value three transfers after the step.
   At fast_hot two of four samples gave an offset of 4.7 and 11.4 uV and a tone of 0.11 and
   0.30 uV, and in the other two the +1 mV level was within 1% for fewer than three periods before
   the input stepped. At slow_cold one sample gave 4.9 uV and 0.09 uV, one +1 mV level moved
   0.131 mV over its averaged periods, and two samples stopped with "timestep too small" at 13.1
   and 25.1 us. The model agreed with the gain bench within 0.22, 0.33, 0.05 and 0.44 dB at typ,
   slow_cold, slow_hot and fast_hot (model bench). The full-scale tail, the stops of the r3_cmc
   model and the run time are what keep this build out of the tree.

A one-flip-flop synchroniser met the wake-up stretch at three corners
   At 500 kHz the synchroniser's flip-flop has most of a period to resolve before the counter
   samples it, so one flip-flop is enough, and it takes one clock off the wake-up. With N_B = 2
   the wake-up after a -5 mV read was 8.98 us at typ, slow_cold and slow_hot and 10.98 us at
   fast_hot against the 10 us stretch (wakeup bench, extracted core, second build). This is the
   third attempt at the stretch, after the two of the single-path CDS.

The second build's transients cost four times the CPU time
   A 54 us channel transient of the second build took about 700 s of CPU with eight running at once
   (21,000 to 22,000 points at chgtol = 5e-15, against 9,700 to 10,400 at 1e-13), so a whole
   sign-off run with its 50 mismatch samples would need about 875 CPU-minutes, close to two hours
   on eight cores. The levels cannot be read much earlier: the +1 mV level is within 0.12 mV only
   from about 19 us and the 0 V level from about 43 us, and each needs six periods after that.
