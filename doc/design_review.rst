Design review
=============

This page lists the faults that were found in the plan of the amplifier, the
oscillator and the library, how the plan was changed for each, and which test
or run shows that the change holds. The amplifier exists as a schematic with
its transient and loop-gain benches, so the rows that need only the schematic
name their runs. A row that needs the layout or the oscillator says which
part must be built first. Figures named "the signoff
run" come from ``signoff run signoff/csa.toml`` of 2026-12-23 on the
schematic, and figures named ``make sizing`` from the sizing code of the same
day.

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
     - ``tests/test_measure.py`` reads 30 ns for a 20 mV release step after a
       reset settled at 30 ns, and the frame length for a 10 mV baseline
       memory, in either sign. The full bench ``benches/csa_full.sp`` runs in
       every mode at the five corners and over 40 samples on the schematic.
       In the signoff run 10 of the 20 corner items read the frame length
       (see the row A14 below), and ``reset_length_x4`` cannot be registered
       yet.
   * - R2
     - The reset loop has a feedback factor of 1 in every mode, so its
       crossover is highest where OUT carries the least load. With the first
       plan's numbers the phase margin was about 64 degrees in mode 3 but
       only 26 to 35 degrees in mode 0.
     - serious
     - In modes 0 to 2 a MIM capacitor is switched onto OUT during P4, so
       every mode resets with the crossover of mode 3.
     - The loop-gain bench ``python -m bagstrand.loopgain`` breaks the loop at
       the fine switch and combines a voltage and a current injection
       (Middlebrook) in all four modes at the five corners. The schematic
       leaves the P4 capacitor out (see A12), and in the signoff run the
       fine loop has 41.3 to 70.9 degrees. Mode 0 at ss_cold (41.3) and
       slow_hot (43.9) and mode 1 at ss_cold (44.6) miss 45 degrees, and
       the row ``reset_phase_margin`` is pending. With RSTC asserted the
       margin is 52.4 to 85.7 degrees.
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
     - The first ``.noise`` run of the schematic found that 1 Tohm is not
       enough, because the off switches leak about 0.15 nA into IN at
       slow_hot and put IN at 3.12 V, so the noise bench holds the DC loop
       and the coupled gate through noiseless 1 GH inductors at the P1
       levels of a frame transient with the refresh first. In the signoff
       run its IN lies within 10 mV of the P1 mean at 19 of 20 corner items
       and in all 80 samples (1.3 mV at slow_hot in mode 2), and the bench
       gives no value at slow_hot in mode 3 (12.1 mV), where the mode-3
       reset leaves IN settling through P1. ``tests/test_noise.py`` holds
       both levels and the branch current at slow_hot in mode 2.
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
     - ``benches/csa_supply.sp`` runs a 4.5 MHz frame without and with the
       full input of every mode at 3.3 V, at the five corners and over 40
       samples. The signoff run reads 51.9 to 54.8 uA at the corners and
       57.2 uA at most over the samples, in the second and third frame after
       the operating point, while the supply still rises. Once the bias has
       settled the schematic misses the row (see Results on the page
       :doc:`amplifier`). ``make sizing`` gives 51.9 uA from the charge
       balance (input 35, IBIAS 2.5, bias branches 6.9 and IK 7.5 uA), and
       ``tests/test_csa_benches.py`` holds the measure code to ngspice
       ``.meas`` within 1%.
   * - R6
     - A missing or wrongly scaled sensor pulse, or OUT stuck at a rail, made
       swing, settle and reset all read zero, and zero passes a row that
       only has a maximum.
     - serious
     - The measure code stops with an error and prints no figure when the
       full-input step is below half the sizing estimate or the charge of the
       sensor source is more than 1% off.
     - ``tests/test_measure.py`` refuses a waveform without the pulse, one with
       the pulse scaled by 10^-3, one with OUT at VDD or at ground, a file cut
       off, a missing column, a garbled row and a NaN. Each exits with one
       error line and prints no figure.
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
     - The input pair is 160/0.6 um and 200/0.6 um at 35 uA (gm 0.53 mS and
       0.81 mS at typ in ``make sizing``). The full bench prints settle,
       reset and the baseline in every mode at the five corners, and the
       signoff run reads 18.4 to 50.4 ns of settling. ``make sizing`` puts the
       integrating loop's time constant at 12.6 to 24.8 ns, above 20 ns in
       mode 3 at every corner but fast_cold and in mode 0 at slow_hot, yet
       the full-scale settling holds because the
       varactors are inverted near the final value. Gain and the 10-photon
       output subtract CDS(0) in ``bagstrand.measure``.
   * - R8
     - The noise budget used 4.3 nV/sqrt(Hz) and left out the junctions of
       the bank and the overlaps of the unselected varactors on IN. With the
       kit's 6.5 to 7.75 nV/sqrt(Hz) and a fast loop, the ENC at 4 keV reached
       0.21 photon at slow_hot.
     - serious
     - The injection capacitors connect to IN only when enabled, and Ct
       counts every junction. The estimate is now 0.14 photon at 4 keV at
       slow_hot.
     - The noise bench reads 0.194 photon at 4 keV at slow_hot (0.132 to
       0.194 over the corners) and 0.171 at most over the samples in the
       signoff run. ``tests/test_enc_weighting.py`` holds its weighting
       against a ``trrandom`` transient within 10% (ratio 0.993).
   * - R9
     - With S4 cut to a tenth of its width the swing moved only from 0.480 V
       to 0.481 V, because the slow loop never passed a large current through
       S4 near the final value. The fault could not fail the swing row.
     - serious
     - S4 is sized from its 6/10 share of the peak current to add about
       20 mV at full input, and the amplifier must follow the sensor pulse.
       A tenth of the width then adds about 0.2 V.
     - The fault ``switch_width_tenth`` is planted on the schematic. OUT lags
       the sensor pulse and SD4 never carries the peak current, so the swing
       grows past 0.6 V only at ss_cold in mode 3 (0.647 V in the signoff
       run), where signoff reports it caught by ``swing``. The settling row
       catches it too (66.3 ns at slow_hot in mode 3, entry
       ``switch_width_tenth_settle``).
   * - R10
     - ``signoff`` spreads its simulations over the cores there are, so a run
       of 20 minutes on 8 cores takes about 75 minutes on 2, before the
       build, the virtual environment and the fault runs.
     - serious
     - CI has a budget of 100 core-minutes in all, shared out by
       configuration. Benches start from an operating point with reset
       asserted, and ``.ci/run`` prints its wall time and core count.
     - Open. ``.ci/run`` prints its wall time and core count. With two cores
       on a fresh clone of main of 2026-12-23, before the noise bench, it
       took 5403 s in all, of which the amplifier's schematic rows took
       4672 s and its faults 349 s, against 3600 s. A schematic frame costs
       1.3 to 2.1 s of one core at reltol 1e-5 against the plan's 0.8 s, and
       the page :doc:`amplifier` (Run time) gives the analysis.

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
     - The noise bench adds sqrt(kT Ct), kept through the release
       transient by the share that the charge transfer gives (33% at
       slow_hot in mode 2, 166 e-), in quadrature.
     - Holds in mode 2 at every corner (0.194 photon at most) in the signoff
       run. The row ``csa:spec:enc`` stays pending for slow_hot in mode 3,
       where the bench gives no value.
   * - C3
     - The amplifier's benches do not fix the width of P4 or the lead of PRE,
       so the amplifier can be signed off with easier timing than the
       oscillator may deliver.
     - serious
     - The amplifier's transient benches run at the worst timing that the
       oscillator's binding rows allow. P4 is then 48.0 ns wide rather than
       the 52.8 ns of the case, because the frame may also run 10% fast at
       the middle trim code. PRE falls 20 ns before RST, the lead that the
       project's oscillator configuration holds.
     - The transient benches ``benches/csa_*.sp`` state this timing in their
       parameters, and ``signoff/osc.toml`` adds the row ``pre_lead_20ns``.
     - Holds in the benches. The reset row misses on the schematic (see A14).
   * - C4
     - The noise bench held PRE asserted, which ties the gate of the coupled
       NMOS to its bias and removes the second input device, so the ENC reads
       about 2.3 times too high.
     - serious
     - PRE stays released in the noise bench, and the coupled gate takes its
       DC level, its P1 mean from the frame transient, through a noiseless
       1 GH inductor.
     - The bench's charge transfer carries both devices through the coupling
       ratio (0.742 at slow_hot in mode 2), and MN1 gives 49% of the weighted
       series noise in the signoff run.
     - Holds in the noise bench.

Review after the first measurements
-----------------------------------

The findings A1 to A15 come from a reading of the amplifier's plan after its
budgets were redone from kit runs of single devices, and from a rough
transistor-level model of that plan that was kept apart from the project.
Each was checked against the kit's models before the plan was changed. The
last column gives the run or test of the project that now covers the row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1
     - A baseline of IN - 0.86 V left the varactors at 14% of Cox W L, which
       gave a gain ratio near 6.
     - serious
     - A wider fine diode sets the baseline near the 2 to 3% point.
     - ``make sizing`` reads the kit's C-V at every corner. With the 120/0.6 um
       diode at 30 uA the share is 2.2% at ss_cold to 3.4% at ff_hot. The
       signoff run holds the gain ratio at 11.5 to 64.9 over the corners and
       18.7 or more over the samples.
   * - A2
     - 10 um varactors keep about 0.2 pC of channel charge after the reset
       under the kit's NQS card.
     - serious
     - L = 3 um.
     - The bank is drawn at L = 3 um in the schematic. The reset run with
       ``rfmode=1`` comes with the varactor bank primitive.
   * - A3
     - Reset noise frozen on IN was left out of the ENC.
     - serious
     - Added by formula with the loop time constant.
     - The noise bench adds it from its charge transfer, 105 to 230 e- over
       the corners in modes 0 to 3 in the signoff run, and
       ``tests/test_noise.py`` holds the kept share against a one-pole
       integrator within 1%.
   * - A4
     - Nominal timing hides the 48.0 ns P4 and the short PRE lead.
     - serious
     - Benches run at the worst timing.
     - Every transient bench states it in its parameters (P4 48.0 ns, RSTC
       24 ns, PRE from 26 to 28 ns of P4). The supply bench alone runs the
       4.5 MHz frame that its row names.
   * - A5
     - At ff_hot with 3.135 V a 50/0.6 um diode left an 8% share.
     - serious
     - A wider diode, and ss_cold and ff_hot as corners.
     - ``signoff/csa.toml`` adds ss_cold and ff_hot. The signoff run meets the
       swing (0.586 V at most) and the gain ratio at all five corners.
   * - A6
     - Gate-side switches left the bank's junctions on IN, and Ct reached
       1.23 pF in mode 2 at slow_hot.
     - serious
     - Only V4 is switched on both sides.
     - ``make sizing`` gives Ct of 1.24 to 1.28 pF in modes 0 to 2 and 2.07 to
       2.22 pF at typ, slow_hot and fast_cold in mode 3, with every on switch
       counted with its channel. The noise bench's ``.ac`` of IN reads 1.30
       to 1.40 pF in modes 0 to 2 and 2.17 to 2.60 pF in mode 3 in the
       signoff run (1.334 pF at slow_hot in mode 2).
   * - A7
     - The refresh switch freezes about 83 uV on the coupled gate.
     - serious
     - PRE falls 20 ns before RST.
     - The row ``pre_lead_20ns`` in ``signoff/osc.toml``, and PRE falls
       44.5 ns before the release in every bench. The noise bench puts 10 fC
       on GN as PRE opens and adds what the reset loop leaves of kT/C on the
       sampled 0.83 to 0.97 pF, under 8 e- in mode 2 and 22 to 55 e- in mode
       3 in the signoff run.
   * - A8
     - A dummy on the switch's own edge adds charge.
     - serious
     - Switch on RSTB, dummy on RST, sized from the charge split.
     - The dummy is 4.5/0.45 um, 1.5 times the switch, from runs of the
       schematic in mode 0. ``reset.baseline_mv`` is printed in every mode and
       corner (-35.3 to 83.3 mV in the signoff run).
   * - A9
     - A mismatch between IK and its sink moves OUT after the release, and
       typical mirrors gave sigma(out10) near 15%.
     - serious
     - Cascoded mirrors of large area.
     - Row 6 over 40 samples reads 0.003 to 0.022 in the signoff run, after
       one settling frame (see Results on the page :doc:`amplifier`).
       ``make sizing`` gives sigma(dI) of 0.34 to 0.43 uA against the 0.2 uA
       budget, 0.34 uA of it from MB2 at typ, and
       ``python -m bagstrand.sizing.ik_mc`` reads 0.360 uA over 40 samples of
       the schematic, 0.942 of the estimate (``tests/test_ik_mismatch.py``).
       The budget stays open, and the row holds because dI moves the empty
       and the 10-photon frame alike.
   * - A10
     - The reset loop is second order, so C_OUT/gm understated its decay.
     - minor
     - Budgeted with the quadratic.
     - ``make sizing`` gives 7.2 to 18.0 ns against 10.4 ns, above it in mode 3
       at every corner and in every mode at slow_hot. The loop-gain bench
       gives the margins of row R2.
   * - A11
     - The swing margin is thinnest at ss_cold.
     - minor
     - Bank area from that corner.
     - The signoff run reads 0.584, 0.577, 0.586 and 0.535 V at ss_cold in
       modes 0 to 3, against 0.6 V.
   * - A12
     - One 20/0.45 um reset switch moved the mode-0 baseline by -117 mV at
       the release.
     - serious
     - Two-step reset with a 3/0.45 um fine switch.
     - The schematic has the two-step reset. Its mode-0 gain ratio is 17.1 to
       64.9 over the corners. A P4 capacitor of 3.75 pF on OUT brought the
       mode-0 gain ratio at slow_hot and ff_hot down to 6.1 and 7.1, so it is
       left out.
   * - A13
     - A 40/1 um coupled NMOS left the mode-3 settling at 70 to 81 ns.
     - serious
     - 200/0.6 um with 0.9 pF of coupling.
     - The signoff run reads 30.7 to 50.4 ns in mode 3 over the corners.
   * - A14
     - The next baseline after a full frame missed the 1% band in modes 2 and
       3, because IN was not settled when PRE sampled it.
     - serious, open
     - RSTC of its own before PRE, and a faster fine loop.
     - Open on the schematic. The reset row holds at 10 of 20 corner items and
       93 of 160 samples, and the attempts are listed on the page
       :doc:`amplifier`. The full bench prints IN and OUT at the end of RSTC
       and at the start of PRE.
   * - A15
     - The rough model's noise read 1.85 times too high, because it was
       referred through a series source at the amplifier's input.
     - serious in the measurement
     - Noise is referred to charge at IN.
     - ``tests/test_noise.py`` refers an ideal amplifier's noise both ways and
       finds Ct/(Ct - Ca) = 2.2500 against 2.25. In the signoff run at
       slow_hot in mode 2 the two referrals differ by 1.703, equal to
       Ct/(Ct - Ca) = 1.704 with Ct = 1.334 pF and Ca = 0.551 pF. The input
       devices carry 94.5% of the weighted series noise, and the series part
       of the ENC is 0.121 photon.

Third review: the reset of the schematic
----------------------------------------

The findings A16 to A20 come from runs of the first schematic's netlist,
edited in a study kept apart from the project, and B1 to B5 from a reading of
the refresh-first order that followed. The plan was changed for each, and the
schematic was then redrawn. Figures named "the signoff run" come from
``signoff run signoff/csa.toml`` of 2026-12-23 on the redrawn schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A16
     - No bias node was decoupled, and the reset and monotone figures leaned
       on the kicks that a full frame gave them. Decoupled, the PMOS cascode
       left saturation and the pedestal reached -93 mV.
     - serious
     - Legs of their own and MIM decoupling for nbias, pbias and vrefn, an
       rppd and MIM filter for vcp and vcn, vcp hung from a replica of MP1.
     - The full bench prints each bias node's difference between a full and
       an empty frame. The signoff run reads under 0.012 mV on pbias, ibias
       and vrefn and 2.1 to 4.2 mV on vcp and vcn. ``make sizing`` prints the
       cascode margins, with MP2 and MN2 above 100 mV at every corner. The
       transfer bench prints the pedestal.
   * - A17
     - PRE after the coarse step stored the coarse step's error on GN.
     - serious
     - Refresh first, PRE in the first 3 ns of P4, RST and RSTC from 3.5 ns.
     - The full bench, against an empty run of the same sample. The reset
       row holds in modes 0 to 2 at every corner and over all 40 samples
       (12.9 to 33.2 ns), and ``reset_modes_0_to_2`` holds it there.
   * - A18
     - The mode-3 coarse step does not finish within RSTC.
     - serious, open
     - Open. Eight attempts beside the drawn version are recorded on the page
       :doc:`amplifier`.
     - The full bench prints IN and OUT at the end of RSTC and OUT at the
       release, both against the empty run. Mode 3 misses the reset row at
       every corner.
   * - A19
     - The default reltol moves the reset memory by up to 1 mV.
     - serious
     - Every amplifier bench runs at reltol 1e-5, set once in
       ``signoff/csa.toml``.
     - ``tests/test_csa_benches.py`` holds the memory at reltol 1e-5 against
       1e-6 within 0.2 mV.
   * - A20
     - The monotone row failed at slow_hot in modes 0 and 1, where the
       pedestal drifted over the frame.
     - serious
     - Follows A16, a settled integrating loop after the release.
     - The transfer bench at the five corners and over the 40 samples, with
       the pedestal printed. Monotone is 1 everywhere in the signoff run, and
       the pedestal lies between -4.3 and 23 mV.
   * - B1
     - IK, its sink and the P4 capacitor acting while RST is open would lift
       IN before the refresh stores it.
     - serious
     - IK and its sink switch with RST, which rises after PRE falls. The P4
       capacitor stays out of the design.
     - The schematic's device table (MKSW on RSTB, MKNW on RST), and the
       reset row in modes 0 to 2.
   * - B2
     - The refresh switch's own injection moves IN at a loop speed that
       depends on the last frame.
     - serious
     - The dummy MPRED on PRE's complement. It is 3.5 of the switch's 8 um,
       because the decoupled VREFN takes more than half of MPRE's channel.
     - The full bench prints IN just before PRE falls after a full and after
       an empty frame. The signoff run reads 0.34 to 0.77 mV apart.
   * - B3
     - A partial refresh carries a disturbance over many frames.
     - serious
     - An 8/0.45 um refresh switch that settles GN within PRE.
     - The full bench prints GN minus VREFN just before PRE falls, at most
       0.028 mV in the signoff run. The burst bench runs ten full frames and
       five empty ones at typ.
   * - B4
     - VCP and VCN cannot be held to 0.1 mV by MIM.
     - serious
     - 0.1 mV for pbias, ibias and vrefn, 10 mV for vcp and vcn, each with
       its reason on the page :doc:`amplifier`.
     - The full bench's bias differences.
   * - B5
     - At power-up and after a mode change the first refresh stores a
       floating IN.
     - moderate, open
     - PRE and RST are held together after power-up and after a mode change.
       The IBIAS pin now feeds a cascode diode, so no bias loop can rest at
       zero current.
     - The start-up bench counts 20 frames after power-up and 12 to 13 after
       a mode change, each after three held frames. The power-up count is
       taken against a frame in which OUT reaches the rail, and the
       mode-change count includes the power-up recovery. The legs charge in
       turn (nbias, then pbias, then VREFN), and a 4 us hold after a fast
       supply ramp leaves OUT at a rail or settling about 20 frames later,
       so the held time is open (see Start-up on the page
       :doc:`amplifier`).
