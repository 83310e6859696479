CSA full-scale frame against the same frames without input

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
* Frames: one settling frame, the full frame, and the P1 of the next frame. The second run repeats
* them with VSCALE at zero, so the full frame meets an empty one of the same sample at the same time.
VSCALE scale 0 1
VCOUNT count 0 PWL(0 0 250.2n 0 251.2n 10000 452.4n 10000 453.4n 0)
BPHOT photons 0 v=v(count) * v(scale)
VWINDOW window 0 PULSE(0 1 {start + quarter} 0.1n 0.1n 9.9n {frame})
CSEN in 0 150f
BSEN 0 sensor i=v(photons) * {photon_charge} / 10n * v(window)
VSEN sensor in 0

* Amplifier and its load
XDUT in out m0 m1 rst rstb rstc pre 0 0 0 ibias vdd 0 csa
CLOAD out 0 200f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(out) v(in) v(p1) v(p2) v(p3) v(p4) v(rst) v(rstc) v(pre) v(photons) v(mode) i(vsen) i(vdd) v(xdut.gn) v(xdut.vrefn) v(xdut.pbias) v(ibias) v(xdut.vcp) v(xdut.vcn) v(xdut.vckp)

* Run the full frame and write its waveform
tran 0.1n 507.8n 0 0.5n
wrdata csa_tran.txt v(out) v(in) v(p1) v(p2) v(p3) v(p4) v(rst) v(rstc) v(pre) v(photons) v(mode) i(vsen) i(vdd) v(xdut.gn) v(xdut.vrefn) v(xdut.pbias) v(ibias) v(xdut.vcp) v(xdut.vcn) v(xdut.vckp)

* Check swing and settling with meas
* The full frame's P1 runs from 251.45 to 301.0 ns, the sensor pulse starts at 301.75 ns, P4 and PRE
* rise at 403.15 ns, RST rises at 406.65 ns and falls at 451.4 ns, and the next P1 runs from 453.65 to
* 503.2 ns. The final value is OUT just before P4 rises.
meas tran full_p1 avg v(out) from=251.5n to=300.6n
meas tran full_low min v(out) from=302.0n to=403.1n
meas tran full_final find v(out) at=403.1n
meas tran full_after avg v(out) from=453.7n to=502.8n
let meas_swing_v = full_p1 - full_low
let band = 0.01 * (full_p1 - full_final)
let window = (time gt 301.80e-9) * (time lt 403.10e-9)
let outside = window * (abs(v(out) - full_final) gt band)
let last_out = vecmax(time * outside)
let next_in = vecmin(time + (time le last_out))
meas tran out_last find v(out) at=$&last_out
meas tran out_next find v(out) at=$&next_in
let error_last = abs(out_last - full_final)
let error_next = abs(out_next - full_final)
let settled = last_out + (next_in - last_out) * (error_last - band) / (error_last - error_next)
let meas_settle_ns = (settled - 301.75e-9) * 1e9
echo "meas_swing_v = $&meas_swing_v"
echo "meas_settle_ns = $&meas_settle_ns"
let after_mean = full_after
linearize v(out)
let full_trace = v(out)

* Run the same frames without input
alter vscale dc=0
tran 0.1n 507.8n 0 0.5n
wrdata csa_empty.txt v(out) v(in) v(p1) v(p2) v(p3) v(p4) v(rst) v(rstc) v(pre) v(photons) v(mode) i(vsen) i(vdd) v(xdut.gn) v(xdut.vrefn) v(xdut.pbias) v(ibias) v(xdut.vcp) v(xdut.vcn) v(xdut.vckp)

* Compare the reset and the next baseline with the empty run
* On the 0.1 ns grid the reset runs from sample 4069, after RST's rise, to sample 4509, before the
* release edge starts.
meas tran empty_after avg v(out) from=453.7n to=502.8n
let meas_memory_mv = (tran1.after_mean - empty_after) * 1e3
echo "meas_memory_mv = $&meas_memory_mv"
linearize v(out)
let error = abs(tran2.full_trace[4069,4509] - v(out)[4069,4509])
let apart = error gt tran1.band
let count = vector(441)
let last_apart = vecmax(count * apart)

* Interpolate the band crossing between the last sample apart and the next
let next_sample = last_apart + 1 - (last_apart ge 440)
let error_apart = error[last_apart]
let error_next = error[next_sample]
let fraction = (error_apart - tran1.band) / (error_apart - error_next + (error_apart eq error_next))
let meas_reset_ns = (last_apart + fraction) * 0.1 + 0.15
if abs(tran3.meas_memory_mv) gt tran1.band * 1e3
  let meas_reset_ns = 202.2
end
echo "meas_reset_ns = $&meas_reset_ns"
.endc
.end
