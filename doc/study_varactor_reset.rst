Varactor reset study
====================

The feedback capacitor of the charge-sensitive amplifier is a bank of four
sg13_hv_pmos varactors with source and drain on IN, n-well on VDD and gate on
a node that follows OUT. At full input in mode 3 their channels are inverted
and hold several picocoulombs of holes. When reset brings the gates back to
the baseline, those holes must leave the 10 um channels through source and
drain before RST is released, because whatever is still in the channel
reaches IN during the next frame and moves the baseline.

The kit's default MOS card is quasi-static, so it moves the channel charge
instantly and cannot show this. This study runs one varactor through full
input and reset with the kit's non-quasi-static (NQS) card and with a
segmented channel, and measures the charge that reaches IN after the
release.

Testbench
---------

The deck is ``benches/studies/varactor_reset.sp``. It holds the largest
varactor of the bank (W = 204 um, L = 10 um) and its short version with the
same gate area (W = 680 um, L = 3 um). Each copy has IN on its own ideal
source, so the charge through that source is the charge that the amplifier
would have to absorb.

.. list-table:: Bias at typ
   :header-rows: 1

   * - Node
     - Level
   * - IN (source and drain)
     - 2.65 V, ideal source
   * - n-well
     - VDD = 3.3 V
   * - Gate at the baseline
     - 1.79 V
   * - Gate at full input
     - 1.29 V

The gate falls from the baseline to full input in 0.3 ns at 5 ns and stays
there for 40 ns. Reset starts at 45 ns, where the gate returns exponentially
to the baseline. RST is released 55.6 ns later, at 100.6 ns, and the residual
charge is the integral of the IN current from there to 500 ns later. Two
returns are run side by side. The slow return has the 20 ns loop time
constant and still leaves 31 mV on the gate at the release. The fast return
has 5 ns and is settled long before the release, so it isolates the charge
that the channel itself holds back.

Every geometry is run with five models.

.. list-table:: Models
   :header-rows: 1

   * - Name in the log
     - Model
   * - qs
     - kit default card, quasi-static
   * - rfqs
     - kit RF card (``rfmode=1``) with SWNQS = 0
   * - nqs
     - kit RF card with its own SWNQS = 5
   * - nine
     - kit RF card with SWNQS = 9
   * - seg
     - default card in series segments of 1 um with the gates tied

The kit offers NQS only through ``rfmode=1``, which selects the
``psp103_nqs.osdi`` model with SWNQS = 5 and also switches on gate and bulk
resistances and a slightly different charge geometry. The rfqs copy keeps
all of that and turns NQS off with ``altermod``, so nqs minus rfqs is the NQS
effect alone. The nine copy checks that five collocation points are enough.
The segmented channel is an independent check that needs no NQS model. It
has ten segments for L = 10 um and three for L = 3 um, with no junction area
on the inner nodes.

Running the study
-----------------

You run the deck from the project root with the kit's ``.spiceinit`` in a
scratch folder. Set ``PDK`` explicitly, because the kit's ``.spiceinit``
finds the models through it.

.. code-block:: sh

   ROOT=$PWD
   RUN=$(mktemp -d)
   cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$RUN"
   cd "$RUN"
   PDK=ihp-sg13g2 ngspice -b "$ROOT/benches/studies/varactor_reset.sp" > typ.log

The slow_hot figures come from a copy of the deck with the ss models, 85 C
and a 3.135 V supply. IN and the gate levels move down with the supply, so
IN keeps its voltage below the well and the gate keeps its voltages below
IN. The real baseline at slow_hot is set by the reset diode, which this
study does not model.

.. code-block:: sh

   sed -e 's/mos_tt/mos_ss/' -e 's/^\.temp 27/.temp 85/' \
       -e 's/supply=3.3 input=2.65 baseline=1.79 full=1.29/supply=3.135 input=2.485 baseline=1.625 full=1.125/' \
       "$ROOT/benches/studies/varactor_reset.sp" > slow_hot.sp
   PDK=ihp-sg13g2 ngspice -b slow_hot.sp > slow_hot.log

Every figure below was printed by these two runs with ngspice-45 and one
thread, or is derived from their logs as the text says. Each run takes about
17 s. The deck exits with status 1 if the transient stops early, because an
aborted run would print zero charge.

Results
-------

The residual charge is given for the single varactor in fC, from the
``residual`` column of the logs.

.. list-table:: Residual charge at typ (tt, 27 C, 3.3 V), fC
   :header-rows: 1

   * - Model
     - L = 10 um, 20 ns return
     - L = 10 um, 5 ns return
     - L = 3 um, 20 ns return
     - L = 3 um, 5 ns return
   * - qs
     - 61.8
     - 0.01
     - 88.8
     - 0.03
   * - rfqs
     - 62.9
     - 0.01
     - 94.0
     - 0.04
   * - nqs
     - 259.2
     - 112.5
     - 109.0
     - 0.13
   * - nine
     - 269.7
     - 121.5
     - 109.5
     - 0.14
   * - seg
     - 317.1
     - 130.7
     - 147.9
     - 0.44

.. list-table:: Residual charge at slow_hot (ss, 85 C, 3.135 V), fC
   :header-rows: 1

   * - Model
     - L = 10 um, 20 ns return
     - L = 10 um, 5 ns return
     - L = 3 um, 20 ns return
     - L = 3 um, 5 ns return
   * - qs
     - 73.2
     - 0.03
     - 99.5
     - 0.09
   * - rfqs
     - 74.3
     - 0.03
     - 104.8
     - 0.10
   * - nqs
     - 277.9
     - 117.9
     - 119.3
     - 0.22
   * - nine
     - 288.5
     - 127.0
     - 119.9
     - 0.23
   * - seg
     - 322.3
     - 133.9
     - 144.7
     - 0.53

With the 10 um channel and the fast return, the IN current after the release
decays with 31.9 ns (nqs), 32.3 ns (nine) and 34.0 ns (seg) at typ, and
30.3 ns, 30.7 ns and 32.1 ns at slow_hot, measured between 50 ns and 150 ns
after the release. For a channel emptied from both ends this time constant
is L^2/(pi^2 D), so the model's holes diffuse with about D = 3.2 cm2/s, or a
mobility near 120 cm2/Vs.

The logs also hold three checks on the models.

.. list-table:: Model checks at typ
   :header-rows: 1

   * - Quantity
     - qs
     - nqs
     - seg
   * - Charge of the full-input step, L = 10 um
     - 3.22 pC
     - 3.25 pC
     - 3.54 pC
   * - Capacitance from IN to gate at the baseline, L = 10 um
     - 1.47 pF
     - 1.45 pF
     - 2.43 pF
   * - Charge of the whole run, largest of both returns and lengths
     - 0.8 fC
     - 3.0 fC
     - 0.3 fC

The NQS card agrees with the default card at rest and on the full-input
step. The 1.47 pF at the baseline is about 14% of the 10.1 pF that Cox W L
gives for this device (6.945 nm of oxide in the HV PMOS card, 4.97 fF/um2),
where the plan assumed 3%. The segmented channel holds 9% more charge at full input and 66% more
capacitance at the baseline, because every segment adds its own overlaps and
is evaluated as a 1 um device. Its residual is therefore an upper check on
the NQS card, not a second exact value. The charge over the whole run comes
back to within 6 fC of zero in every copy at both corners, which is under
0.2% of the step. In scratch runs outside the deck, the residuals changed by less than 0.1% when the maximum step went
from 0.2 ns to 0.05 ns and the relative tolerance from 1e-4 to 1e-5.

Comparison with the allowance
-----------------------------

In mode 3 every varactor of the bank follows OUT, and the single device
holds 6/10 of the bank's gate area, so the bank returns 10/6 times the
residual above. The allowance for a 1% baseline error is 5 mV across the
baseline feedback capacitance. With the 0.48 pF of the plan that is 2.4 fC.
The deck measures 1.47 pF at the baseline for 6/10 of the bank, which puts
the bank near 2.4 pF and the allowance near 12 fC.

.. list-table:: Bank residual at typ with the fast return, fC
   :header-rows: 1

   * - Model
     - L = 10 um
     - L = 3 um
   * - qs
     - 0.02
     - 0.05
   * - nqs
     - 188
     - 0.22
   * - nine
     - 203
     - 0.23
   * - seg
     - 218
     - 0.73

Conclusion
----------

The case holds. With 10 um channels and the gates fully back at the
baseline, the bank still returns about 0.19 pC to 0.22 pC to IN after RST is
released, which is 78 to 91 times the 2.4 fC allowance and 16 to 18 times
the 12 fC that the model's own baseline capacitance would allow. The
quasi-static card shows 0.02 fC in the same run, so a bench with the kit's
default card cannot see the effect. The time constant is about
32 ns rather than the estimated 50 ns, but that does not change the
outcome.

With L = 3 um and the same gate area, the residual drops to 0.2 fC with the
NQS card and 0.7 fC with the segmented channel, which is under the 2.4 fC
allowance with a margin of 3 or more. Slow_hot gives the same picture, with
0.20 pC to 0.22 pC for L = 10 um and at most 0.9 fC for L = 3 um.

The shorter channel helps only when the gate is settled at the release.
With the 20 ns return the gate is still 31 mV from the baseline, and the
quasi-static card alone returns 62 fC to 89 fC for the single device, at
both lengths. A reset loop with a 20 ns time constant therefore misses the
1% baseline even without NQS, and with L = 3 um the NQS card adds another
15 fC on top of the rfqs copy. The reset loop must bring the gate inside the
1% band before the release for the L = 3 um result to apply, and a 20 ns
time constant does not do that within the 55.6 ns of P4.

This study holds IN on an ideal source and drives the gate directly, so it
does not include the amplifier loop, the mode switches, the reset switch's
charge injection, layout parasitics or mismatch. It does not check the
junction and overlap load that the shorter and wider varactors add on IN,
nor the Ct, noise and area budgets that follow from it.
