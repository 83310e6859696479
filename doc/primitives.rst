Primitives
==========

The MOS primitive draws a thick-oxide transistor of several fingers, with
dummy gates at each end, as a cell that abuts its neighbours on the routing
grid. You call it from ``bagstrand.primitives``:

.. code-block:: python

   from bagstrand.primitives import mos

   cell = mos("nmos", 2.0, 1.0, nf=4, dummies=1)
   cell.write_gds("nmos.gds")
   cell.write_spice("nmos.spice")

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - Parameter
     - Meaning
     - Range
   * - ``kind``
     - ``"nmos"`` for sg13_hv_nmos or ``"pmos"`` for sg13_hv_pmos
     - one of the two
   * - ``w``
     - width of one finger in um
     - at least one contact row across the finger, which is Cnt.a plus twice
       Cnt.c (0.30 um in the kit), and at most the width that keeps the
       whole finger within LU.b (nmos) or LU.a (pmos) of the body tie
       (18.79 um)
   * - ``l``
     - gate length in um
     - at least Gat.a3 for nmos or Gat.a4 for pmos (0.45 um and 0.40 um in
       the kit)
   * - ``nf``
     - number of fingers, default 1
     - a whole number of at least 1
   * - ``dummies``
     - dummy gates at each end, default 0
     - a whole number of at least 0
   * - ``ring``
     - guard ring around the transistor, default ``"none"`` (see `Guard
       rings`_)
     - ``"none"``, ``"substrate"`` or ``"nwell"``
   * - ``ring_width``
     - width of the ring in um, default the minimum
     - as ``width`` of ``guard_ring``, and only with a ring

``w`` and ``l`` must also lie on the kit's 5 nm grid. Every rule value is read
from the kit's DRC settings when the cell is drawn. You can pass a
technology loaded with ``bagstrand.tech.load()`` as the keyword ``tech``,
otherwise ``mos`` loads it from ``PDK_ROOT`` itself.

The call returns a ``Cell``, whose name follows the parameters with ``p`` for
the decimal point (``nmos_w2p00_l1p00_nf4_d1`` for the call above).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Attribute
     - Content
   * - ``layout``, ``cell``
     - the klayout.db layout and the cell drawn in it
   * - ``ports``
     - the subcircuit's port names in order
   * - ``pins``
     - the pins, each with its name, metal and box
   * - ``boundary``
     - the boundary box, from the origin
   * - ``netlist``
     - the SPICE subcircuit as text
   * - ``params``
     - the parameters of the call

Layout
------

The fingers share their diffusion. The device's contact columns alternate
between source and drain from the left, beginning with a source, so the last
one is a drain when ``nf`` is odd. Each dummy gate is tied to the
body rail B, and so is the diffusion on its outer side, while the innermost
dummy shares its inner column with the device. Thick gate oxide covers the
whole cell. The pmos sits in its own n-well, which is kept half of the well
spacing for different nets inside the boundary.

From the bottom up, the cell holds the body tap with the B rail over it, the
source and drain straps, the fingers, and the gate strap over the poly bus.
The tap is p+ for the nmos and an n+ well tie for the pmos. The source and
drain straps run on Metal2 and the gate strap and the B rail on Metal1, each
across the whole width. Half of every spacing rule is kept inside the
boundary, whose edges lie on the routing grid, so copies abut in x and y,
mirrored or not.

The routing grid is the pitch of the kit's Metal2 tracks in x and of its
Metal1 tracks in y (0.48 um and 0.42 um), read from the kit's technology LEF.
Every pin is centred on a grid point, in the grid column nearest the middle of
the cell and on the row of its own strap.

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 60

   * - Pin
     - Layer
     - Net
     - Description
   * - D
     - Metal2
     - drain
     - strap over the drain columns, one track above S
   * - G
     - Metal1
     - gate
     - strap over the poly bus that joins the gates
   * - S
     - Metal2
     - source
     - strap over the source columns
   * - B
     - Metal1
     - body
     - rail over the body tap, which also ties the dummy gates and their
       outer diffusion

Subcircuit
----------

The subcircuit has the ports D, G, S and B in that order. It holds one kit
device for all fingers, with ``w`` equal to ``nf`` times the finger width and
``ng`` equal to ``nf``, and one single-finger device for each dummy. The
innermost dummy at each end has its drain on the device's end column and all
other terminals on B, and any further dummy lies wholly on B. For ``mos("nmos",
2.0, 1.0, 4, 1)`` the subcircuit reads:

.. code-block:: text

   .subckt nmos_w2p00_l1p00_nf4_d1 D G S B
   XM1 D G S B sg13_hv_nmos w=8u l=1u ng=4
   XDL1 S B B B sg13_hv_nmos w=2u l=1u ng=1
   XDR1 S B B B sg13_hv_nmos w=2u l=1u ng=1
   .ends nmos_w2p00_l1p00_nf4_d1

The subcircuit is written from the parameters by code apart from the
geometry, so LVS compares two independent derivations.

Errors
------

A parameter out of its range raises ``bagstrand.primitives.ParameterError``,
a ``ValueError`` whose message names the parameter and its limit. A missing
``PDK_ROOT``, a missing kit folder, an unreadable rule or layer file, or a
rule that the file does not hold raises ``bagstrand.tech.TechError``.

Abutment cells
--------------

``bagstrand.abutment.abutment(cell)`` places nine copies of a cell in three
rows of three, so that the DRC deck sees every way in which two copies can
abut. Neighbouring copies meet left edge to right edge, left edge to left
edge, right edge to right edge, bottom edge to top edge, bottom edge to bottom
edge and top edge to top edge. Each of these pairings appears twice, once with
both copies mirrored alike along the shared edge and once with one of them
mirrored against the other, and each of the four orientations is used.
``bagstrand.abutment.SLOTS`` lists the copies with their column, row and
mirroring. The result is a ``Cell`` named after the primitive with ``_abut``
appended. The copies are numbered 0 to 8 row by row from the bottom left, and
the pins of copy k are relabelled with ``_k`` appended (``D_k``, ``G_k``,
``S_k``), while the rails keep their names in all nine copies. The rails are B
and, in a cell with a guard ring, the ring's port, and a bare ring's only rail
is its port. The rails of the copies do not touch, because each copy keeps its
half spacing, and the level above is expected to join them. The sign-off
configuration says so for each abutment cell with a list such as
``joined = ["B", "VDD"]``.

Parameter grid
--------------

The points that are built and checked are listed in
``tests/cases/primitives.toml``, one ``[[mos]]``, ``[[pair]]``, ``[[mirror]]``,
``[[resistor]]`` or ``[[guard_ring]]`` table each, whose keys are the parameters of the call.
Besides the transistors without a ring, the grid holds eight transistors in
guard rings, nmos and pmos each in both rings at the minimum size and at a
large size, two of them with a 1 um ring. It also holds four bare rings, each
kind around 0.48 x 0.42 um and around 24 x 12.6 um, the large ones 1 um wide.
The pairs are nmos and pmos in both patterns at the kit minimum (two units of
two 0.30 um fingers) and at an input-stage size (eight units of two 5 um by
0.6 um fingers), half of them in a ring. The mirrors have 2 um by 2 um units
in the ratios (1, 1), (1, 4) and (1, 2, 4) for both kinds, (2, 8) and
(2, 4, 8) over two rows, and a (1, 4) nmos mirror of 2/8 um units. One pair of
a single unit a side and one mirror of three fingers a unit sit at odd 5 nm
steps of length. The resistors have 1, 2 and 6 strips at widths of 0.5 um and
1 um, one of them in a ring. ``make`` draws
every point and its abutment cell and writes them to ``build/gds/NAME.gds``
and ``build/spice/NAME.spice``. ``signoff`` runs the kit's DRC deck, LVS and
extraction on each cell that ``signoff/primitives.toml`` lists, so a new point
must still be added to both files.

Characterisation
----------------

The bench ``benches/mos_char.sp`` compares the drawn cells
``nmos_w2p00_l1p00_nf4_d1`` and ``pmos_w2p00_l1p00_nf4_d1``, after extraction,
with the same devices placed alone. Each device has 1.2 V from gate to
source and half the supply on its drain, and gm is taken from a 10 mV sweep of
the gate centred on that bias. ``signoff`` holds the drain current and the gm
of each drawn cell within 2% of the bare device at every corner.

The figures below come from ``signoff run signoff/primitives.toml`` on
2026-12-22. All four rows were met in that run.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Figure
     - Value at typ
     - Largest difference from the bare device
   * - nmos drain current
     - 158.43 uA
     - 1.2e-5 % (fast_cold)
   * - nmos gm
     - 536.95 uS
     - 1.5e-5 % (fast_cold)
   * - pmos drain current
     - 39.126 uA
     - 5.8e-8 % (slow_hot)
   * - pmos gm
     - 136.78 uS
     - 3.6e-8 % (slow_hot)

The differences are this small because the extraction adds only capacitance,
that of the wiring and of the source and drain junctions, and a DC figure
cannot see capacitance. The bench therefore shows that the drawn cell holds
the right devices with the right connections. It does not show that the
parasitics of the cell are small.

Matched pair
------------

The pair draws two matched transistors A and B with a common source, each
made of ``units`` unit transistors of ``nf`` fingers, placed so that their
centroids coincide. It is the primitive for input pairs and for matched
current sinks.

.. code-block:: python

   from bagstrand.primitives import pair

   cell = pair("nmos", 5.0, 0.6, nf=2, units=8, pattern="common_centroid")

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - Parameter
     - Meaning
     - Range
   * - ``kind``, ``w``, ``l``
     - as for ``mos``, with ``w`` the width of one finger
     - as for ``mos``, except that the widest finger is 18.37 um, because
       the pair has one more drain strap between the tap and the fingers
   * - ``nf``
     - fingers per unit, default 2
     - an even number from 2 to 32
   * - ``units``
     - unit transistors of each device, default 2
     - a whole number from 1 to 32, and even for ``common_centroid``
   * - ``pattern``
     - ``"interdigitated"`` for one row or ``"common_centroid"`` for two,
       default ``"interdigitated"``
     - one of the two
   * - ``ring``, ``ring_width``
     - guard ring, as for ``mos``
     - as for ``mos``
   * - ``dummies``
     - dummy gates at each end of every row, default 1
     - a whole number from 1 to 4

The name gives the kind, the sizes, the unit count, the pattern as ``id`` or
``cc`` and the dummies (``pair_nmos_w5p00_l0p60_nf2_u8_cc_d1`` for the call
above), followed by the ring as for ``mos``.

Placement
~~~~~~~~~

``bagstrand.primitives.placement.place(counts, pattern)`` returns the rows of
unit indices, bottom row first, and the drawing uses exactly that order. With
``interdigitated`` every unit is in one row. The row is mirror-symmetric
whenever at most one device has an odd unit count, which puts every centroid
at the middle of the row (A B B A for two units each, A B B A A B B A for
four). With two or more odd counts no row can be centred. The units are then
spread evenly, A first, and ``centroids`` reports how far apart the devices'
centres lie (one unit pitch for A B or A B A B A B). With
``common_centroid`` each device puts half of its units in each row. Both rows
are mirror-symmetric, and the upper row starts on the next device
(A B B A over B A A B), so that every centroid lies at the middle of the
array. An odd count cannot be halved and is refused.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Call
     - Rows, bottom first
     - Centroids
   * - ``units=2``, interdigitated
     - A B B A
     - coincide
   * - ``units=4``, common_centroid
     - A B B A, B A A B
     - coincide
   * - ``units=1``, interdigitated
     - A B
     - one unit pitch apart
   * - ``units=1``, common_centroid
     - refused
     -

Layout
~~~~~~

Each row is built like the MOS cell. From the bottom up it holds the body tap
with the B rail, the Metal2 straps S, DA and DB, the fingers, and the Metal2
gate tracks GA and GB. Neighbouring units share their source columns, and an
even ``nf`` makes every unit start and end on a source, so the row is one
diffusion with dummies at both ends. Each gate has its own poly contact and a
Metal1 stub up to its gate track.

The two devices see the same routing. Every drain column runs down past both
drain straps and every gate stub runs up past both gate tracks, so each
column and stub of A crosses one strap of B and the other way round, and both
devices have the same number of drain columns, contacts and vias. An odd
``nf`` would give the device at the row's ends more drain columns than the
other, and is refused.

In a ``common_centroid`` pair the upper row is the lower one mirrored, with its
gate tracks facing those of the lower row. Metal3 wires join the pieces of
each net in the two rows, two wires for each net placed symmetrically about
the middle. The wires of DA and DB, and of GA and GB, sit in mirrored slots,
and all wires run over the whole height, so every wire crosses the same
straps. The pmos pair has one n-well over both rows.

.. list-table::
   :header-rows: 1
   :widths: 10 15 75

   * - Pin
     - Layer
     - Description
   * - DA, DB
     - Metal2
     - drain straps of A and B in the lower row
   * - GA, GB
     - Metal2
     - gate tracks of A and B in the lower row
   * - S
     - Metal2
     - common source strap
   * - B
     - Metal1
     - body rail, which also ties every dummy gate

Every pin is in the grid column nearest the middle. The subcircuit has the
ports DA, DB, GA, GB, S and B in that order. It holds one kit device for each
of A and B with ``ng`` equal to all its fingers, and one single-finger device
for each dummy, between the nets beside it and with its gate on B.

Current mirror
--------------

The mirror draws a diode-connected input leg and one or more output legs that
share gate and source, with ``ratio`` giving the unit count of each leg, the
input first.

.. code-block:: python

   from bagstrand.primitives import mirror

   cell = mirror("nmos", 2.0, 2.0, ratio=(1, 4), nf=2)

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - Parameter
     - Meaning
     - Range
   * - ``kind``, ``w``, ``l``
     - as for ``pair``
     - as for ``pair``, except that each leg beyond the second adds a drain
       strap and takes one grid row (0.42 um) from the widest finger, which
       is 15.85 um for eight legs
   * - ``ratio``
     - unit count of each leg, input first, default ``(1, 1)``
     - two to eight whole numbers from 1 to 32, all even for
       ``common_centroid``
   * - ``pattern``
     - as for ``pair``
     - as for ``pair``
   * - ``nf``
     - fingers per unit, default 1
     - a whole number from 1 to 32
   * - ``ring``, ``ring_width``, ``dummies``
     - as for ``pair``
     - as for ``pair``

The legs are placed by the same function as the pair (B B A B B for
``(1, 4)``, C B C A C B C for ``(1, 2, 4)``). The mirror takes an odd ``nf``.
A run of one leg with an odd finger count inside a row then ends on its drain,
and a dummy gate on B parts that drain from the next source. The subcircuit
holds that dummy as a device between the two nets.

The input leg's drain strap IN and the gate track are joined by two Metal3
wires, which make the diode connection. In a ``common_centroid`` mirror every
net is joined across the rows as in the pair.

.. list-table::
   :header-rows: 1
   :widths: 10 15 75

   * - Pin
     - Layer
     - Description
   * - IN
     - Metal2
     - drain strap of the input leg, joined to the gates
   * - OUT1 to OUTn
     - Metal2
     - drain straps of the output legs, in the order of ``ratio``
   * - S
     - Metal2
     - common source strap
   * - B
     - Metal1
     - body rail

The name gives the ratio joined by ``x``
(``mirror_nmos_w2p00_l2p00_nf2_r1x4_id_d1`` for the call above).

Characterisation of the pair and the mirror
-------------------------------------------

Two benches measure the matched primitives on their extracted cells.
``benches/pair_char.sp`` finds the input offset of the input-stage pair, and
``benches/mirror_char.sp`` finds the current ratios of three nmos mirrors fed
with IBIAS. ``signoff`` runs both at every corner on nominal devices, and over
40 mismatch samples at typ. The cells that the benches use are extracted with
``parasitics = "rc"``, so that the resistance of the source rail and of the
straps reaches the simulation.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Cell
     - What it is
   * - ``pair_nmos_w5p00_l0p60_nf2_u8_cc_d1_rsub0p30``
     - input-stage pair, 8 units of 10/0.6 um a side, common centroid, in a
       substrate ring
   * - ``pair_nmos_w5p00_l0p60_nf2_u8_id_d1``
     - the same pair interdigitated, without a ring
   * - ``mirror_nmos_w2p00_l2p00_nf2_r1x4_id_d1``
     - 1:4 mirror of 2/2 um units of two fingers
   * - ``mirror_nmos_w2p00_l8p00_nf2_r1x4_id_d1``
     - 1:4 mirror of 2/8 um units of two fingers
   * - ``mirror_nmos_w2p00_l2p00_nf1_r1x2x4_id_d1_rsub0p30``
     - 1:2:4 mirror of single-finger 2/2 um units, in a substrate ring

Pair offset
~~~~~~~~~~~

The bench forces 14 uA into each drain, the current density of the
amplifier's coupled nmos input (35 uA in 200/0.6 um) in one 80/0.6 um device.
Each gate is driven from its own drain by an ideal amplifier with a gain of
1000, referred to half the supply, so both drains settle within a microvolt of
each other. The offset is gate A minus gate B, the gate difference that
balances the pair with equal currents and equal drain levels.

The kit's mismatch card sets ``sg13g2_hv_nmos_delvto_mm = 0.007`` and divides
it by sqrt(m l w) in um2 for each instance, so 7 mV um is the sigma of one
device's threshold, and the difference of a pair has A_VT = sqrt(2) x 7 =
9.90 mV um. With W L = 48 um2 for one device, the hand value of the offset
sigma is 1.43 mV. The bench prints the offset divided by that value, and the
sigma rows hold its sigma over 40 samples between 0.75 and 1.25.

The systematic offset is taken from the nominal run at each corner. The mean
of 40 samples carries a sampling error of sigma / sqrt(40), about 0.22 mV,
which would hide the 0.1 mV limit. Every source contact is shared by an A and
a B finger, so the drop along the source rail is the same for both devices,
and the layout's own offset is a few microvolts.

Mirror ratio
~~~~~~~~~~~~

The bench feeds 2.5 uA, the amplifier's IBIAS, into the input of each mirror
and measures each output current through a zero-volt source. It runs two
operating points. In the first every output is held at half the supply, as
for a bias leg without a cascode. In the second each output is held at its
own input's level, as a cascode holds it, which leaves only the layout and the
mismatch. For each output it prints the ratio to IBIAS and its error against
the drawn ratio in percent.

Results
~~~~~~~

The figures below come from the ``signoff run signoff/primitives.toml`` of
2026-12-22 that ``.ci/run`` made on a fresh clone of main, the same run as the
guard ring results below.

.. list-table:: Nominal devices
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Row
     - typ
     - slow_hot
     - fast_cold
     - Limit
   * - ``pair_offset_cc`` (mV)
     - 0.0019
     - 0.0019
     - 0.0019
     - 0.1
   * - ``pair_offset_id`` (mV)
     - 0.0036
     - 0.0037
     - 0.0035
     - 0.1
   * - ``mirror_ratio``, 1:4 of 2/2 um at half the supply (%)
     - 4.91
     - 3.85
     - 6.18
     - 1
   * - ``mirror_ratio_level``, the same at the input's level (%)
     - 0.0036
     - 0.0032
     - 0.0040
     - 1
   * - ``mirror_long_ratio``, 1:4 of 2/8 um at half the supply (%)
     - 0.65
     - 0.50
     - 0.83
     - 1
   * - ``mirror_three_leg_out1``, at half the supply (%)
     - 3.60
     - 2.78
     - 4.57
     - 1
   * - ``mirror_three_leg_out2``, at half the supply (%)
     - 3.61
     - 2.79
     - 4.59
     - 1
   * - ``mirror_three_leg_out1_level`` (%)
     - 0.034
     - 0.030
     - 0.038
     - 1
   * - ``mirror_three_leg_out2_level`` (%)
     - 0.022
     - 0.019
     - 0.024
     - 1

.. list-table:: 40 mismatch samples at typ
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Mean
     - Sigma
     - Row and limit
   * - Common-centroid offset
     - 0.36 mV
     - 1.38 mV (0.96 of 1.43 mV)
     - ``pair_offset_sigma_cc``, 0.75 to 1.25
   * - Interdigitated offset
     - 0.15 mV
     - 1.35 mV (0.94 of 1.43 mV)
     - ``pair_offset_sigma_id``, 0.75 to 1.25
   * - 1:4 of 2/2 um at half the supply
     - +4.86%
     - 2.62%
     - ``mirror_ratio_sigma``, at most 2%
   * - 1:4 of 2/2 um at the input's level
     - -0.05%
     - 2.54%
     -
   * - 1:4 of 2/8 um at half the supply
     - +0.79%
     - 0.71%
     - ``mirror_long_ratio_sigma``, at most 2%
   * - 1:2:4 of 2/2 um, OUT1 at half the supply
     - +3.98%
     - 4.18%
     - ``mirror_three_leg_out1_sigma``, at most 2%
   * - 1:2:4 of 2/2 um, OUT2 at half the supply
     - +4.27%
     - 3.31%
     - ``mirror_three_leg_out2_sigma``, at most 2%

The 2/2 um mirrors miss their rows, which stay on the pending list. A 2 um
hv nmos at this current gains about 5% of drain current per volt of drain
voltage, and the output at half the supply sits 0.9 V above the diode. With
the output at the input's level the same cells are within 0.04% of the drawn
ratio, so the layout adds almost nothing. The 2/8 um mirror meets 1% at half
the supply. The sigma of the 2/2 um mirror matches its hand value,
7 mV um x sqrt(1/8 + 1/32) = 2.77 mV of threshold difference times
gm/Id = 10.3 /V, which is 2.84%, so its unit is too small for 2%, and the
2/8 um unit reads 0.71%. The single-finger units of the 1:2:4 mirror give
hand values of 4.4% for OUT1 and 4.0% for OUT2. A bias leg without a cascode
therefore needs the longer unit.

Schematic test
~~~~~~~~~~~~~~

``tests/test_matched_char.py`` runs ngspice on the schematic subcircuits in
``build/spice`` with the kit's models and mismatch library, before
``signoff`` runs. It places 40 copies of the common-centroid pair in one deck
with the seed fixed at 1 and holds the sigma of their offsets within 25% of
1.43 mV. It holds the nominal 1:4 mirror of 2/2 um within 1% of 4 with OUT1
at the input's level, and between 4 and 4.4 at half the supply. It fails
when ngspice, the kit or a built cell is missing.

The schematic draws each device of the pair as one instance of all its
fingers, where the extracted cell has one per finger. The kit's length
mismatch is a fixed 3 nm for each instance whatever its size, so the
schematic's offset sigma is about 3% larger than the extracted cell's.

Guard rings
-----------

A guard ring is a closed band of tap diffusion with a Metal1 strap over it and
a row of contacts between the two, drawn around a box. The substrate ring is
p+ Activ under pSD and ties the substrate to VSS. The n-well ring is n+ Activ
in an NWell of its own and ties that well to VDD. You can draw a bare ring
around any box, or have ``mos`` draw a transistor inside a ring.

.. code-block:: python

   from bagstrand.primitives import guard_ring

   ring = guard_ring("substrate", (0.0, 0.0, 0.48, 0.42))
   ring.write_gds("ring.gds")
   ring.write_spice("ring.spice")

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - Parameter
     - Meaning
     - Range
   * - ``kind``
     - ``"substrate"`` for the ring tied to VSS or ``"nwell"`` for the ring
       tied to VDD
     - one of the two
   * - ``around``
     - the box that the ring guards, as (left, bottom, right, top) in um
     - on the kit's 5 nm grid, and not empty
   * - ``width``
     - width of the diffusion on each side in um, default the minimum
     - at least the largest of Act.a, M1.a and Cnt.a plus twice Cnt.c
       (0.30 um in the kit), and at most the smaller of Cnt.a plus twice
       LU.d and the Metal1 width above which M1.f applies (10 um), on the
       5 nm grid

As for ``mos``, you can pass a technology as the keyword ``tech``. The call
returns a ``Cell`` with the same attributes. Its name gives the kind, the
width and the corners of the box, with ``p`` for the decimal point and ``m``
for a minus sign (``ring_sub_w0p30_0p00_0p00_0p48_0p42`` for the call above,
and ``ring_nw_`` at the start for an n-well ring). The ring is drawn in the
coordinates of the box, so its boundary does not start at the origin.

Layout
~~~~~~

Activ and Metal1 are drawn as four sides of the given width that close at the
corners. pSD encloses the diffusion of the substrate ring by pSD.c1, and an
NWell encloses that of the n-well ring by NW.e1. One row of contacts runs
along the middle of every side, corners included. The contacts are spread
evenly at Cnt.b or more. Every gap between neighbours therefore stays short
of Cnt.a plus twice Cnt.b, the room for one more contact, by at least one grid
step, which is the largest gap that the ring continuity check allows.
Thick gate oxide covers the whole ring and its box, as in every cell of the
3.3 V library.

Every layer of the ring but the thick oxide lies outside the box. On its
inner side the ring keeps every rule of the table below from what lies in the
box. Around a plain box it counts on the contents keeping half of each
same-layer spacing inside the box, as every library cell does at its boundary.
Around a transistor drawn with the ``ring`` option it uses the margins that
the device cell really keeps, as ``Cell.margins`` reports them, which makes
the ring tighter.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Ring layer
     - Guarded layer
     - Substrate ring
     - N-well ring
   * - Activ
     - Activ
     - Act.b
     - Act.b
   * - Activ
     - GatPoly
     - Gat.d
     - Gat.d
   * - Activ
     - NWell
     - NW.f1
     -
   * - Activ
     - pSD
     -
     - pSD.d1
   * - pSD
     - Activ
     - pSD.d
     -
   * - pSD
     - pSD
     - pSD.b
     -
   * - pSD
     - GatPoly
     - pSD.j1
     -
   * - NWell
     - Activ
     -
     - NW.d1 and NW.f1
   * - NWell
     - NWell
     -
     - NW.b1
   * - Cont
     - Cont
     - Cnt.b
     - Cnt.b
   * - Cont
     - GatPoly
     - Cnt.f
     - Cnt.f
   * - Metal1
     - Metal1
     - M1.e
     - M1.e

On its outer side the ring keeps the same rules from a neighbour that holds
half of each spacing inside its own boundary, and its diffusion stays at least
TGO.a inside the edge of the thick oxide. The boundary then snaps out to the
routing grid, so that rings abut like the transistors.

The ring has one pin, on the Metal1 of the bottom side, in the grid column at
the middle of the box or the one just left of it. The bottom side is lowered
until its middle lies on a grid row, so the pin sits on a grid point.

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 60

   * - Pin
     - Layer
     - Net
     - Description
   * - VSS
     - Metal1
     - substrate
     - bottom side of a substrate ring
   * - VDD
     - Metal1
     - n-well
     - bottom side of an n-well ring

Transistors in a ring
~~~~~~~~~~~~~~~~~~~~~

With ``ring`` set to ``"substrate"`` or ``"nwell"``, ``mos`` draws the
transistor as above and a ring of ``ring_width`` around it:

.. code-block:: python

   cell = mos("pmos", 2.0, 1.0, nf=4, dummies=1, ring="nwell")

The cell's name is that of the transistor with the ring's kind and width
appended (``pmos_w2p00_l1p00_nf4_d1_rnw0p30`` for the call above, and
``_rsub`` for a substrate ring). The cell holds the transistor's cell and a
ring cell of the same name with ``_ring`` appended, both placed so that the
boundary starts at the origin. The transistor's pins stay where its own cell
puts them, and the ring's pin is on the bottom side of the ring as above. The
ports are those of the transistor followed by the ring's port.

An nmos in a substrate ring is the exception. The ring and the body tap sit in
the same substrate, and extraction joins them into one net, so the ring's pin
is labelled B and the cell has no separate ring port.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Transistor
     - Ring
     - Ring pin
     - Ports
   * - nmos
     - substrate
     - B
     - D, G, S, B
   * - nmos
     - nwell
     - VDD
     - D, G, S, B, VDD
   * - pmos
     - substrate
     - VSS
     - D, G, S, B, VSS
   * - pmos
     - nwell
     - VDD
     - D, G, S, B, VDD

Subcircuit
~~~~~~~~~~

The netlist of a transistor in a ring holds the transistor's own subcircuit
and a wrapper that places it once, whose port list adds the ring's port. For
the call above it reads:

.. code-block:: text

   .subckt pmos_w2p00_l1p00_nf4_d1 D G S B
   XM1 D G S B sg13_hv_pmos w=8u l=1u ng=4
   XDL1 S B B B sg13_hv_pmos w=2u l=1u ng=1
   XDR1 S B B B sg13_hv_pmos w=2u l=1u ng=1
   .ends pmos_w2p00_l1p00_nf4_d1

   .subckt pmos_w2p00_l1p00_nf4_d1_rnw0p30 D G S B VDD
   X1 D G S B pmos_w2p00_l1p00_nf4_d1
   .ends pmos_w2p00_l1p00_nf4_d1_rnw0p30

The subcircuit of a bare ring holds no device, only its port.

Errors
~~~~~~

A parameter out of its range raises ``ParameterError`` with the name of the
parameter and its limit, as for ``mos``. This covers an unknown ``ring`` of
``mos`` and a ``ring_width`` given without a ring.

Ring continuity check
~~~~~~~~~~~~~~~~~~~~~

A ring with a side or a run of contacts missing is still one connected net,
so extraction and LVS cannot tell an open ring from a closed one. The ring
continuity check therefore looks at the geometry of the top cell. It takes the
ring diffusion to be Activ under pSD for a substrate ring and Activ without
pSD for an n-well ring. The largest gap it allows between neighbouring
contacts is one 5 nm grid step less than Cnt.a plus twice Cnt.b (0.515 um in
the kit), so a single contact missing from a row at its least spacing fails.
The check requires the following:

* The top cell holds exactly the expected number of closed rings of that
  diffusion.
* The Activ of each ring, the Metal1 over it, for an n-well ring the NWell
  around it, and its contacts grown by half the largest gap each form one
  polygon with one hole.
* The ring's Metal1 carries a label in the top cell itself.
* Every gate lies inside the holes of all these layers of one ring.
* No gap between neighbouring contacts along a ring is wider than the largest
  gap. The check reports the worst gap of each ring.

You can run the check over every ringed point of the grid and its abutment
cell, or on layouts of your own, giving the kind and the number of rings the
top cell must hold (1 unless given):

.. code-block:: text

   python -m bagstrand.checks.ring --grid tests/cases/primitives.toml --gds build/gds
   python -m bagstrand.checks.ring --kind substrate --rings 9 FILE.gds ...

Each file gets one line beginning with ``pass`` or ``fail``.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Exit code
     - Meaning
   * - 0
     - every file passed
   * - 1
     - a ring failed, a layout could not be checked (no top cell, more than
       one, no shapes, a database unit other than 1 nm or a missing ring
       layer), or the grid holds no ringed point
   * - 2
     - a file is missing or is not a readable layout, or the arguments, the
       kit or the grid cannot be read

``make test`` runs the check on every ringed cell in ``build/gds``, the
files that ``signoff`` reads, and pytest runs it on a build of its own.

Results
~~~~~~~

The guard rings were built and checked in the sign-off run below, the last
one of this change, over the whole grid with the pairs, mirrors and resistors.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Run
     - ``signoff run signoff/primitives.toml`` on 2026-12-22, from
       ``.ci/run`` on a fresh clone of main
   * - DRC
     - passed on all 110 cells
   * - Extraction
     - passed on all 110 cells
   * - LVS
     - passed on the 102 cells that hold devices, among them every cell in a
       ring and its abutment cell
   * - LVS of bare rings
     - refused on the 8 bare-ring cells ("the schematic holds no device"),
       which is listed as a tool row on the pending list
       (``signoff/pending``) with the ring continuity check in its place
   * - Fault ``ring_segment_deleted``
     - reported caught

On the same build the ring continuity check passed on all 40 ringed cells,
with a worst contact gap between 185 nm and 210 nm. The areas of the MOS and
ring cells from that run, in um2, are:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Cell
     - No ring
     - Substrate ring
     - N-well ring
   * - nmos 0.30/0.45, nf 1
     - 5.6448
     - 19.354
     - 64.512
   * - pmos 0.30/0.40, nf 1
     - 21.773
     - 44.554
     - 129.83
   * - nmos 10/2, nf 6, 2 dummies
     - 314.5
     - 395.14
     - 644.31 (1 um ring)
   * - pmos 10/0.6, nf 6, 2 dummies
     - 197.57
     - 312.08 (1 um ring)
     - 431.83
   * - bare ring around 0.48 x 0.42 um
     -
     - 11.29
     - 51.408
   * - bare ring around 24 x 12.6 um, 1 um wide
     -
     - 444.33
     - 685.44

The n-well ring is large. Under thick oxide its NWell must enclose the
diffusion by NW.e1 (0.62 um) on both sides, and it must stay NW.b1 (1.8 um)
from any well of another net, such as the well of a pmos inside it or of a
neighbouring cell.

Resistor
--------

The resistor primitive draws a resistor of the kit's rppd, p+ poly under a
salicide block. It is made of straight strips of equal size, placed side by
side and joined in series by Metal1 at alternate ends, so that the current
runs from PLUS to MINUS through every strip. A dummy strip at each end of the
row is drawn like the others and tied wholly to the substrate. You call it
from ``bagstrand.primitives``:

.. code-block:: python

   from bagstrand.primitives import resistor

   cell = resistor(1.0, 20.0, 6)
   cell.write_gds("resistor.gds")
   cell.write_spice("resistor.spice")

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - Parameter
     - Meaning
     - Range
   * - ``w``
     - width of each strip in um
     - at least Rppd.a (0.5 um in the kit)
   * - ``l``
     - length of each strip's body in um, which is the length of the
       salicide block between the two heads
     - at least Rppd.e (0.5 um in the kit)
   * - ``segments``
     - number of strips in series, dummies not counted
     - a whole number from 1 to 40
   * - ``ring``
     - guard ring around the resistor, default ``"none"``
     - ``"none"`` or ``"substrate"``
   * - ``ring_width``
     - width of the ring in um, default the minimum
     - as ``width`` of ``guard_ring``, and only with a ring

``w`` and ``l`` must also lie on the kit's 5 nm grid. The bound of 40 strips
is the project's own. Forty strips make a row about 29 um wide at 0.5 um and
50 um wide at 1 um, and for more resistance you lengthen the strips instead,
which also saves the two heads that each strip adds. As for ``mos``, you can
pass a technology as the keyword ``tech``.

An n-well ring is refused. The rppd lies on field oxide over the p substrate,
and its third terminal is that substrate, which only a substrate ring ties. An
n-well ring would tie a well of its own and no node of the resistor.

The call returns a ``Cell``, whose name gives the width, the length and the
number of strips (``resistor_w1p00_l20p00_s6`` for the call above). With a
ring, the ring's kind and width are appended as for ``mos``
(``resistor_w1p00_l20p00_s6_rsub0p30``).

Layout
~~~~~~

The strips run from bottom to top, Gat.b (0.18 um) apart, which also keeps the
Metal1 over neighbouring heads M1.e apart. Each strip has a body between two
heads. The body is drawn on PolyRes and is covered by one salicide block
across all strips, which extends Sal.c beyond the outer strips. Each head is
GatPoly as wide as the strip and holds one row of contacts, whose edge lies
exactly Rppd.c from the salicide block as the deck requires. A head is
therefore Cnt.d plus Cnt.a plus Rppd.c long (0.43 um). At a width of 0.5 um
only one contact fits across a head, and two or more fit from 0.64 um up. One
box of pSD and one of EXTBlock, the same size, enclose all the poly by the
largest of Rppd.b, Rppd.d and Sal.c (0.2 um) and so also hold the salicide
block. Thick gate oxide covers the whole cell, as in every cell of the 3.3 V
library.

.. list-table::
   :header-rows: 1
   :widths: 15 35 50

   * - Layer
     - Drawn as
     - Needed by
   * - GatPoly
     - the heads
     - the terminals that Magic and the kit's LVS deck find next to the body
   * - PolyRes
     - the bodies
     - the kit's LVS deck, which finds rppd only under PolyRes, and the DRC
       deck, which counts it as poly
   * - SalBlock
     - one block over all bodies
     - the unsalicided body, whose length is ``l``
   * - pSD
     - one box around all poly
     - p+ doping of the poly (Rppd.b)
   * - EXTBlock
     - the same box
     - Rppd.d, and Magic's rppd layer, which is poly under EXTBlock,
       SalBlock and pSD without nSD

Below the strips lies a substrate tie, p+ Activ under pSD with a row of
contacts and the B rail over it, as in the nmos cell. The tie's pSD keeps
pSD.b and EXTB.c from the resistor's box. Metal1 bars join neighbouring
strips, the first and second at the top, the second and third at the bottom,
and so on. The bars over both heads of each dummy reach out to a Metal1 riser
at each side of the cell, which runs down to the B rail. Half of every spacing
rule is kept inside the boundary, whose edges lie on the routing grid, so
copies abut in x and y, mirrored or not.

PLUS and MINUS are led out on Metal2. A Via1 sits on the Metal1 of the free
head of each end strip, in the middle of the strip, and a Metal2 stub runs
from it to the nearest grid row outside the head. PLUS takes the grid column
at or left of its via and MINUS the one at or right of its via, so the two
stubs never face each other. A stub is lengthened towards the body where it
would otherwise fall short of the least Metal2 area, M2.d.

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 60

   * - Pin
     - Layer
     - Net
     - Description
   * - PLUS
     - Metal2
     - first terminal
     - stub from the bottom head of the first strip
   * - MINUS
     - Metal2
     - second terminal
     - stub from the free head of the last strip, at the top for an odd
       number of strips and at the bottom for an even one
   * - B
     - Metal1
     - substrate
     - rail over the substrate tie, which also ties both heads of each dummy,
       and with a ring also the ring's bottom side

With ``ring="substrate"`` the resistor is drawn as above inside a ring of
``ring_width``, placed as for ``mos``. The ring ties the same substrate as the
strip tie, so its pin is labelled B and the ports stay PLUS, MINUS and B.

Subcircuit
~~~~~~~~~~

The subcircuit has the ports PLUS, MINUS and B in that order. It holds one
kit rppd for each strip, with the strip's ``w`` and ``l``, chained through the
nets J1, J2 and so on, each with its third terminal on B. Each dummy is one
more rppd of the same size with all three terminals on B. For
``resistor(0.5, 10.0, 3)`` the subcircuit reads:

.. code-block:: text

   .subckt resistor_w0p50_l10p00_s3 PLUS MINUS B
   XR1 PLUS J1 B rppd w=0.5u l=10u
   XR2 J1 J2 B rppd w=0.5u l=10u
   XR3 J2 MINUS B rppd w=0.5u l=10u
   XDL B B B rppd w=0.5u l=10u
   XDR B B B rppd w=0.5u l=10u
   .ends resistor_w0p50_l10p00_s3

Magic extracts one rppd for each strip, dummies included, with the body's
width and length. Before it compares sizes, ``signoff`` drops the two dummies,
whose three terminals all lie on B, and merges the strips in series into one
rppd of the total length on each side. It then holds ``w`` and the total
length within 1%. LVS therefore cannot tell a wrong number of strips of the
same total length, nor one strip that is off by less than 1% of the total.
The tests count the drawn strips for that reason.

Errors
~~~~~~

A parameter out of its range raises ``ParameterError`` with the name of the
parameter and its limit. This covers a number of strips that is not a whole
number from 1 to 40, an n-well or unknown ``ring``, and a ``ring_width`` given
without a ring. A missing kit or rule raises ``TechError`` as for ``mos``.

Characterisation
~~~~~~~~~~~~~~~~

The bench ``benches/res_char.sp`` forces 1 uA through the extracted cell
``resistor_w1p00_l20p00_s6`` and through six kit rppd strips of 1 x 20 um in
series, and compares both with the kit's formula. Each strip adds its sheet
resistance times its squares and the resistance of its two heads,

.. code-block:: text

   R = segments * (Rsh * l / (w + dw) * (1 + tc1 dT + tc2 dT^2)
                   + 2 * rzspec / w * (1 + tc1rc dT))

where dT is the temperature above 27 C and the constants come from the kit's
rppd subcircuit and its r3_cmc card:

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Constant
     - Value
     - Source
   * - Rsh
     - 260 ohm/square (typ), 234 (bcs), 286 (wcs)
     - ``rsh_rppd`` of ``cornerRES.lib``, taken from the corner's library
   * - dw
     - 0.012 um
     - 6 nm added to ``w`` by the subcircuit and 6 nm more by ``xw`` of the
       card
   * - rzspec
     - 35 ohm um for each head
     - ``rzspec`` of the subcircuit
   * - tc1, tc2
     - 170e-6 /K, 0.4e-6 /K2
     - the card
   * - tc1rc
     - -950e-6 /K
     - the card, for the heads

The bench evaluates the formula at the corner's sheet resistance and
temperature. The tests check it at typ against a hand calculation from the
same model files, 31,250 ohm. ``signoff`` holds the extracted cell within 2%
of the formula at every corner.

The figures below come from the same ``signoff run signoff/primitives.toml``
of 2026-12-22 as the pair and mirror results. The row was met at every
corner.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Extracted cell
     - Kit strips alone
     - Formula
     - Difference
   * - typ (27 C)
     - 31.250 kohm
     - 31.250 kohm
     - 31.250 kohm
     - 4.9e-6 %
   * - slow_hot (wcs, 85 C)
     - 34.690 kohm
     - 34.690 kohm
     - 34.690 kohm
     - 5.4e-6 %
   * - fast_cold (bcs, -20 C)
     - 27.989 kohm
     - 27.989 kohm
     - 27.989 kohm
     - 4.4e-6 %

As for the MOS cells, the extraction adds only capacitance, and Magic
reports the same width and length as the subcircuit, so the bench shows that
the cell holds the right strips in the right order. It does not include the
resistance of the Metal1 bars, the vias or the contacts, which the kit's
model leaves out. The kit's own rppd cell draws a contact bar across each
head, while this cell draws separate contacts, as ``signoff`` advises, and a
0.5 um strip gets only one. The model's head resistance may therefore read
low for the narrowest strips.

Results
~~~~~~~

The six resistor points of the grid were built and checked in the same run.
DRC and LVS passed on all twelve cells, each point and its abutment cell. The
pin-grid check passed on all of them, and the ring continuity check passed on
the ringed point and its abutment cell. The check's grid mode looks at
``mos`` and ``guard_ring`` points only, so the tests run it on the ringed
resistor themselves.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Cell
     - Strips
     - Formula at typ
     - Area in um2
   * - ``resistor_w0p50_l5p00_s1``
     - 1 of 0.5 x 5 um
     - 2.68 kohm
     - 21.773
   * - ``resistor_w0p50_l10p00_s2_rsub0p30``
     - 2 of 0.5 x 10 um, substrate ring
     - 10.44 kohm
     - 77.616
   * - ``resistor_w0p50_l10p00_s6``
     - 6 of 0.5 x 10 um
     - 31.31 kohm
     - 78.624
   * - ``resistor_w1p00_l10p00_s1``
     - 1 of 1 x 10 um
     - 2.64 kohm
     - 54.432
   * - ``resistor_w1p00_l20p00_s2``
     - 2 of 1 x 20 um
     - 10.42 kohm
     - 130.64
   * - ``resistor_w1p00_l20p00_s6``
     - 6 of 1 x 20 um
     - 31.25 kohm
     - 228.61
