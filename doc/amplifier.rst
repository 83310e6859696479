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
voltage of MB7 (7.14/0.6 um at 1.25 uA), half a finger of MN1, so the branch
carries 35 uA by the mirror ratio. With the refresh first and the dummy, GN
sits within a millivolt of VREFN in P1. An earlier MB7 of 8 um had been
widened for a 25 to 35 mV lift of GN by the refresh switch's injection that
this order no longer leaves, and it held the branch at 31 uA at typ and
30.6 uA at slow_hot, which cost 0.01 photon of ENC in mode 2 (see Noise).
Between refreshes GN follows IN through CC.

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

The decoupling takes time to charge at power-up, and the legs charge in
turn. IBIAS charges the 10 pF of CIB on nbias first, the pbias leg carries its
current only once nbias is up, and the VREFN leg, which is fed from pbias,
charges the 5 pF of CVR last. The pixel must therefore run with PRE and RST
held together until the bias has settled (see Start-up below).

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
     - 409/8.5 each
     - out10_spread
     - sigma(dI) 0.43 uA at fast_cold with 16/4 um units, against 0.2 uA,
       see IK against its sink below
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
     - 336
     - ff_hot, highest reset OUT
   * - MN2
     - 173
     - ss_cold, lowest full-scale OUT
   * - MKNC
     - 554
     - ss_cold, lowest reset OUT
   * - MKSC
     - -21 to 16
     - highest reset OUT, in the linear region at ff_hot, slow_hot and
       fast_cold
   * - MKS
     - 153
     - ff_hot, highest reset OUT

MKSC is the one cascode that misses 100 mV. The stack MKS, MKSC and MKSW has
only the input device's Vsg below VDD, 0.55 V at ff_hot, and MKS needs its
own 0.2 V of Vdsat. A vckp stack four times wider put MKSC at 66 to 87 mV but
moved the reset out of the band (see Reset in mode 3 below), so MKSC stays at
the edge of saturation.

IK against its sink
~~~~~~~~~~~~~~~~~~~

A difference dI between IK and its sink holds IN dI/gm away from its
integrating level during reset and moves the next baseline by about 17 mV
per uA in mode 0. ``make sizing`` estimates sigma(dI) device by device from
the kit's mismatch cards (``sg13g2_hv_nmos_delvto_mm`` 7 mV um and
``factuo_mm`` 0.5% um, the PMOS 4.5 mV um and 0.4% um, and 3 nm of dL and
dW per instance), each through its gm/Id at the operating point. IK runs
IBIAS, MB1, MB2, MB3 and MKS, and the sink IBIAS, MB1 and MKN, so MB1 cancels,
and a cascode reaches dI only through its mirror device's gds/Id.

.. list-table:: sigma(dI) at typ by device, ``make sizing`` of 2026-12-23
   :header-rows: 1

   * - Device
     - W/L (um)
     - gm/Id (1/V)
     - Part (nA)
   * - MB2
     - 16/4
     - 12.8
     - 337
   * - MB3
     - 16/4
     - 8.3
     - 143
   * - MKN
     - 192/4, 12 fingers
     - 12.8
     - 100
   * - MKS
     - 192/4, 12 fingers
     - 8.3
     - 47
   * - cascodes together
     - -
     - -
     - 10
   * - total
     - -
     - -
     - 382

Over the corners the estimate runs from 0.336 uA (slow_hot) to 0.427 uA
(fast_cold), so the drawn mirrors miss the 0.2 uA budget at every corner.
The budget needs 3.7 times the area of all five mirror devices at typ and
4.5 times at fast_cold, at the same W/L, and MB2 alone is over it, so wider
IK devices cannot close it. ``python -m bagstrand.sizing.ik_mc`` holds the
estimate against 40 mismatch samples of the schematic at typ in mode 0,
with RST asserted and OUT and OUTS held at their reset levels. The samples
read 0.360 uA, 0.942 of the estimate, inside the 99% band of 0.716 to 1.296
that 40 samples allow, and the sampled dI follows each sample's drawn
threshold and current-factor offsets through the estimate's gains with a
slope of 1.004. The 10-photon spread is not what the budget protects. dI
moves the baseline of the empty and the 10-photon frame alike, so
``out10_spread`` holds with sigma(dI) at 0.36 uA (see Results). The miss
costs each sample's baseline about 6 mV of sigma in mode 0, which comes out
of the output range.

The hand figures and the schematic disagree by more than 20% in two places.
The two-node step of ``make sizing`` settles mode 3 in 17 to 22 ns, where the
schematic takes 27 to 49 ns, because it leaves out the resistance of the V4
switches and MN1 leaving saturation at the peak. The static gain ratio in
mode 3 at ff_hot is 23 by hand and 10.5 on the schematic, because the hand
model sees neither the release charge nor the drift of the baseline in P1.
The hand estimate of the ENC in mode 2 at slow_hot is 0.196 photon (white
164 e-, reset 137 e-, refresh 5.5 e-) against 0.2, and the noise bench reads
0.194 photon there (see Noise).

Benches
-------

Every transient bench runs the worst phase timing that the oscillator's
binding rows allow. The frame runs 10% fast (202.2 ns) and P4 is 5% short of
a quarter, so P4 is 48.0 ns wide. PRE takes the first 3 ns of P4, RST, RSTB
and RSTC rise 0.5 ns after PRE falls, RSTC lasts 16 ns and RST ends with P4.
PRE therefore falls 44.5 ns before the release. Each bench starts from an
operating point with RST and PRE asserted and runs one settling frame without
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

The drift comes from the bias. The operating point holds IK and its sink on,
and a frame switches them on for a quarter of the time, so pbias and vckp
move to a new mean with time constants of about 2.6 and 1.5 frames at typ
(16 and 53 mV over eight empty frames in mode 0). No bench reaches the
periodic state within a few frames, and the plan's benches run one settling
frame. The benches ran two or three settling frames until 2026-12-23. Runs
of the same decks outside signoff on that day, at ten corner items and three
samples, compared the two forms. With one settling frame the gain ratio at
typ in mode 0 read 43.3 against 38.2 (10.60 against 10.51 at ff_hot in mode
3, where the row binds), the 10-photon amplitude in mode 0 read 7.5 mV
against 9.3 mV, the supply mean read 1.3 uA lower, the swing 2 to 3 mV
larger and the reset memory 0.1 to 1.0 mV larger. The two-run comparisons
of the full and burst benches are not affected by the drift. The bias moves
for about ten frames, so the supply, 10-photon and gain-ratio figures of the
single-run benches are not those of a running pixel, and the supply row fails
once the bias has settled (see Results).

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
   * - ``csa_inject.sp``
     - sensor frames of 1250 and 1450 photons around the 500 fF step and of
       132 and 147 photons around the 50 fF step, in mode 3
     - ``inject.err_pct``, ``err50_pct``, ``err500_pct``
   * - ``python -m bagstrand.noise --signoff``
     - one frame from the refresh on, twice, then ``.noise`` and ``.ac`` of
       the integrating state
     - ``noise.enc_photons`` and its parts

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

The injection bench enables one capacitor with RST in the P4 before its
frame, steps INJ from 0 to 1.2 V with a 0.5 ns edge at the start of P2 and
returns it in P4. Each step frame sits between sensor frames at two counts
that bracket its charge, the 500 fF step between two frames at each count,
so that the drift from frame to frame cancels. The measure interpolates the
sensor transfer to the step's CDS amplitude and compares that charge with
the drawn capacitance times 1.2 V. It takes the drawn capacitance from the
instance's sides with the kit's area term (``cap_carea`` of ``cap_typ``,
1.5 fF/um2) and perimeter term (``CJSW`` of ``cmim_core``, 40 aF/um), which
gives 50.86 fF and 503.06 fF. It needs the step to reach 1.2 V within 0.1%
within 1 ns of P2 and each bracket count to lie within 15% of the drawn
charge.

Noise bench
~~~~~~~~~~~

The noise bench, ``python -m bagstrand.noise``, runs as signoff's command
bench at every corner and sample. It copies the amplifier with MP1's gate and
the coupling capacitor split from IN and GN on ports, and runs three decks.

#. A frame transient from an operating point with PRE and RST held, with the
   worst timing of the other benches from the start of P4 to the end of the
   next P3. It gives the P1 means of IN, OUT, GN and MP1's current, and it
   runs twice in one ngspice run, the second time with 10 fC put on GN in
   100 ps as PRE opens. The difference of the two runs' CDS amplitudes is what
   the reset loop leaves of a refresh error by the release, and the step on
   GN gives the capacitance that the refresh switch samples.
#. The integrating state with RST and PRE released. A noiseless 1 GH inductor
   closes the DC loop from OUT to IN through a source at the P1 difference of
   IN and OUT, and another holds GN at its P1 mean, so the operating point is
   that of P1. ``.noise`` gives the output noise density, ``.ac`` the
   transfer from a current into IN, and a run with OUT held gives Ct.
#. Outside signoff, ``python -m bagstrand.noise --corner slow_hot --mode 2``
   also runs MP1 and MN1 alone at the branch current for the input devices'
   own noise, and prints every table of this section.

The ENC adds three parts in quadrature, each printed on its own.

* The series part is the output density weighted by the CDS of Eq. (2.1)
  with tau = 55 ns, \|W(f)\|^2 = sinc^2(f tau) 4 sin^2(2 pi f tau)
  (``bagstrand.weighting``), over the CDS amplitude of one electron. That
  amplitude comes from the same ``.ac`` transfer, with the charge delivered
  as the sensor's 10 ns pulse at the start of P2 and the same weighting, so
  noise and signal see one linear circuit. ``tests/test_noise.py`` holds it
  within 5% of two frame transients with and without five photons at
  slow_hot in mode 2 (0.767 against 0.778 uV per electron).
* The reset part is sqrt(kT Ct) on IN at the release, as far as the CDS
  keeps it. The kept share is the CDS amplitude of a step of charge at the
  start of P1 over that of the sensor pulse, from the same transfer. The
  bench also prints the integrating loop's time constant from the -3 dB
  point of the charge gain and the one-pole share
  (tau_loop / tau)(1 - exp(-tau / tau_loop)), which agrees within 4%.
* The refresh part is sqrt(kT C) of the sampled GN capacitance, times what
  the reset loop leaves of a charge on GN in the next CDS amplitude.

The bench stops without a figure unless IN and OUT of the integrating state
lie within 10 mV of their P1 means in the frame transient and MP1 carries
the design's 35 uA within 10%. The weighting is checked against a second
simulation. ``tests/test_enc_weighting.py`` runs Gaussian white noise from a
``trrandom`` source, 5 ns samples of 1 mV through a one-pole filter at
5.79 MHz, over 4000 frames of 4 tau, and holds the rms of the per-frame CDS
amplitude within 10% of the weighted density (311.4 against 313.7 uV, ratio
0.993 with seed 1). The same deck with ``trnoise`` prints its ratio as well
(0.987 to 1.006 in three runs), but ngspice 45 ignores the seed for
``trnoise``, so that figure changes from run to run and gates nothing. The
series part is held against en Ct / sqrt(tau) at typ in mode 3 within 30%.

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
     - 0.520 / 0.521 / 0.538 / 0.524
     - 15.9 / 18.2 / 22.5 / 32.4
     - 20.3 / 26.0 / 26.2 / 202.2
     - 43.7 / 34.2 / 34.7 / 24.4
     - 1 / 1 / 1 / 1
     - 6.8 / 8.2 / 1.5 / 8.4
     - 52.5 / 52.8 / 53.5 / 53.5
     - 42.8 / 47.5 / 56.0 / 66.7
   * - slow_hot
     - 0 / 1 / 2 / 3
     - 0.523 / 0.546 / 0.565 / 0.529
     - 17.7 / 20.1 / 25.2 / 40.6
     - 25.0 / 30.5 / 32.3 / 202.2
     - 31.7 / 31.7 / 32.2 / 13.3
     - 1 / 1 / 1 / 1
     - 14.4 / 6.6 / -4.7 / 19.2
     - 52.1 / 52.4 / 53.0 / 52.7
     - 41.6 / 47.0 / 56.0 / 65.5
   * - fast_cold
     - 0 / 1 / 2 / 3
     - 0.478 / 0.494 / 0.505 / 0.509
     - 14.8 / 16.8 / 20.8 / 26.0
     - 13.0 / 23.0 / 21.0 / 202.2
     - 42.3 / 35.6 / 35.0 / 32.2
     - 1 / 1 / 1 / 1
     - 17.2 / 9.2 / 4.7 / 3.8
     - 53.5 / 53.8 / 54.5 / 54.8
     - 44.2 / 48.6 / 56.9 / 68.6
   * - ss_cold
     - 0 / 1 / 2 / 3
     - 0.581 / 0.570 / 0.580 / 0.570
     - 14.7 / 16.6 / 20.2 / 22.9
     - 14.4 / 26.0 / 31.2 / 202.2
     - 49.8 / 40.2 / 37.5 / 31.2
     - 1 / 1 / 1 / 1
     - -8.3 / 1.8 / 0.4 / 2.3
     - 51.9 / 52.5 / 53.4 / 54.0
     - 39.1 / 43.4 / 51.5 / 63.2
   * - ff_hot
     - 0 / 1 / 2 / 3
     - 0.460 / 0.477 / 0.490 / 0.477
     - 18.0 / 20.7 / 26.5 / 44.6
     - 22.9 / 19.5 / 29.8 / 202.2
     - 18.8 / 20.5 / 22.6 / 11.5
     - 1 / 1 / 1 / 1
     - 13.9 / 7.6 / 1.5 / 11.4
     - 52.9 / 53.0 / 53.3 / 53.0
     - 46.2 / 52.5 / 62.1 / 71.0

The supply column is read in the second and third frame after the operating
point, while the supply still rises from frame to frame, and once the bias
has settled the schematic misses the 60 uA row (59.75 uA in the empty and
60.53 uA in the full frame at fast_cold in mode 3 after twelve settling
frames, in a run of the supply deck outside signoff on 2026-12-23).

.. list-table:: Over 40 mismatch samples at typ, same run
   :header-rows: 1

   * - Figure
     - Mode 0
     - Mode 1
     - Mode 2
     - Mode 3
     - Limit
   * - Swing, largest (V)
     - 0.536
     - 0.531
     - 0.544
     - 0.532
     - 0.6
   * - Gain ratio, least
     - 41.1
     - 32.6
     - 33.8
     - 21.5
     - 10
   * - Settle, largest (ns)
     - 17.1
     - 19.7
     - 24.7
     - 39.0
     - 55
   * - Reset, samples within 55 ns
     - 40
     - 40
     - 40
     - 0
     - 40
   * - Supply, largest (uA), before the bias settles
     - 56.2
     - 56.5
     - 57.2
     - 57.1
     - 60
   * - Monotone, samples at 1
     - 40
     - 40
     - 40
     - 40
     - 40
   * - 10-photon output, sigma/mean, after one settling frame
     - 0.021
     - 0.014
     - 0.003
     - 0.022
     - 0.05
   * - ENC, largest (photon)
     - -
     - -
     - 0.171
     - 0.119
     - 0.2

Swing, gain ratio, settling, the monotone transfer, the 10-photon spread and
the coarse loop's phase margin (53.9 degrees at least) hold at every corner
and sample, and the ENC holds over the samples. The samples' supply is read in
the same frames as at the corners, and after twelve settling frames it reaches
62.30 uA in mode 2, with 13 of the 40 samples above 60 uA (runs of the supply
deck over seeds 1 to 40 outside signoff on 2026-12-23). The 10-photon figures
are read after one settling frame, and in mode 0 the spread is larger once the
bias has settled. Runs of the 10-photon deck outside signoff on 2026-12-23,
over seeds 1 to 40 at typ and read with ngspice ``meas``, gave 0.021 with one
settling frame and 0.034 of a 7.0 mV mean with twelve. The reset holds in
modes 0 to 2 at every corner and in every sample, and misses in mode 3, which
is the open case below. The fine loop's phase margin stays under 45 degrees in
mode 0 at ss_cold, slow_hot, typ and fast_cold and in mode 1 at ss_cold. A
reset figure of 202.2 ns is the frame length, which the bench reads when the
next baseline moves by more than 1% of the full step or when OUT is still
outside the band at the release.

Against the run before MB7 went from 8 to 7.14 um, at one settling frame in
both, the branch current rose from 31 to 35 uA, the gain ratio at ff_hot in
mode 3 from 10.6 to 11.5 and the mode-3 settling at ff_hot fell from 48.9 to
44.6 ns. The supply rose by 2 to 3 uA (57.2 uA at most over the samples), the
swing at ss_cold by up to 4 mV, and the fine loop's phase margin at
fast_cold in mode 0 fell from 45.2 to 44.2 degrees. The first three figures
come from the study runs outside signoff named in Benches, the last from the
signoff runs before and after the change.

.. list-table:: Reset details at the five corners, same run
   :header-rows: 1

   * - Figure
     - Value
   * - pbias, ibias and vrefn, full minus empty frame at the start of P4
     - under 0.012 mV at the corners, under 0.004 mV over the samples
   * - vcp and vcn, the same
     - 2.1 to 4.3 mV
   * - GN minus VREFN just before PRE falls
     - 0.073 mV at most
   * - IN at the end of P3, full minus empty
     - 0.27 to 0.46 mV
   * - IN just before PRE falls, full minus empty
     - 0.66 to 1.07 mV
   * - Burst of ten full frames, worst P1 against the empty run, typ
     - 0.23, 0.33, 0.69 and 6.70% of the full step in modes 0 to 3
   * - P1 mean after the release minus OUT before it (``reset.baseline_mv``)
     - -25.9 to 34.9 mV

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

After power-up the bias legs charge in the order given under Bias and
injection. In runs of the start-up deck at typ outside signoff on
2026-12-23, nbias rose by about 42 mV a frame and reached its
level about 4.7 us after the 40 ns supply ramp, pbias left the supply at
about 2.3 us and settled at about 5.5 us, and VREFN reached 0.61 V only at
about 6 us.

With three held frames the start-up bench counts 20 frames in every mode
until the baseline stays within 1% of the full step of the last frame before
the mode change, the 21st normal frame (frame 23). OUT reaches the upper rail
in that frame (3.30 V at typ in mode 0 in the same runs), so the count does
not show when the bias has settled. The baseline stays within 1% of the full
step of its final value only from about frame 40, 8.1 us after the ramp. The
mode changes in frame 24, so the count of 12 to 13 frames after the mode
change includes this power-up recovery.

A hold of about 4 us after a fast supply ramp is not enough. With PRE and
RST held together from the 40 ns ramp to the P4 of frame 19 (4.04 us), OUT
sat at 0 V in the first two frames after the hold and reached 3.1 to 3.3 V
in the third or fourth, and the baseline stayed within 1% of the full step
only 21 frames (mode 0) and 23 frames (mode 3) after the hold, in the same
runs. The held time that the oscillator's control must give after EN rises
is therefore open. No run has shown one that is long enough, and a start-up
current for the bias legs has not been tried.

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

Noise
~~~~~

These figures come from the noise bench in the amplifier's signoff run in
``.ci/run`` on a fresh clone of main of 2026-12-23. The ENC row holds in
modes 2 and 3 at every corner where the bench gives a value, and over the 40
samples in both modes. At slow_hot in mode 3 the bench gives no value,
because the integrating state puts IN 12.1 mV from its P1 mean in the frame
transient. The mode-3 reset leaves IN settling through P1 there (see Reset
in mode 3), and the bench's own report reads 0.135 photon. The 1 and 2 keV
modes keep their stretch rows open, as the plan expects.

.. list-table:: ENC in photons of the mode (series, reset and refresh parts in e-)
   :header-rows: 1

   * - Corner
     - Mode 0
     - Mode 1
     - Mode 2
     - Mode 3
   * - typ
     - 0.741
     - 0.335
     - 0.158 (111, 131, 1)
     - 0.111 (193, 230, 45)
   * - slow_hot
     - 0.877
     - 0.403
     - 0.194 (132, 166, 8)
     - no value
   * - fast_cold
     - 0.607
     - 0.280
     - 0.132 (98, 105, 4)
     - 0.092 (167, 187, 22)
   * - ss_cold
     - 0.662
     - 0.299
     - 0.138 (97, 116, 0)
     - 0.098 (166, 207, 29)
   * - ff_hot
     - 0.765
     - 0.369
     - 0.185 (151, 134, 0)
     - 0.136 (285, 234, 55)
   * - 40 samples at typ, largest
     - -
     - -
     - 0.171
     - 0.119

The reset part is the largest in mode 2. sqrt(kT Ct) on 1.33 pF at 85 C is
507 e-, and the CDS keeps 33% of it at slow_hot in mode 2, because the
integrating loop's time constant is 18.4 ns against tau = 55 ns (15.7 ns at
typ, 13.6 ns at fast_cold). The refresh part stays under 8 e- in mode 2 and
reaches 45 to 55 e- in mode 3, where the reset loop is slowest.

.. list-table:: Noise at slow_hot in mode 2, same run
   :header-rows: 1

   * - Quantity
     - Value
   * - Ct and Ca from an ``.ac`` of IN with OUT held
     - 1.334 pF and 0.551 pF
   * - en referred to charge at IN at 10 MHz
     - 4.39 nV/sqrt(Hz)
   * - en through a series source at the input
     - 7.47 nV/sqrt(Hz), 1.703 times higher, which is Ct/(Ct - Ca) = 1.704
   * - White part, en Ct / sqrt(55 ns)
     - 156 e-, against 132 e- through the CDS weighting
   * - CDS amplitude of one electron
     - 0.778 uV
   * - Integrating loop time constant, kept share of the reset noise
     - 18.4 ns, 32.7% (31.7% for one pole)
   * - GN capacitance that the refresh switch samples
     - 832 fF
   * - MP1 in the integrating state
     - 33.9 uA, IN 1.3 mV above its P1 mean

.. list-table:: Series noise by device at slow_hot in mode 2 through the CDS weighting, same run
   :header-rows: 1

   * - Device
     - Share of the power (%)
     - e- rms
   * - MN1
     - 49.0
     - 92.4
   * - MP1
     - 45.5
     - 89.1
   * - MV3, MV1, MV2
     - 1.5, 0.7, 0.7
     - 16.0, 11.4, 10.6
   * - MSG3, MSG2, MSD4
     - 0.9, 0.2, 0.2
     - 12.4, 6.2, 5.6
   * - MN2, MP2
     - 0.5, 0.1
     - 8.9, 3.6
   * - MB10, MB6, MB11, MB8
     - 0.3, 0.1, 0.1, 0.1
     - 6.6, 4.8, 4.5, 4.3
   * - total
     - 100
     - 132.1

The two input devices carry 94.5% of the weighted series noise, the
varactors' own channels 2.9% and every other device under 1%.

Attempts at the mode-2 margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With MB7 at 8 um the bench read 0.2036 photon at slow_hot in mode 2 (series
135 e-, reset 177 e-, refresh 7 e-) with MP1 at 30.6 uA. Runs of the noise
bench outside signoff on 2026-12-23, each on a copy of the schematic with one
change, tried the plan's levers at that item.

.. list-table::
   :header-rows: 1

   * - Change
     - ENC (photon)
     - Series, reset (e-)
     - What it costs
   * - none (MB7 8 um)
     - 0.2036
     - 135, 177
     - -
   * - MB7 7.27 um, branch 33.4 uA
     - 0.1954
     - 133, 167
     - 2.4 uA of supply at typ in mode 3
   * - MB7 7.14 um, branch 33.9 uA (drawn)
     - 0.1939
     - 132, 166
     - 2.9 uA of supply at typ in mode 3
   * - MP1 200 um, larger Ct
     - 0.2107
     - 140, 183
     - worse
   * - MP1 120 um, Ct 1.256 pF
     - 0.1970
     - 130, 171
     - less gm, not run on the other rows

The drawn change restores the branch current that the plan budgets, since
the refresh no longer lifts GN, and it improves the gain ratio and the
settling as well (see Results). The mode-2 ENC at slow_hot keeps a margin of
3%. The next levers are the integrating loop's time constant, which sets the
kept share of the reset noise (a faster loop in mode 2 from a smaller
depletion load on OUT), and a smaller Ct.

Injection
~~~~~~~~~

The injection row misses at typ in mode 3, the one item it names. The figures
come from the injection bench of the amplifier's signoff run in ``.ci/run``
on a fresh clone of main of 2026-12-23.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Drawn charge for 1.2 V (fC)
     - Sensor-model charge for the same CDS (fC)
     - Error
   * - 50 fF
     - 61.04
     - 61.29
     - +0.41%
   * - 500 fF
     - 603.68
     - 545.85
     - -9.58%

The 500 fF step delivers its drawn charge, 604.3 fC through the top switch
against 603.7 fC in a study run of the bench deck, and its bottom plate sits
at 1.19999 V in P3. The error comes from the enabled capacitor on IN. A
sensor frame of 1380 photons with EN500 asserted and no step loses 6.4 mV of
CDS, 7.7 mV of it in a lower P1 mean, and an ideal 500 fF from IN to ground
does the same. With a 300 ns frame, whose P4 is 72 ns, the same capacitor
costs 0.67 mV, so the loss comes from the mode-3 reset that does not finish
in 48 ns (see Reset in mode 3). Near 1380 photons the transfer has compressed
to 0.052 mV per photon, so 1 mV of CDS is 1.4% of charge. As a hand check,
C50 from the kit's terms is 1.5 fF/um2 times 5.77 um squared plus 40 aF/um
times its perimeter, 50.86 fF, and 1.2 V on it gives 61.04 fC, which the
sensor model matches within 0.41%. ``tests/test_inject.py`` holds that
check and the measure's limits.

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
       the mode-3 swing grows only from 0.570 to 0.647 V at ss_cold and stays
       inside 0.6 V at the other corners. Signoff reports the fault caught by
       ``swing`` (entry ``switch_width_tenth``) and by ``settle``, which reads
       66.3 ns at slow_hot in mode 3 (entry ``switch_width_tenth_settle``).
   * - MRC four times longer
     - ``tests/faults/reset_length_x4.patch``
     - In modes 0 to 2 the reset reads the frame length at 4 of 15 corner
       items, and signoff reports the entry
       ``reset_length_x4_modes_0_to_2`` caught by ``reset_modes_0_to_2``. A
       fault is entered only against a row that passes without it, so the
       entry against the locked reset row comes once mode 3 passes.

These results come from the fault runs of the amplifier's signoff run in
``.ci/run`` on a fresh clone of main of 2026-12-23.

Run time
--------

The csa configuration has 20 corner items and 160 sample items for most rows,
and every amplifier bench runs at reltol 1e-5, which costs about 2.5 times
the run time of the default tolerance on the transfer bench. The two-core
budget of 60 minutes for the whole of ``.ci/run`` is not met.

.. list-table:: Runs of ``.ci/run`` on a fresh clone of main, 2026-12-23
   :header-rows: 1

   * - Commit
     - Cores
     - csa rows (s)
     - csa faults (s)
     - Whole run (s)
   * - before the noise bench, three settling frames
     - 2
     - 4200
     - -
     - 4736
   * - before the noise bench, one settling frame
     - 2
     - 4672
     - 349
     - 5403

The two-core runs had two cores given to them with ``taskset`` while other
simulations used the machine's other cores, and the one-settling-frame run
shared the machine with more of them, so the two are not a clean comparison
of the bench change. The noise bench adds about 7 s of one core per item, or
about 6 minutes on two cores for its 100 items, and the injection bench one
run of 18 s.

The cost is the device evaluation. A transfer run at typ in mode 0 takes
25 s on one core for 12,928 accepted time points, 680 a frame, of which the
kit's PSP models take 87% (21.3 s of matrix load against 1.6 s of
factoring). About 200 points a frame come from the 1 ns step cap and the
rest from the edges of PRE, RST and RSTC, with 50 points within the
0.5 ns of PRE's rise. Runs outside signoff on 2026-12-23 tried the solver
side. A 2 ns step cap saved 10% of the points and no time, raised-cosine
edges from behavioural sources saved 10% of the points and took 25% longer,
the KLU solver took 33 s and Gear integration 32 s. One frame of the
schematic costs 1.3 s of one core with the 1 ns cap and 2.1 s with the
0.5 ns cap of the full bench, against the plan's 0.8 s. The 40 samples alone
need about 30 frames per sample and mode (the transfer 17, the full bench 4.5
in its two runs, the supply 3.25, the 10-photon bench 2.75 and the noise
bench about 3), which is about 59 core-minutes for the transfer rows and
about 115 in all against the plan's 30. Within the plan's rules, which keep every
corner, every sample, the 16 points of the short transfer and reltol 1e-5,
the budget can be met only by a cheaper frame, for example fewer devices on
the static decoder and logic, or by a plan change that is not this page's to
make.
