CSA transfer from 0 to 10^4 photons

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
* Frames: one settling frame, then 16 counts from 0 to 10^4 photons, one per frame
VPHOTONS photons 0 PWL(0 0 452.4n 0 453.4n 1 654.6n 1 655.6n 2 856.8n 2 857.8n 5 1059.0n 5 1060.0n 10 1261.2n 10 1262.2n 20 1463.4n 20 1464.4n 50 1665.6n 50 1666.6n 100 1867.8n 100 1868.8n 200 2070.0n 200 2071.0n 500 2272.2n 500 2273.2n 1000 2474.4n 1000 2475.4n 2000 2676.6n 2000 2677.6n 4000 2878.8n 4000 2879.8n 6000 3081.0n 6000 3082.0n 8000 3283.2n 8000 3284.2n 10000)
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
* Cap the time step at 1 ns
* The CDS amplitudes and the supply means move by under 0.3% against a 0.5 ns cap, and a run takes about
* a fifth less time.
tran 0.1n 3485.6n 0 1n

* Write the waveform for the measure code
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata csa_tran.txt v(out) v(in) v(p1) v(p2) v(p3) v(p4) v(rst) v(rstc) v(pre) v(photons) v(mode) i(vsen) i(vdd)

* Check the gain ratio with meas
* Frame k starts at 49 + 202.2 k ns, and the counts 0, 20, 8000 and 10000 are frames 1, 6, 15 and 16.
meas tran cds0_p1 avg v(out) from=251.5n to=300.6n
meas tran cds0_p3 avg v(out) from=352.6n to=401.7n
let cds0 = cds0_p1 - cds0_p3
meas tran cds20_p1 avg v(out) from=1262.5n to=1311.6n
meas tran cds20_p3 avg v(out) from=1363.6n to=1412.8n
let cds20 = cds20_p1 - cds20_p3
meas tran cds8000_p1 avg v(out) from=3082.3n to=3131.5n
meas tran cds8000_p3 avg v(out) from=3183.4n to=3232.6n
let cds8000 = cds8000_p1 - cds8000_p3
meas tran cds10000_p1 avg v(out) from=3284.5n to=3333.7n
meas tran cds10000_p3 avg v(out) from=3385.6n to=3434.8n
let cds10000 = cds10000_p1 - cds10000_p3
let meas_gain_ratio = ((cds20 - cds0) / 20) / ((cds10000 - cds8000) / 2000)
echo "meas_gain_ratio = $&meas_gain_ratio"
.endc
.end
