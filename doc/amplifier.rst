Charge-sensitive amplifier
==========================

The amplifier integrates the hole current of a p-in-n sensor on IN, and its
output OUT falls by an amount that grows with the signal more slowly than the
signal itself, because the feedback capacitance grows as OUT passes the
varactors' knee. A frame has four windows of tau each, P1 to P4, and the gated
integrator forms the CDS amplitude from the mean of OUT over P1 minus its mean
over P3, as in Eq. (2.1) of "PixFEL: development of an X-ray diffraction
imager for future FEL applications" (section 2.2). The amplifier exists as an
xschem schematic, sized by ``make sizing`` and signed off on the schematic at
five corners. It has no layout yet.

Design
------

Input stage
~~~~~~~~~~~

The amplifier is a single-stage telescopic cascode. The input PMOS MP1
(160/0.6 um) has its gate on IN, and its load is a second input device, the
NMOS MN1 (200/0.6 um in 14 fingers), whose gate GN is coupled to IN through
the 0.90 pF MIM capacitor CC. Both carry 35 uA at rest. When holes arrive, IN
rises, MP1 turns off and MN1 turns on harder, so OUT is pulled down by more
than a milliampere while the standing current stays at 35 uA. The cascodes
MP2 (80/0.6 um) and MN2 (100/0.6 um) carry the output.

The refresh switch MPRE (8/0.45 um NMOS) restores GN from the reference VREFN
while PRE is asserted, at the start of P4. Its dummy MPRED (3.5/0.45 um, source
and drain on GN) is driven by PRE's complement from the inverter XINV8 and
takes back part of MPRE's channel charge when PRE falls. VREFN is the gate
voltage of MB7 (8/0.6 um at 1.25 uA). The injection that is left lifts GN
25 to 35 mV above VREFN, so MB7 is drawn wider than the 7.14 um that the
mirror ratio alone would give, and the branch carries about 35 uA. Between
refreshes GN follows IN through CC.

Feedback bank
~~~~~~~~~~~~~

The feedback capacitor is a bank of four sg13_hv_pmos varactors of L = 3 um,
each with its n-well on VDD. The decoder selects them by mode.

.. list-table::
   :header-rows: 1

   * - Varactor
     - W (um)
     - Gate
     - Source and drain
     - Selected in modes
   * - MV1
     - 150
     - OUT
     - IN
     - 0 to 3
   * - MV2
     - 133
     - B2, to OUT through MSG2
     - IN
     - 1 to 3
   * - MV3
     - 267
     - B3, to OUT through MSG3
     - IN
     - 2, 3
   * - MV4
     - 800
     - B4, to OUT through MSG4
     - D4, to IN through MSD4
     - 3

An unselected gate node is held at VDD by its PMOS hold switch, and D4 by
MHD4, so an unselected MV4 holds no charge and puts only the off junction of
MSD4 on IN. The decoder forms T1 = M0 or M1, T2 = M1 and T3 = M0 and M1 from
3.3 V gates of sg13_hv devices. MV1 is 150 um rather than the 133 um of the
1:1:2:6 ratio, because the mode-0 swing at ss_cold read 0.606 V with 133 um.

The holes that invert a varactor's channel at full input must leave through
its source and drain during reset, and they do so by diffusion once the gate
is back at the baseline. The page :doc:`study_varactor_reset` shows that a
10 um channel still returns about 0.2 pC to IN after RST is released, while a
3 um channel of the same area returns under 1 fC. The kit's default MOS card
is quasi-static and cannot show this, so the bank's reset must be run once
with the kit's NQS card (``rfmode=1``) when the bank is drawn.

Reset
~~~~~

Reset runs in three steps within P4. The refresh comes first, then the coarse
and the fine reset.

* While PRE is asserted, for the first 3 ns of P4, MPRE restores GN. RST is
  still released, so IN integrates and the coupling capacitor stores IN at
  its integrating balance, which is the same after a full frame as after an
  empty one.
* RST, RSTB and RSTC are asserted 0.5 ns after PRE falls. While RSTC is
  asserted, for its first 16 ns, the coarse path empties the inverted bank.
  The PMOS switch MRC (16/0.45 um) connects IN to OUTSC, and the diode MDC
  (360/0.6 um, n-well on OUTSC) runs from OUTSC to OUT. The dummy MRCD
  (8/0.45 um, gate on RSTC) takes back MRC's channel charge when RSTC falls.
* Until the end of P4 the fine path sets the baseline. The PMOS switch MRF
  (3/0.45 um, gate on RSTB) connects IN to OUTS, and the diode MDF
  (120/0.6 um, n-well on OUTS) runs from OUTS to OUT. The dummy MRD
  (2.5/0.45 um, gate on RST) takes back MRF's charge at the release.

While RST is asserted, the cascoded mirror MKS, MKSC and MKSW drives
IK = 30 uA into OUTS, and the matched sink MKN, MKNC and MKNW takes 30 uA out
of OUT, so the branch currents are the same in reset as while the signal is
held. IK, its sink and their switches follow RST and never act while PRE is
asserted. The loop settles with OUT one diode drop below IN.

Two clamp switches keep the diodes from discharging their floating sources
into OUT. MSF (2/0.45 um PMOS, gate on RST) ties OUTS to OUT while RST is
released, and MSC (4/0.45 um PMOS, gate on RSTC) ties OUTSC to OUT once RSTC
falls, so the coarse diode's well and source are settled while the fine loop
still runs. Without them, OUTS and OUTSC leaked into OUT with a diode's
slowly falling current through P1, and the next baseline moved by up to
8 mV in mode 2 at slow_hot.

Bias and injection
~~~~~~~~~~~~~~~~~~

IBIAS (2.5 uA) flows into the cascode diode MB1C (4/0.6 um) above the mirror
diode MB1 (16/4 um). The IBIAS pin therefore sits at the cascode level of the
NMOS mirrors, and nbias, the gate of MB1, feeds every NMOS copy. No bias loop
can rest at zero current, because the external current sets both levels.
Every other level has a leg of its own.

.. list-table::
   :header-rows: 1
   :widths: 14 26 30 30

   * - Node
     - Leg
     - Devices it biases
     - Decoupling
   * - nbias
     - MB1 under MB1C, 2.5 uA
     - MB2, MB8, MB12, MKN
     - CIB, 10 pF
   * - ibias
     - the IBIAS pin, top of MB1C
     - MB2C, MKNC
     - CIK, 0.5 pF
   * - pbias
     - MB2 and MB2C into MB3 and MB3C, 2.5 uA
     - MB5, MB10, MKS
     - CPB, 2 pF
   * - vrefn
     - MB5 into MB7, 1.25 uA
     - MPRE
     - CVR, 5 pF
   * - vcp
     - MB8 from MB9 (a replica of MP1) and MB4, 1.25 uA
     - MP2
     - RCP (0.5/40 um rppd) and CCP, 2 pF
   * - vcn
     - MB10 into MB6 over MB11 (a replica of MN1), 1.25 uA
     - MN2
     - RCN (0.5/40 um rppd) and CCN, 4 pF
   * - vckp
     - MB12 from MB13 (a replica of MP1) and MB14, 0.625 uA
     - MB3C, MKSC
     - CCK, 0.5 pF

The PMOS reference MB3 has its own cascode MB3C, and the NMOS copies MB2 and
MKN sit under cascodes at the density of MB1C, so every mirror device of IK
and its sink works at the drain voltage of its reference. MKS and MKN are
drawn in 12 fingers of the 16 um unit. In an operating point with RST
asserted, a single 192 um NMOS carried 2.3% less than twelve 16 um units,
because of the narrow-width effect, which is enough to move the baseline.

VCP hangs from a replica of MP1, so the PMOS cascode's source NP tracks IN
about 40 mV above it at every corner in the same operating point, and MP2 keeps its margin from the
lowest full-scale OUT to the highest OUT of the reset. VCN sits one Vgs of MB6
above a replica of MN1.

A full frame kicks the bias nodes through the gate-drain capacitance of the
cascodes, and the IK switches kick pbias and nbias every frame through the
channel charge of MKS and MKN. The kick that is the same in every frame does
no harm, but any difference between a full and an empty frame reaches the
next reset. The limits below are the ones the full bench prints against.

.. list-table::
   :header-rows: 1
   :widths: 20 16 64

   * - Node
     - Limit
     - Reason
   * - pbias, nbias, vrefn
     - 0.1 mV
     - 0.1 mV changes IK or its sink by about 15 nA, which moves the next
       mode-0 baseline by about 0.3 mV
   * - vcp, vcn
     - 10 mV
     - they reach the baseline only through the output resistance of the
       input devices, about 0.12 mV of mode-0 baseline per mV, so 10 mV moves
       it by about 1.2 mV, a quarter of the band. Holding them to 0.1 mV would
       need about 85 pF each

The decoupling takes time to charge at power-up. IBIAS charges the 10 pF of
CIB in about 3 us, and the 1.25 uA leg charges the 5 pF of CVR in about the
same time, so the pixel must run with PRE and RST held together until the
bias has settled (see Start-up below).

The injection capacitors C50 (50 fF) and C500 (500 fF) connect to IN through
PMOS series switches only while EN50 or EN500 is asserted. A disabled
capacitor has its top plate at VDD and its bottom plate at VSS, and an enabled
one has its bottom plate on INJ.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - IN
     - inout
     - sensor input, bump pad side
   * - OUT
     - output
     - amplifier output, load 200 fF
   * - M0, M1
     - input
     - mode code, 3.3 V CMOS levels
   * - RST, RSTB
     - input
     - reset and its complement, from 0.5 ns after PRE falls to the end of P4
   * - RSTC
     - input
     - coarse reset, the first 16 ns of RST
   * - PRE
     - input
     - refresh of the coupled gate, the first 3 ns of P4, released before RST
       and RSTC are asserted
   * - IBIAS
     - input
     - 2.5 uA into the block, at about 1.5 V
   * - INJ
     - input
     - injection step, 0 to 1.2 V
   * - EN50, EN500
     - input
     - connect the 50 fF or the 500 fF injection capacitor
   * - VDD, VSS
     - supply
     - 3.3 V and ground, VSS is also the substrate

Schematic
---------

The schematic is ``xschem/csa.sch`` with its symbol ``xschem/csa.sym`` and
the gate cells ``inv``, ``nor2`` and ``nand2``. It uses the kit's
sg13_hv_nmos, sg13_hv_pmos and cap_cmim symbols and nothing else. Run::

   make schematic

to netlist it into ``build/xschem/csa.spice``, the netlist that signoff
simulates. ``tests/test_schematic.py`` netlists the schematic with xschem in
batch mode and holds every device's model, nets, width, length and finger
count equal to the device table of ``make sizing``. Every device is drawn as
one finger except MN1, so the kit computes single-finger junctions for the
wide devices. The layout will have more fingers, and its smaller junctions
will move the charge balance of the reset (see Reset below).

Sizing
------

``make sizing`` runs the kit's models on single devices at the five corners
and prints, per corner and mode, the operating point, the baseline and the
varactors' share there, the static swing with the switch drops, the static
gain ratio, Ct with every switch that is on counted with its channel, Cf0,
C_OUT, the integrating loop's time constant, the reset loop's decay from its
quadratic, the parts of the ENC and the supply current. It writes the device
table to ``build/sizing/csa_sizes.toml``. Each size is pinned to the drawn
design, and the code prints its own derivation beside it.

.. list-table:: Operating point at typ, from ``make sizing`` of 2026-12-23
   :header-rows: 1

   * - Quantity
     - Value
   * - IN
     - 2.626 V (Vsg of MP1 0.674 V)
   * - gm of MP1 and MN1
     - 0.528 mS and 0.809 mS, coupling ratio 0.743
   * - Baseline OUT
     - 1.942 V (Vsg of MDF 0.683 V at 30 uA), share 2.41%
   * - White noise at IN
     - 4.17 nV/sqrt(Hz)
   * - Ct
     - 1.24 to 1.25 pF in modes 0 to 2, 2.12 pF in mode 3
   * - Supply at 3.3 V
     - 51.9 uA at 4.5 MHz (input 35, IBIAS 2.5, bias branches 6.9, IK 7.5)

.. list-table:: Sizes and the row that binds each
   :header-rows: 1
   :widths: 16 14 14 14 42

   * - Devices
     - Size (um)
     - Derived (um)
     - Row
     - Reason
   * - MP1
     - 160/0.6
     - 40/0.6
     - settle
     - gm of 0.53 mS for the small-signal loop; the ENC is flat between the two
   * - MN1, CC
     - 200/0.6, 0.90 pF
     - 199/0.6, 0.82 pF
     - settle
     - pull-down at full input
   * - MDF
     - 120/0.6
     - 70/0.6
     - gain_ratio
     - mode 3 at ff_hot against the swing of mode 0 at ss_cold
   * - MV1 to MV4
     - 150, 133, 267, 800 (L = 3)
     - 247, 247, 494, 1482
     - swing
     - the derivation adds the whole switch drop at the peak current
   * - MSD4, MSG4
     - 60/0.4, 30/0.45
     - 118/0.4, 203/0.45
     - swing
     - 20 mV each by hand, smaller on the schematic because OUT lags the pulse
   * - MRF, MRD
     - 3/0.45, 2.5/0.45
     - 8.9/0.45, 1.5/0.45
     - reset, gain_ratio
     - the P1 mean after the release, which sets the swing at ss_cold and
       the mode-0 gain ratio at typ and fast_cold
   * - MRC, MRCD, MDC
     - 16/0.45, 8/0.45, 360/0.6
     - 19/0.45, 8/0.45, 509/0.6
     - reset
     - the next baseline in modes 0 to 2, see Reset in mode 3 below
   * - MKS, MKN
     - 192/4 each, 12 fingers
     - 280/5.8 each
     - out10_spread
     - sigma(dI) 0.43 uA with 16/4 um units, against 0.2 uA
   * - MKSC, MKSW
     - 128/0.6, 16/0.4
     - -
     - reset
     - MKSC near saturation at the highest reset OUT, MKSW drops 25 mV
   * - P4 capacitor, IK boost
     - none
     - 4.77 pF, 80 uA
     - gain_ratio, idd
     - see Reset in mode 3 below

``make sizing`` then runs the drawn netlist (``build/xschem/csa.spice``, so
it needs ``make schematic``) at the five corners in modes 3 and 0, with two
settling frames, one empty and one full frame, and prints the saturation
margin (|Vds| minus the model's Vdsat) of MP2, MN2, MKSC and MKNC and of the
mirror devices beside them. For the signal path it reads them at the lowest
full-scale OUT and at the highest OUT of the fine reset, for the IK devices
at the lowest and highest OUT of the fine reset, since they carry no current
outside it. It also prints IN at the end of P3 after an empty and after a
full frame.

.. list-table:: Smallest saturation margins over the five corners, ``make sizing`` of 2026-12-23
   :header-rows: 1

   * - Device
     - Margin (mV)
     - Where
   * - MP2
     - 319
     - ff_hot, highest reset OUT
   * - MN2
     - 178
     - ss_cold, lowest full-scale OUT
   * - MKNC
     - 556
     - ss_cold, lowest reset OUT
   * - MKSC
     - -35 to 13
     - highest reset OUT, in the linear region at ff_hot, slow_hot and
       fast_cold
   * - MKS
     - 151
     - ff_hot, highest reset OUT

MKSC is the one cascode that misses 100 mV. The stack MKS, MKSC and MKSW has
only the input device's Vsg below VDD, 0.55 V at ff_hot, and MKS needs its
own 0.2 V of Vdsat. A vckp stack four times wider put MKSC at 66 to 87 mV but
moved the reset out of the band (see Reset in mode 3 below), so MKSC stays at
the edge of saturation.

The hand figures and the schematic disagree by more than 20% in two places.
The two-node step of ``make sizing`` settles mode 3 in 17 to 22 ns, where the
schematic takes 27 to 49 ns, because it leaves out the resistance of the V4
switches and MN1 leaving saturation at the peak. The static gain ratio in
mode 3 at ff_hot is 23 by hand and 10.5 on the schematic, because the hand
model sees neither the release charge nor the drift of the baseline in P1.
The hand estimate of the ENC in mode 2 at slow_hot is 0.202 photon (white
164 e-, reset 137 e-, refresh 54 e-) against 0.2, so the noise budget of the
plan does not close by hand with these sizes.

Benches
-------

Every transient bench runs the worst phase timing that the oscillator's
binding rows allow. The frame runs 10% fast (202.2 ns) and P4 is 5% short of
a quarter, so P4 is 48.0 ns wide. PRE takes the first 3 ns of P4, RST, RSTB
and RSTC rise 0.5 ns after PRE falls, RSTC lasts 16 ns and RST ends with P4.
PRE therefore falls 44.5 ns before the release. Each bench starts from an
operating point with RST and PRE asserted and runs settling frames without
input before the frames it measures. The sensor is 150 fF with a 10 ns
current pulse at the start of P2. Every bench runs at ``reltol=1e-5``, which
``signoff/csa.toml`` sets once for all of them, because the default tolerance
moves the reset memory by up to 1 mV against a band of about 5 mV.

The full-frame bench runs its frames twice in one ngspice run, which keeps the
mismatch sample. The first run has the full input in its third frame and the
second run has no input at all. Every figure that compares a full frame with
an empty one takes the two runs at the same time, so the slow drift of the
bias and of the refresh after the operating point cancels. In runs of the
netlist with empty frames only, the baseline still drifted by 1 to 2 mV from
one frame to the next in the first frames, a third of the band.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Bench
     - Frames after the settling frames
     - Figures
   * - ``csa_full.sp``
     - full input, then the P1 of the next frame, and the same frames without
       input
     - ``full.swing_v``, ``settle_ns``, ``reset_ns``, ``memory_mv``, and the
       differences of IN, GN and the bias nodes listed below
   * - ``csa_burst.sp``
     - ten full frames, five empty ones and one P1, and the same frames
       without input
     - ``burst.burst_pct``, ``burst_frame``
   * - ``csa_startup.sp``
     - power-up, three held frames, 21 frames, a mode change with three held
       frames, 14 frames and one full frame
     - ``startup.startup_frames``, ``mode_change_frames``
   * - ``csa_transfer.sp``
     - 16 counts from 0 to 10^4 photons
     - ``transfer.gain_ratio``, ``monotone``, ``pedestal_mv``
   * - ``csa_mc10.sp``
     - empty, 10 photons
     - ``mc10.out10_v``
   * - ``csa_supply.sp``
     - empty, full input, at the nominal 4.5 MHz frame
     - ``supply.idd_ua``
   * - ``csa_reset.sp``
     - two empty frames
     - ``reset.baseline_mv``
   * - ``python -m bagstrand.loopgain``
     - reset state, ``.ac``
     - ``loop.pm_deg``, ``coarse_pm_deg``

The reset edge of a frame is the start of P4, where PRE rises. The swing and
the settling end there, and the full step is the P1 mean minus OUT just
before it. The full bench also prints, each as the full run minus the empty
run, IN at the end of P3 (``in_p3_diff_mv``), IN just before PRE falls
(``in_pre_diff_mv``), IN and OUT at the end of RSTC and OUT just before the
release, and pbias, ibias, vrefn, vcp, vcn and vckp at the start of P4
(``pbias_diff_mv`` and so on). ``gn_full_mv`` and ``gn_empty_mv`` give GN
minus VREFN just before PRE starts to fall, which shows whether the refresh
has settled.

The burst bench holds the reset against a run of full frames, which the
one-frame reset row cannot see when the refresh is partial. Its figure is the
largest P1 mean of the burst run minus the P1 mean of the empty run over
every frame from the second full frame on, in percent of the full step.

The start-up bench ramps the supply and IBIAS from zero over 40 ns, runs three
frames with PRE and RST held together over all of P4, and then runs normal
frames. At the start of P4 of frame 24 it changes the mode code from 3 - mode
to the bench's mode, inside PRE, and holds PRE and RST together again for
three frames. It counts the frames after each held run until the P1 mean
stays within 1% of the full step of its settled value, the P1 mean just
before the change and just before the final full frame.

The decks write their waveforms, and ``python -m bagstrand.measure`` prints
the figures as signoff's post script. It stops with an error and prints no
figure when a column or a frame is missing, when the sensor charge of a frame
is more than 1% off its photon count, when OUT sits at a rail in a measured
frame (in the start-up bench only in the final empty and full frames), when
the full step is below half of the smallest static swing of ``make sizing``,
or when the empty run of the full or burst bench is missing, cut, carries
charge in the full frame or does not line up with the full run within
0.2 ns. Every deck also computes its figures with ngspice ``meas``, and
``tests/test_csa_benches.py`` holds the two within 1% at typ in mode 0. The
same file runs the full bench at ``reltol=1e-5`` and at ``1e-6`` and holds
the reset memory of the two within 0.2 mV.

The loop-gain bench breaks the reset loop at the fine switch's terminal on
OUTS (at both switches for the coarse case) and combines a voltage and a
current injection. The coupled gate follows IN, as it does after the refresh.

Results
-------

These figures come from the amplifier's signoff run in ``.ci/run`` on a fresh
clone of main of 2026-12-23, on the schematic. The supply is at 3.3 V, the
other figures at each corner's supply. The phase margin is the fine reset
loop's.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode
     - Swing (V)
     - Settle (ns)
     - Reset (ns)
     - Gain ratio
     - Monotone
     - Pedestal (mV)
     - Supply (uA)
     - Phase margin (deg)
   * - typ
     - 0 / 1 / 2 / 3
     - 0.514 / 0.517 / 0.534 / 0.518
     - 16.6 / 19.0 / 23.7 / 36.3
     - 20.9 / 26.1 / 26.6 / 202.2
     - 38.2 / 32.0 / 33.8 / 21.7
     - 1 / 1 / 1 / 1
     - 11.9 / 10.6 / 2.0 / 11.2
     - 50.9 / 51.3 / 52.0 / 51.9
     - 43.9 / 48.5 / 56.7 / 67.1
   * - slow_hot
     - 0 / 1 / 2 / 3
     - 0.516 / 0.545 / 0.559 / 0.525
     - 18.7 / 21.3 / 26.9 / 45.3
     - 25.5 / 30.9 / 33.2 / 202.2
     - 26.4 / 31.9 / 31.4 / 11.0
     - 1 / 1 / 1 / 1
     - 19.8 / 6.6 / -4.4 / 23.1
     - 49.7 / 50.0 / 50.7 / 50.4
     - 42.8 / 48.0 / 56.7 / 65.9
   * - fast_cold
     - 0 / 1 / 2 / 3
     - 0.476 / 0.490 / 0.502 / 0.504
     - 15.2 / 17.3 / 21.5 / 28.7
     - 12.9 / 22.9 / 20.9 / 202.2
     - 35.5 / 32.7 / 33.5 / 30.7
     - 1 / 1 / 1 / 1
     - 21.3 / 11.4 / 5.8 / 5.0
     - 52.9 / 53.3 / 54.0 / 54.0
     - 45.2 / 49.5 / 57.6 / 69.0
   * - ss_cold
     - 0 / 1 / 2 / 3
     - 0.573 / 0.565 / 0.577 / 0.563
     - 15.2 / 17.3 / 21.2 / 26.5
     - 14.5 / 26.4 / 25.0 / 202.2
     - 45.0 / 37.7 / 37.1 / 28.2
     - 1 / 1 / 1 / 1
     - -3.4 / 4.9 / 0.6 / 5.3
     - 50.3 / 50.9 / 51.9 / 52.4
     - 40.1 / 44.3 / 52.2 / 63.6
   * - ff_hot
     - 0 / 1 / 2 / 3
     - 0.454 / 0.474 / 0.484 / 0.473
     - 19.0 / 21.9 / 28.2 / 49.1
     - 23.3 / 19.7 / 30.2 / 202.2
     - 14.7 / 19.0 / 21.0 / 10.5
     - 1 / 1 / 1 / 1
     - 16.4 / 8.5 / 2.3 / 12.8
     - 51.3 / 51.4 / 51.7 / 51.3
     - 47.4 / 53.5 / 62.8 / 71.4

.. list-table:: Over 40 mismatch samples at typ, same run
   :header-rows: 1

   * - Figure
     - Mode 0
     - Mode 1
     - Mode 2
     - Mode 3
     - Limit
   * - Swing, largest (V)
     - 0.531
     - 0.528
     - 0.541
     - 0.526
     - 0.6
   * - Gain ratio, least
     - 33.8
     - 29.9
     - 32.8
     - 18.9
     - 10
   * - Settle, largest (ns)
     - 17.9
     - 20.6
     - 25.9
     - 42.7
     - 55
   * - Reset, samples within 55 ns
     - 40
     - 40
     - 40
     - 0
     - 40
   * - Supply, largest (uA)
     - 54.3
     - 54.6
     - 55.3
     - 55.1
     - 60
   * - Monotone, samples at 1
     - 40
     - 40
     - 40
     - 40
     - 40
   * - 10-photon output, sigma/mean
     - 0.031
     - 0.021
     - 0.009
     - 0.033
     - 0.05

Swing, gain ratio, settling, supply, the monotone transfer, the 10-photon
spread and the coarse loop's phase margin (54.9 degrees at least) hold at
every corner and sample. The reset holds in modes 0 to 2 at every corner and
in every sample, and misses in mode 3, which is the open case below. The fine
loop's phase margin stays under 45 degrees in mode 0 at ss_cold, slow_hot and
typ and in mode 1 at ss_cold. The ENC and injection rows have no bench yet. A
reset figure of 202.2 ns is the frame length, which the bench reads when the
next baseline moves by more than 1% of the full step or when OUT is still
outside the band at the release.

.. list-table:: Reset details at the five corners, same run
   :header-rows: 1

   * - Figure
     - Value
   * - pbias, ibias and vrefn, full minus empty frame at the start of P4
     - under 0.012 mV
   * - vcp and vcn, the same
     - 2.1 to 4.2 mV
   * - GN minus VREFN just before PRE falls
     - 0.028 mV at most
   * - IN at the end of P3, full minus empty
     - 0.26 to 0.44 mV
   * - IN just before PRE falls, full minus empty
     - 0.34 to 0.77 mV
   * - Burst of ten full frames, worst P1 against the empty run, typ
     - 0.25, 0.24, 0.73 and 7.63% of the full step in modes 0 to 3
   * - P1 mean after the release minus OUT before it (``reset.baseline_mv``)
     - -29.1 to 23.8 mV

The pedestal (P1 mean minus P3 mean without input) comes from the integrating
loop's settling after the release. The reset leaves IN a few millivolts from
its integrating balance, because the release injects the fine switch's
channel charge and because IK and its sink run 11 to 16% above 30 uA during
the reset, where the switching of MKS and MKN kicks pbias and nbias. OUT
follows IN with the loop's time constant through P1, so the P1 mean and the
P3 mean differ by that drift. The MRD dummy sets its sign. In earlier runs of
this design, with the wider coarse path, a 1.5 um MRD let the P1 mean sink up
to 86 mV below the reset level in mode 0 and the mode-0 gain ratio fall to
2.9 at fast_cold, and a 4.5 um MRD lifted it up to 218 mV, so that the mode-0
swing reached 0.76 V at slow_hot. The drawn 2.5 um keeps the pedestal between
-4.3 and 23 mV.

Start-up
~~~~~~~~

After power-up the bias is slow, because IBIAS charges the 10 pF on nbias
and the 1.25 uA leg the 5 pF on vrefn. With three held frames the start-up
bench counts 20 frames in every mode until the baseline stays within 1% of
the full step of the last frame before the mode change, which is the 21st
normal frame, so the bias may still move after that. After a mode change it
counts 12 to 13 frames. The held time that the oscillator's control gives
after EN rises must therefore reach about 4 us, unless the bias legs get a
start-up current.

Reset in mode 3, the open case
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In mode 3 the coarse step does not finish within RSTC. When RSTC falls, the
full frame is still 39 to 92 mV (IN) and 152 to 243 mV (OUT) behind the empty
one at the same time.
The fine loop takes up the rest, but at the release OUT still differs by 6.5
to 30 mV, against a band of about 5 mV, so the reset row reads the frame
length in mode 3 at every corner, and the burst bench reads 7.6% in mode 3.

The coarse path and RSTC were set for modes 0 to 2. A narrower coarse path
disturbs IN less when RSTC falls, and a shorter RSTC leaves the fine loop
28 ns, so every item of modes 0 to 2 settles inside the band and the mode-3
gain ratio at ff_hot stays at 10.5. Both make mode 3 worse, which misses in
every version that was run.

The attempts below were runs of the two-run full bench on edited copies of
the schematic netlist, all at reltol 1e-5. The figures are the next baseline
of the full run minus that of the empty run in mode 3 at slow_hot, ss_cold and
ff_hot, against a band of about 5 mV, and the number of corner items of modes
0 to 2 that held. Rows marked "first design" ran with 2 pF on nbias, a 4.5 um
MRD and RSTC at 24 ns, before CIB, MRD and RSTC took their drawn values.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Version
     - Mode 3 (mV), and modes 0 to 2
   * - As drawn: coarse path 16/0.45, 8/0.45 and 360/0.6 um, RSTC 16 ns,
       2.5 um MRD (the signoff run)
     - 90.3, 27.0, 48.0; 15 of 15
   * - The drawn coarse path with RSTC at 24 ns
     - 67.8, 11.8, 35.2; 15 of 15, but the mode-3 gain ratio at ff_hot
       reads 8.8
   * - Coarse path twice as wide (32/0.45, 16/0.45, 720/0.6 um), RSTC 24 ns,
       1.5 um MRD
     - 43.2, -0.05 (OUT not settled at the release), 20.7; 13 of 15, and the
       mode-0 gain ratio reads 2.9 at fast_cold
   * - First design, coarse path four times as wide (64/0.45, 32/0.45,
       1440/0.6 um)
     - 95.8, 37.8, 42.4; 4 of 15
   * - First design, coarse path 16/0.45, 8/0.45 and 360/0.6 um
     - 63.6, 5.5, 33.7; 15 of 15
   * - First design, coarse path twice as wide, RSTC 32 ns, so the fine loop
       has 12.5 ns
     - 36.6, 3.9, 16.5; 15 of 15, but typ reads 8.2 mV
   * - Twice as wide coarse path, RSTC 24 ns, with a 3 pF P4 capacitor on OUT
       in modes 0 to 2 after RSTC, switched by an ideal gate signal
     - 43.4, -0.02, 20.7; 14 of 15 (mode 0 at slow_hot -7.7 mV)
   * - The same P4 capacitor switched by a drawn NAND of RST, RSTC's
       complement and T3's complement
     - 43.7, 0.3, 20.7; 11 of 15
   * - First design, coarse path twice as wide, MKSC saturated with the vckp
       stack four times wider (MB13 11.43/0.6 um, MB14 128/1 um)
     - 63.2, 28.4, 32.6; 12 of 15, with MKSC at 66 to 87 mV of margin

A wider coarse path, a longer RSTC and a P4 capacitor each move mode 3 by a
few tens of millivolts at most, and each costs items of modes 0 to 2. The
levers left are a V4 that is emptied apart from the loop and reconnected
early, more pull-up during RSTC only (the supply has about 5 uA to spare at
3.3 V), and a longer worst P4 through a tighter phase width in the
oscillator configuration.

Noise run
~~~~~~~~~

The noise bench is not built yet. ``python -m bagstrand.noise`` runs one
``.noise`` of the schematic in mode 2 at slow_hot and refers it to charge at
IN. It holds the integrating state with RST, RSTC and PRE released, and
closes the DC loops from OUT to IN and from VREFN to GN through noiseless
1 GH inductors. A 1 Tohm resistor is not enough, because the off switches
leak about 0.15 nA into IN at slow_hot.

.. list-table:: Noise at slow_hot in mode 2, from ``python -m bagstrand.noise`` of 2026-12-23
   :header-rows: 1

   * - Quantity
     - Value
   * - Ct and Ca from an ``.ac`` of IN
     - 1.354 pF and 0.546 pF
   * - en referred to charge at IN at 10 MHz
     - 4.58 nV/sqrt(Hz)
   * - en through a series source at the input
     - 7.66 nV/sqrt(Hz), 1.674 times higher, which is Ct/(Ct - Ca) = 1.675
   * - MP1 and MN1 share of the output noise power
     - 43.4% and 45.3%
   * - Bias devices MB6, MB8 and MB11
     - 0.06% or less each, with vcp and vcn behind their rppd filters
   * - The two input devices against their own ``.noise``
     - 4.42 against 4.90 nV/sqrt(Hz), -9.8%
   * - White part of the ENC, en Ct / sqrt(55 ns)
     - 165 e-, 0.151 photon of 4 keV

The run's frame transient, which finds the P1 levels, still drives the old
reset order with PRE inside RST. With the decoupled refresh level it leaves
IN 44 mV and OUT 35 mV from their P1 levels, against the 10 mV that the noise
bench will require, and ``tests/test_noise.py`` keeps both checks as listed
misses. The noise bench that follows must drive the refresh first, and add
the reset noise that the CDS keeps, sqrt(kT Ct) on IN weighted by the release
transient, and the refresh noise that is left 44.5 ns after PRE falls, in
quadrature.

Faults
------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Result on the schematic
   * - SD4 at a tenth of its width
     - ``tests/faults/switch_width_tenth.patch``
     - OUT lags the sensor pulse, so SD4 never carries the peak current, and
       the mode-3 swing grows only from 0.563 to 0.635 V at ss_cold and stays
       inside 0.6 V at the other corners. Signoff reports the fault caught by
       ``swing`` (entry ``switch_width_tenth``) and by ``settle``, which reads
       67.4 ns at slow_hot in mode 3 (entry ``switch_width_tenth_settle``).
   * - MRC four times longer
     - ``tests/faults/reset_length_x4.patch``
     - In modes 0 to 2 the reset reads the frame length at 4 of 15 corner
       items in the fault run of the signoff run of 2026-12-23, which
       reports the entry ``reset_length_x4_modes_0_to_2`` caught by
       ``reset_modes_0_to_2``. The entry against the locked reset row stays
       on the pending list while mode 3 misses without the fault.

Run time
--------

The csa configuration has 20 corner items and 160 sample items for most rows,
and every amplifier bench runs at reltol 1e-5, which costs about 2.5 times
the run time of the default tolerance on the transfer bench. The full bench
runs its frames twice. In the run of ``.ci/run`` on a fresh clone of main of
2026-12-23 with two cores given to it (``taskset``), the csa rows took
4200 s and the whole run 4736 s (79 minutes), against the budget of 60
minutes. That commit had three of the four fault entries, so the drawn
version needs one fault run more, about 1.5 minutes on two cores. The same
clone with six cores took 1688 s, and the final commit on six cores 1932 s
(csa rows 1476 s, faults 197 s).

The transfer bench takes close to half of the csa run's time (180 runs of 19
frames), the full bench a fifth, the supply and 10-photon benches a quarter
together. The two-core budget is therefore not met. The levers are fewer
settling frames where the two-run comparison takes the drift out, and
shorter transfer runs.
