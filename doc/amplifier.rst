Charge-sensitive amplifier
==========================

The amplifier is not built yet. This page holds the rules that its benches
must follow once they are written, so that each rule is in place before the
bench that needs it.

The amplifier integrates the hole current of a p-in-n sensor on IN, and its
output OUT falls by an amount that grows with the signal more slowly than
the signal itself, because the feedback capacitance grows as OUT passes the
varactors' knee. A frame has four windows of tau each, P1 to P4, and the
gated integrator forms the CDS amplitude from the mean of OUT over P1 minus
its mean over P3, as in Eq. (2.1) of "PixFEL: development of an X-ray
diffraction imager for future FEL applications" (section 2.2).

Feedback bank
-------------

The holes that invert a varactor's channel at full input must leave through
its source and drain during reset, and they do so by diffusion once the gate
is back at the baseline. The page :doc:`study_varactor_reset` shows that a
10 um channel still returns about 0.2 pC to IN after RST is released, far
more than the 1% baseline allows, while a 3 um channel of the same area
returns under 1 fC. The kit's default MOS card is quasi-static and cannot
show this. The bank is therefore drawn with a channel length near 3 um, and
its reset is run once with the kit's NQS card (``rfmode=1``).

The shorter channel helps only if the reset loop brings the gates inside the
1% band before the release. In the shortest P4 below that takes a loop time
constant of about 48.0 ns / ln(100) = 10.4 ns.

Bench timing
------------

Every transient bench of the amplifier runs at the worst phase timing that
the oscillator's binding rows allow, not at the nominal one. Those rows let
the frame run 10% fast at the middle trim code and let a phase be 5% shorter
than a quarter of the frame, so P4 is 0.95 x 55.6 ns / 1.1 = 48.0 ns wide at
setting 0, and PRE falls 2 ns before RST. The trimmed frame rate is only a
stretch row, so the benches cannot count on it. Nominal timing would give the
reset and the refresh switch more time than a slow corner of the oscillator
leaves them.

Noise bench
-----------

The noise bench measures the integrating state, with RST and PRE both
released. The coupled NMOS gate then follows IN through the 500 fF coupling
capacitor, and both input devices carry signal. The gate takes its DC level
from the refresh voltage through its own noiseless 1 Tohm resistor, and IN
takes its DC level from OUT through a noiseless 1 Tohm loop with a source
equal to the diode's Vsg. Holding the gate through PRE instead would remove
the second device's transconductance from the signal while it still adds
noise, and would load IN with the whole coupling capacitor, so the ENC would
read far too high.

The ENC that the bench prints has two parts, added in quadrature:

* the series and parallel noise of the ``.noise`` run, weighted by the
  gated-integrator and CDS filter, and
* the reset noise, sqrt(kT Ct), frozen on IN when RST opens. OUT moves to its
  shifted baseline with the loop time constant after the release, so the P1
  mean holds only part of the shift while the P3 mean holds all of it. The
  bench integrates the IN noise with RST asserted, multiplies it by Ct, and
  weights it by the difference between the release transient's mean over P1
  and over P3.
