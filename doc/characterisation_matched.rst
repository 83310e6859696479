Characterisation of the matched pair and the ratioed mirror
===========================================================

Two benches measure the matched primitives on their extracted cells, with the
resistance of the wiring included. ``benches/pair_char.sp`` finds the input
offset of the input-stage pair, and ``benches/mirror_char.sp`` finds the
current ratio of two nmos mirrors fed with IBIAS. ``signoff`` runs both at
every corner for the systematic figures, and over 40 mismatch samples at typ
for the random ones. This page describes how the benches work and what they
found.

Cells
-----

The benches use four cells of the grid. Their entries in
``signoff/primitives.toml`` set ``parasitics = "rc"``, so that the resistance
of the source rail reaches the simulation.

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
     - 1:4 mirror of 2/2 um units with two fingers each, interdigitated
   * - ``mirror_nmos_w2p00_l2p00_nf1_r1x2x4_id_d1_rsub0p30``
     - 1:2:4 mirror of single-finger 2/2 um units, in a substrate ring

With wire resistance, ``signoff extract`` took 1.1 to 1.4 s for each of these
cells, against 0.8 to 1.1 s with capacitance only. The extraction of the whole
library took 32 s to 47 s on two cores.

Pair offset
-----------

The bench forces the same current into both drains and finds the gate voltages
that carry it. Each gate is driven by an ideal amplifier with a gain of 1000
from its own drain, referred to a fixed drain level of half the supply. Each
drain therefore settles within 15 uV of that level, and the two drains within
a microvolt of each other. The offset is gate A minus gate B, which is the
gate difference that balances the pair. The sources and the body are at ground.

Each side carries 14 uA. That is the current density of the amplifier's
coupled nmos input, 35 uA in 200/0.6 um, in one 80/0.6 um device of the pair.

The bench prints the offset of each pattern in mV, signed and as a magnitude,
and the signed offset divided by the hand value of its sigma,
A_VT / sqrt(W L), with W L = 8 x 10 x 0.6 = 48 um2 for one device. The kit's
mismatch card ``sg13g2_moshv_mismatch.lib`` sets
``sg13g2_hv_nmos_delvto_mm = 0.007``, and ``sg13g2_moshv_mod_mismatch.lib``
divides that by sqrt(m l w), in um2, for the sigma of each instance's own
threshold shift. So 7 mV um is the coefficient of one device, and the
difference of two devices has A_VT = sqrt(2) x 7 = 9.90 mV um. The hand value
of the pair's offset sigma is then 1.43 mV.

Mirror ratio
------------

The bench feeds 2.5 uA, the amplifier's IBIAS, into the diode-connected input
of each mirror and measures the output currents through zero-volt sources. It
runs two operating points. In the first, every output is held at half the
supply. In the second, each output is held at the level of its own input, as
a cascode above the output would hold it, so that the drain voltages match
and only the layout and the mismatch are left. For each output the bench
prints the ratio to IBIAS and its error against the drawn ratio in percent,
signed and as a magnitude.

Rows
----

The rows follow the existing rows in ``signoff/primitives.toml``. Each row's
``about`` gives the reason for its limit.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Row
     - Figure
     - Limit
   * - ``pair_offset_cc``, ``pair_offset_id``
     - magnitude of the offset, nominal devices, every corner
     - at most 0.1 mV
   * - ``pair_offset_sigma_cc``, ``pair_offset_sigma_id``
     - sigma of the offset over its hand value, 40 samples at typ
     - 0.75 to 1.25
   * - ``mirror_ratio``
     - error of the 1:4 mirror, OUT1 at half the supply, every corner
     - at most 1%
   * - ``mirror_ratio_level``
     - error of the 1:4 mirror, OUT1 at the input's level, every corner
     - at most 1%
   * - ``mirror_ratio_sigma``
     - sigma of the 1:4 error at half the supply, 40 samples at typ
     - at most 2%
   * - ``mirror_three_leg_out1``, ``mirror_three_leg_out2``
     - errors of the 1:2:4 mirror, outputs at half the supply, every corner
     - at most 1%
   * - ``mirror_three_leg_out1_level``, ``mirror_three_leg_out2_level``
     - errors of the 1:2:4 mirror, outputs at the input's level, every corner
     - at most 1%

The systematic offset of either pair is a few tens of nanovolts, because every
source contact is shared by an A finger and a B finger, so the source rail's
drop is the same for both devices. ``signoff`` would take such a figure for
one printed without its unit prefix, so the bench entry lists both offset
magnitudes under ``as_printed``. The offset kept its first four digits when the
deck was run with a relative tolerance of 1e-6, and widening one A
finger by 1% moved it by -48 uV, close to the -53 uV of a hand estimate.

Results
-------

The figures below come from the signoff run of 2026-12-22 on the worktree
build at commit ``439d1d6`` of the ``benches`` branch, run as
``signoff run signoff/primitives.toml --only pex,spec``. Extraction passed for
all 92 cells, and 12 of the 16 rows of the spec check were met.

.. list-table:: Pair offset, nominal devices
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typ
     - slow_hot
     - fast_cold
   * - Common-centroid offset
     - 1.19e-5 mV
     - 1.20e-5 mV
     - 1.18e-5 mV
   * - Interdigitated offset
     - -6.86e-5 mV
     - -7.97e-5 mV
     - -6.83e-5 mV
   * - Gate voltage at 14 uA
     - 0.610 V
     - 0.614 V
     - 0.589 V

.. list-table:: Pair offset over 40 mismatch samples at typ
   :header-rows: 1
   :widths: 40 20 20 20

   * - Pattern
     - Mean
     - Sigma
     - Sigma over 1.43 mV
   * - Common centroid
     - 0.18 mV
     - 1.16 mV
     - 0.81
   * - Interdigitated
     - 0.08 mV
     - 1.49 mV
     - 1.04

A sigma read from 40 samples has a standard error of about 11%, so the two
patterns do not differ measurably. Both rows were met.

.. list-table:: Mirror ratios, nominal devices
   :header-rows: 1
   :widths: 40 20 20 20

   * - Output and drain level
     - typ
     - slow_hot
     - fast_cold
   * - 1:4, OUT1 at half the supply
     - 4.196 (+4.91%)
     - 4.154 (+3.85%)
     - 4.247 (+6.18%)
   * - 1:4, OUT1 at the input's level
     - 3.9999 (-0.004%)
     - 3.9999 (-0.003%)
     - 3.9998 (-0.004%)
   * - 1:2:4, OUT1 at half the supply
     - 2.072 (+3.60%)
     - 2.056 (+2.78%)
     - 2.091 (+4.57%)
   * - 1:2:4, OUT2 at half the supply
     - 4.145 (+3.61%)
     - 4.112 (+2.79%)
     - 4.183 (+4.59%)
   * - 1:2:4, OUT1 at the input's level
     - 1.9993 (-0.034%)
     - 1.9994 (-0.030%)
     - 1.9992 (-0.038%)
   * - 1:2:4, OUT2 at the input's level
     - 3.9991 (-0.022%)
     - 3.9992 (-0.019%)
     - 3.9990 (-0.024%)
   * - Input level of the 1:4 mirror
     - 0.741 V
     - 0.749 V
     - 0.719 V

.. list-table:: Mirror error over 40 mismatch samples at typ
   :header-rows: 1
   :widths: 50 25 25

   * - Output and drain level
     - Mean
     - Sigma
   * - 1:4, OUT1 at half the supply
     - +4.86%
     - 2.62%
   * - 1:4, OUT1 at the input's level
     - -0.05%
     - 2.54%
   * - 1:2:4, OUT1 at half the supply
     - +3.72%
     - 3.37%
   * - 1:2:4, OUT2 at half the supply
     - +3.87%
     - 2.98%

Rows that were not met
----------------------

``mirror_ratio``, ``mirror_three_leg_out1`` and ``mirror_three_leg_out2``
failed at every corner. The output sits about 0.9 V above the diode, and a
2 um hv nmos at this current gains about 5% of drain current per volt of
drain voltage. With the output at the input's level the same cells are within
0.04% of the drawn ratio, so the layout adds almost nothing and the error
belongs to a plain mirror with unequal drain voltages. A cascode, such as the
amplifier's IK mirrors have, removes most of it.

``mirror_ratio_sigma`` failed with 2.62% against 2%. The hand value is
7 mV um x sqrt(1/8 + 1/32) = 2.77 mV of threshold difference for the 8 um2
input and the 32 um2 output, times gm/Id = 10.3 /V of the input at 2.5 uA,
which is 2.84%. The grid point is therefore too small for the 2% that the
supply row allows. About twice the gate area would meet it at the same
current density.

Schematic test
--------------

``tests/test_matched_char.py`` runs ngspice itself on the schematic
subcircuits in ``build/spice``, with the kit's models and mismatch library
included from ``PDK_ROOT``. It needs no extracted netlist, so it runs before
``signoff``. It fails when ngspice, the kit or a built cell is missing.

The first test places 40 copies of the common-centroid pair in one deck with
the seed fixed at 1. Every copy draws its own mismatch, and the sigma of the
40 offsets must lie within 25% of 1.43 mV. It read 1.32 mV, or 0.93. The
second test holds the nominal 1:4 mirror within 1% of 4 with OUT1 at the
input's level, and between 4 and 4.4 at half the supply. It read 4.000 and
4.197. The whole file runs in under 2 s.

The schematic draws each device of the pair as one instance of eight fingers,
where the extracted cell has eight instances. The kit's length mismatch is a
fixed 3 nm for each instance, whatever its size, so the schematic draws it
once and the extracted cell eight times. By hand, at 0.6 um this makes the
schematic's offset sigma about 3% larger than the extracted cell's. In 1,000 samples of
the schematic the two patterns read 1.49 mV and 1.40 mV, and in 200 samples
of the extracted cells 1.35 mV and 1.42 mV.
