Varactor reset residue

* Load typical models
.lib cornerMOShv.lib mos_tt
.temp 27

* Set bias levels
.param supply=3.3 input=2.65 baseline=1.79 full=1.29

* Set frame timing
.param start=5n hold=40n

* Split ten micrometres into ten segments
.subckt seg10 in g well w=204u
x1 in g n1 well sg13_hv_pmos w={w} l=1u as=1e-20 ad=1e-20 ps=0 pd=0
x2 n1 g n2 well sg13_hv_pmos w={w} l=1u as=1e-20 ad=1e-20 ps=0 pd=0
x3 n2 g n3 well sg13_hv_pmos w={w} l=1u as=1e-20 ad=1e-20 ps=0 pd=0
x4 n3 g n4 well sg13_hv_pmos w={w} l=1u as=1e-20 ad=1e-20 ps=0 pd=0
x5 n4 g n5 well sg13_hv_pmos w={w} l=1u as=1e-20 ad=1e-20 ps=0 pd=0
x6 n5 g n6 well sg13_hv_pmos w={w} l=1u as=1e-20 ad=1e-20 ps=0 pd=0
x7 n6 g n7 well sg13_hv_pmos w={w} l=1u as=1e-20 ad=1e-20 ps=0 pd=0
x8 n7 g n8 well sg13_hv_pmos w={w} l=1u as=1e-20 ad=1e-20 ps=0 pd=0
x9 n8 g n9 well sg13_hv_pmos w={w} l=1u as=1e-20 ad=1e-20 ps=0 pd=0
x10 n9 g in well sg13_hv_pmos w={w} l=1u as=1e-20 ad=1e-20 ps=0 pd=0
.ends

* Split three micrometres into three segments
.subckt seg3 in g well w=680u
x1 in g n1 well sg13_hv_pmos w={w} l=1u as=1e-20 ad=1e-20 ps=0 pd=0
x2 n1 g n2 well sg13_hv_pmos w={w} l=1u as=1e-20 ad=1e-20 ps=0 pd=0
x3 n2 g in well sg13_hv_pmos w={w} l=1u as=1e-20 ad=1e-20 ps=0 pd=0
.ends

* Hold each varactor's IN on its own source
* The rfmode=1 card is the kit's NQS model. Its copies rfqs and nine are
* switched to SWNQS = 0 and 9 in the control block, so rfqs shows what the
* RF parasitics alone change and nine checks the collocation order.
.subckt bench g well
vqs10 in_qs10 0 {input}
xqs10 in_qs10 g in_qs10 well sg13_hv_pmos w=204u l=10u
vrfqs10 in_rfqs10 0 {input}
xrfqs10 in_rfqs10 g in_rfqs10 well sg13_hv_pmos w=204u l=10u rfmode=1
vnqs10 in_nqs10 0 {input}
xnqs10 in_nqs10 g in_nqs10 well sg13_hv_pmos w=204u l=10u rfmode=1
vnine10 in_nine10 0 {input}
xnine10 in_nine10 g in_nine10 well sg13_hv_pmos w=204u l=10u rfmode=1
vseg10 in_seg10 0 {input}
xseg10 in_seg10 g well seg10 w=204u

vqs3 in_qs3 0 {input}
xqs3 in_qs3 g in_qs3 well sg13_hv_pmos w=680u l=3u
vrfqs3 in_rfqs3 0 {input}
xrfqs3 in_rfqs3 g in_rfqs3 well sg13_hv_pmos w=680u l=3u rfmode=1
vnqs3 in_nqs3 0 {input}
xnqs3 in_nqs3 g in_nqs3 well sg13_hv_pmos w=680u l=3u rfmode=1
vnine3 in_nine3 0 {input}
xnine3 in_nine3 g in_nine3 well sg13_hv_pmos w=680u l=3u rfmode=1
vseg3 in_seg3 0 {input}
xseg3 in_seg3 g well seg3 w=680u
.ends

* Supply the wells
vdd vdd 0 {supply}

* Drive the gates through full input and reset
* Both gates fall with 0.3 ns at start, hold for 40 ns and then return
* exponentially, with the 20 ns loop time constant (slow) or with 5 ns
* (fast), which is back at the baseline well before RST is released.
vslow gslow 0 exp({baseline} {full} {start} 0.3n {start+hold} 20n) ac 1
vfast gfast 0 exp({baseline} {full} {start} 0.3n {start+hold} 5n)
xslow gslow vdd bench
xfast gfast vdd bench

.option reltol=1e-4 chgtol=1e-16

.control
set num_threads=1

* Set reset start, release and window end
set reset = 45n
set release = 100.6n
set window = 600.6n

* Switch the NQS copies
altermod xslow.xrfqs10:sg13g2_hv_pmos_psp_rf swnqs=0
altermod xslow.xnine10:sg13g2_hv_pmos_psp_rf swnqs=9
altermod xslow.xrfqs3:sg13g2_hv_pmos_psp_rf swnqs=0
altermod xslow.xnine3:sg13g2_hv_pmos_psp_rf swnqs=9
altermod xfast.xrfqs10:sg13g2_hv_pmos_psp_rf swnqs=0
altermod xfast.xnine10:sg13g2_hv_pmos_psp_rf swnqs=9
altermod xfast.xrfqs3:sg13g2_hv_pmos_psp_rf swnqs=0
altermod xfast.xnine3:sg13g2_hv_pmos_psp_rf swnqs=9

* Measure baseline capacitance from IN to gate
ac lin 1 1meg 1meg
echo
echo "baseline capacitance IN to gate, pF"
foreach model qs10 nqs10 seg10 qs3 nqs3 seg3
  let capacitance = imag(i(v.xslow.v$model))/(2*pi*1meg)*1e12
  echo "  $model $&capacitance "
end

* Run full input and reset
tran 0.05n 1.2u 0 0.05n

* Stop on an aborted run
* An aborted transient leaves every integral at zero, which would read as
* a clean reset, so the deck exits with an error instead.
let last = time[length(time)-1]
if last < 1.2u
  echo "ERROR transient stopped at $&last s"
  quit 1
end

* Report charge per model
* Fill is the charge of the step, residual reaches IN after RST release,
* late is the part after the first 100 ns, and total is the whole run,
* which should come back to within a few fC of zero.
foreach return slow fast
  set prefix = v.xfast.v
  strcmp order $return slow
  if $order = 0
    set prefix = v.xslow.v
  end
  echo
  echo "$return return: fill pC, residual fC, late fC, total fC"
  foreach model qs10 rfqs10 nqs10 nine10 seg10 qs3 rfqs3 nqs3 nine3 seg3
    meas tran fill integ i($prefix$model) from=0 to=$reset
    meas tran residual integ i($prefix$model) from=$release to=$window
    meas tran late integ i($prefix$model) from=200.6n to=$window
    meas tran total integ i($prefix$model) from=0 to=1.2u
    let fill_pc = fill*1e12
    let residual_fc = residual*1e15
    let late_fc = late*1e15
    let total_fc = total*1e15
    echo "  $model $&fill_pc $&residual_fc $&late_fc $&total_fc "
  end
end

* Report decay time of the IN current
echo
echo "decay time of IN current from 50 ns to 150 ns after release, fast return, ns"
foreach model nqs10 nine10 seg10
  meas tran early find i(v.xfast.v$model) at=150.6n
  meas tran later find i(v.xfast.v$model) at=250.6n
  let decay_ns = 100/ln(early/later)
  echo "  $model $&decay_ns "
end
.endc

.end
