CSA baseline after the release

* Worst phase timing that the oscillator rows allow
* The frame runs 10% fast and P4 is 5% short of a quarter, so P4 is 48.0 ns wide. PRE takes the
* first 3 ns of P4, and RST, RSTB and RSTC rise 0.5 ns after PRE falls. Every width is the one at
* half the supply, so each pulse is one edge shorter.
.param frame=202.2n quarter={frame / 4} edge=0.5n start=49n
.param p4_start={start + 3 * quarter + 0.3n} p4=48.0n pre_width=3.0n rst_delay=3.5n rstc_width=16.0n

* Charge of one photon at the mode's energy
.param energy={mode == 3 ? 10000 : 1000 * pow(2, mode)}
.param photon_charge={1.602176634e-19 * energy / 3.66}

* Hold every node above the solver's floor
* A 100 Tohm shunt on each node lets the operating point converge at fast_cold in mode 3. It leaks
* under 30 fA, far below the junction leakage on IN, and 0.01% of one photon over a frame.
.option rshunt=1e14

* Supplies and static inputs
VDD vdd 0 {vdd}
IBIAS vdd ibias 2.5u
VM0 m0 0 {vdd * (mode - 2 * floor(mode / 2))}
VM1 m1 0 {vdd * floor(mode / 2)}
VMODE mode 0 {mode}

* Phases, with RST and PRE asserted until the first frame
VINIT init 0 PWL(0 {vdd} {start - 1.5n} {vdd} {start - 1n} 0)
VP1 p1 0 PULSE(0 {vdd} {start} {edge} {edge} {quarter - 1n - edge} {frame})
VP2 p2 0 PULSE(0 {vdd} {start + quarter} {edge} {edge} {quarter - 1n - edge} {frame})
VP3 p3 0 PULSE(0 {vdd} {start + 2 * quarter} {edge} {edge} {quarter - 1n - edge} {frame})
VP4 p4frame 0 PULSE(0 {vdd} {p4_start} {edge} {edge} {p4 - edge} {frame})
VPRE preframe 0 PULSE(0 {vdd} {p4_start} {edge} {edge} {pre_width - edge} {frame})
VRST rstframe 0 PULSE(0 {vdd} {p4_start + rst_delay} {edge} {edge} {p4 - rst_delay - edge} {frame})
VRSTC rstc 0 PULSE(0 {vdd} {p4_start + rst_delay} {edge} {edge} {rstc_width - edge} {frame})
BP4 p4 0 v=max(v(p4frame), v(init))
BRST rst 0 v=max(v(rstframe), v(init))
BRSTB rstb 0 v={vdd} - v(rst)
BPRE pre 0 v=max(v(preframe), v(init))

* Sensor: 150 fF and a 10 ns pulse at the start of P2
* Frames: one settling frame, and two empty frames, the second up to the end of its P2
VPHOTONS photons 0 PWL(0 0)
VWINDOW window 0 PULSE(0 1 {start + quarter} 0.1n 0.1n 9.9n {frame})
CSEN in 0 150f
BSEN 0 sensor i=v(photons) * {photon_charge} / 10n * v(window)
VSEN sensor in 0

* Amplifier and its load
XDUT in out m0 m1 rst rstb rstc pre 0 0 0 ibias vdd 0 csa
CLOAD out 0 200f

.control
set num_threads=1
save v(out) v(in) v(p1) v(p2) v(p3) v(p4) v(rst) v(rstc) v(pre) v(photons) v(mode) i(vsen) i(vdd)
tran 0.1n 555.6n 0 0.5n

* Write the waveform for the measure code
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata csa_tran.txt v(out) v(in) v(p1) v(p2) v(p3) v(p4) v(rst) v(rstc) v(pre) v(photons) v(mode) i(vsen) i(vdd)

* Check the baseline with meas
* The first empty frame starts to release RST at 451.15 ns, and the second one's P1 runs from 453.65 to 503.2 ns.
meas tran before find v(out) at=451.14n
meas tran second_p1 avg v(out) from=453.7n to=503.1n
let meas_baseline_mv = (second_p1 - before) * 1e3
echo "meas_baseline_mv = $&meas_baseline_mv"
.endc
.end
