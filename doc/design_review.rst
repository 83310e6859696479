Design review
=============

This page lists the faults that were found in the plan of the amplifier, the
oscillator and the library, how the plan was changed for each, and which test
or run will show that the change holds. Apart from the ring tests of finding
R4 and the varactor study of case C1, none of these tests exists yet, because
nothing of the amplifier, the oscillator or their benches is built. Each of
the other rows says which part must be built before its test can run.

First review
------------

The findings R1 to R10 come from the review of the first plan, which looked
for three kinds of fault (ordinary operation, limits and mode changes, and
budgets). Each finding was checked against the kit's models or rules before
the plan was changed.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - RST is released at the end of P4, 54.6 ns after the reset edge, but
       the reset time was measured against the P1 mean of the next frame. A
       release step of more than 1% of the full step (5 mV) then kept
       ``full.reset_ns`` above 55 ns in every mode, so the reset-length fault
       had no passing row to break. An incomplete reset also shifted the
       reference it was measured against.
     - serious
     - ``full.reset_ns`` compares OUT with a frame without input at the same
       time after its own reset edge, up to the release of RST. It reads the
       frame length if OUT never settles, or if the next baseline moves by
       more than 1% of the full step. The refresh switch opens before the
       reset switch.
     - Not built yet. Comes with the measure code and the amplifier's
       transient bench. Unit tests on synthetic waveforms must read 30 ns for
       a 20 mV release step after a reset settled at 30 ns and must fail a
       10 mV baseline memory. The full bench then runs in modes 0 and 3 at
       slow_hot and fast_cold on the schematic.
   * - R2
     - The reset loop has a feedback factor of 1 in every mode, so its
       crossover is highest where OUT carries the least load. With the first
       plan's numbers the phase margin was about 64 degrees in mode 3 but
       only 26 to 35 degrees in mode 0.
     - serious
     - In modes 0 to 2 a MIM capacitor is switched onto OUT during P4, so
       every mode resets with the crossover of mode 3.
     - Not built yet. Comes with the amplifier schematic and its loop-gain
       bench, an ``.ac`` run with a Middlebrook or Tian probe that must show
       at least 45 degrees in all four modes at all three corners. Mode 0 at
       fast_cold is the case to watch.
   * - R3
     - IN has no DC path in the integrating state. A plain ``.op`` put IN at
       3.17 V with the input device off, so ``.noise`` saw almost no gain.
       With reset held closed it gave the noise of the follower loop, too low
       by Ct/Cf. The planned ``trnoise`` check of the weighting could see
       neither error.
     - serious
     - The noise deck closes a noiseless 1 Tohm DC loop from OUT to IN and
       fails unless its operating point lies within 10 mV of the P1 levels of
       the transient bench. The first fix also held the coupled gate through
       PRE, which case C4 below replaces.
     - Not built yet. Comes with the noise bench. The deck must fail with its
       DC loop removed, and in mode 3 at typ its ENC must lie within 30% of
       en Ct / sqrt(tau).
   * - R4
     - The ring check asked the contacts to merge into one polygon with one
       hole. Contacts are separate 0.16 um squares (Cnt.a) that never merge,
       so every correct ring failed, and the ring fault was caught only
       because everything failed.
     - serious
     - Activ with its implant and Metal1 must each form one polygon with one
       hole. The contacts are first grown by half the largest gap allowed in
       the ring's contact row and then held to the same test.
     - ``tests/test_ring_check.py`` must fail a ring with one side of Activ,
       the contacts of one side, one side of Metal1 or one side of NWell
       removed. A strip cut from one side of the rings that ``mos`` draws
       must fail in the same way, while the uncut ring passes. A contact gap
       at the limit must pass and one 5 nm wider must fail, a device outside
       the ring must fail, and the wider of two unequal gaps must be reported
       in either order. One contact taken from a real ring must fail. A
       missing file, a file that is not GDS, an empty layout, a missing
       layer and an unlabelled ring must each fail.
       ``tests/test_grid.py::test_every_ring_is_closed`` runs the check on the
       whole grid, which must pass. The fault ``ring_segment_deleted`` in
       ``signoff/primitives.toml`` removes one side of every ring, and signoff
       reported it caught in the run of 2026-12-22.
   * - R5
     - The supply figure was taken without input, so it missed the current
       of full-scale frames (about 26 uA more in mode 3 while the follower
       sent the signal charge to ground). A DC operating point, which exists
       only with reset asserted, read 60 uA.
     - serious
     - The figure is the largest of three means, over P1 without input, over
       a frame without input and over a frame at the full input of the mode.
       The reset returns the signal charge through the diode into the
       varactor gates, and a matched sink on OUT keeps the branch currents
       equal during P4. A rough schematic deck at typ then drew 33.4 uA in a
       full-input frame against 33.5 uA without input, where the follower had
       drawn 51.4 uA.
     - Not built yet. Comes with the amplifier's supply bench, which runs in
       every mode at full input, at all corners and over the 40 mismatch
       samples, and is held to a hand charge balance.
   * - R6
     - A missing or wrongly scaled sensor pulse, or OUT stuck at a rail, made
       swing, settle and reset all read zero, and zero passes a row that
       only has a maximum.
     - serious
     - The measure code stops with an error and prints no figure when the
       full-input step is below half the sizing estimate or the charge of the
       sensor source is more than 1% off.
     - Not built yet. Comes with the measure code. A waveform without the
       pulse, one with the pulse scaled by 10^-3 and one with OUT held at VDD
       must each make it fail.
   * - R7
     - The plan assumed 1 mS of transconductance, but the kit gives 0.27 mS
       for a 40/0.6 um PMOS at 25 uA, and 0.43 mS with the coupled NMOS. The
       small-signal loop then took 87 ns in mode 3, ``full.settle_ns`` read
       104 ns at typ, and the CDS pedestal without input (20 to 27 mV) was
       counted as gain.
     - serious
     - Wide input devices near weak inversion (0.42 mS for 160/0.6 um) with
       current reuse give about 0.72 mS. The injection capacitors leave IN and
       the knee moves nearer, which raises the feedback factor. The loop time
       constant must stay below 20 ns at slow_hot in every mode. The gain and
       the 10-photon output subtract CDS(0).
     - Not built yet. Comes with the amplifier's sizing code and schematic.
       One full-scale and one empty frame in modes 0 and 3 at slow_hot and
       fast_cold must print settle, reset and the P1 drift.
   * - R8
     - The noise budget used 4.3 nV/sqrt(Hz) and left out the junctions of
       the bank and the overlaps of the unselected varactors on IN. With the
       kit's 6.5 to 7.75 nV/sqrt(Hz) and a fast loop, the ENC at 4 keV reached
       0.21 photon at slow_hot.
     - serious
     - The injection capacitors connect to IN only when enabled, and Ct
       counts every junction. The estimate is now 0.14 photon at 4 keV at
       slow_hot.
     - Not built yet. Comes with the noise bench, which runs in mode 2 at
       slow_hot on the schematic beside the ``trnoise`` check.
   * - R9
     - With S4 cut to a tenth of its width the swing moved only from 0.480 V
       to 0.481 V, because the slow loop never passed a large current through
       S4 near the final value. The fault could not fail the swing row.
     - serious
     - S4 is sized from its 6/10 share of the peak current to add about
       20 mV at full input, and the amplifier must follow the sensor pulse.
       A tenth of the width then adds about 0.2 V.
     - Not built yet. Comes with the amplifier schematic and its S4 fault.
       The mode-3 full-scale bench with S4 at a tenth of its width must print
       a swing above 0.6 V.
   * - R10
     - ``signoff`` spreads its simulations over the cores there are, so a run
       of 20 minutes on 8 cores takes about 75 minutes on 2, before the
       build, the virtual environment and the fault runs.
     - serious
     - CI has a budget of 100 core-minutes in all, shared out by
       configuration. Benches start from an operating point with reset
       asserted, and ``.ci/run`` prints its wall time and core count.
     - Not built yet. ``.ci/run`` already prints its wall time and core
       count, but the timing on two cores that settles this finding waits
       for the extracted amplifier.

Second review
-------------

The cases C1 to C4 come from a second reading of the plan and the
specification, in which nothing was simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 22 22 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Outcome
   * - C1
     - The varactor channels are 10 um long, so the inversion charge needs
       about L^2/(pi^2 D), some 50 ns, to leave a channel during reset. The
       kit's PSP model is quasi-static and hides this delay.
     - serious
     - The varactors' channel length is kept near 3 um, and the reset loop
       settles the gates inside the 1% band before RST is released. The
       bank's reset is run once with the kit's NQS card.
     - A single-varactor study bench runs the reset (see
       :doc:`study_varactor_reset`), which gives the figures.
     - Holds. With L = 10 um the bank returns about 0.2 pC to IN after the
       release, against 0.2 to 0.7 fC at L = 3 um. Not built yet. The rule
       is on the page :doc:`amplifier`, and the row
       ``bagstrand:primitive:varactor_bank`` stays on the pending list.
   * - C2
     - The ENC figure leaves out the reset noise that CDS does not cancel.
       The kT Ct charge frozen on IN at the release shifts OUT, and the P1
       mean misses about 34% of that shift. At 4 keV and slow_hot the ENC is
       then about 248 e- instead of 208 e-.
     - serious
     - The noise figure adds the reset noise, weighted by the release
       transient, in quadrature.
     - Not built yet. Comes with the noise bench, whose rule is on the page
       :doc:`amplifier`.
     - Not built yet. The row ``csa:spec:enc`` stays on the pending list.
   * - C3
     - The amplifier's benches do not fix the width of P4 or the lead of PRE,
       so the amplifier can be signed off with easier timing than the
       oscillator may deliver.
     - serious
     - The amplifier's transient benches run at the worst timing that the
       oscillator's binding rows allow, with PRE falling 2 ns before RST. P4
       is then 48.0 ns wide rather than the 52.8 ns of the case, because the
       frame may also run 10% fast at the middle trim code.
     - Not built yet. Comes with the amplifier's transient benches, whose
       rule is on the page :doc:`amplifier`.
     - Not built yet. The row ``csa:spec:reset`` stays on the pending list.
   * - C4
     - The noise bench held PRE asserted, which ties the gate of the coupled
       NMOS to its bias and removes the second input device, so the ENC reads
       about 2.3 times too high.
     - serious
     - PRE stays released in the noise bench, and the coupled gate takes its
       DC level from the refresh voltage through its own noiseless 1 Tohm
       resistor.
     - Not built yet. Comes with the noise bench, whose rule is on the page
       :doc:`amplifier`.
     - Not built yet. The row ``csa:spec:enc`` stays on the pending list.
