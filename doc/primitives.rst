MOS primitive
=============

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

Both lengths must also lie on the kit's 5 nm grid. Every rule value is read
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

``bagstrand.abutment.abutment(cell)`` places four copies of a cell in a
two-by-two array. The lower two are mirrored about the x axis, the upper left
one is placed as drawn and the upper right one is turned by 180 degrees. In
this array the copies meet right edge to left edge, right edge to right edge,
bottom edge to bottom edge and top edge to bottom edge. Left edge to left edge
and top edge to top edge are not drawn. The result is a ``Cell`` named after
the primitive with ``_abut`` appended. The pins of copy k (0 to 3) are
relabelled ``D_k``, ``G_k`` and ``S_k``, while all four B pins keep the name
B. The four B rails do not touch, because each copy keeps its half spacing,
and the level above is expected to join them. The sign-off configuration says
so with ``joined = ["B"]``. These cells exist so that the DRC deck sees copies
that abut in each of these four ways.

Parameter grid
--------------

The points that are built and checked are listed in
``tests/cases/primitives.toml``, one ``[[mos]]`` table each. ``make`` draws
every point and its abutment cell and writes them to
``build/gds/NAME.gds`` and ``build/spice/NAME.spice``. ``signoff`` runs the
kit's DRC deck, LVS and extraction on each cell that
``signoff/primitives.toml`` lists, so a new point must be added to both
files.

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

Guard rings
-----------

Guard rings are not built yet. When they are, ``mos`` gains a ``ring``
option that draws one around the cell.
