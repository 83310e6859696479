CSA start-up and mode change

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

* Supply ramp, and IBIAS scaled with it
* The pixel powers up in the mode 3 - mode and changes to the bench's mode at the start of P4 of
* frame 24, inside PRE. VREFN is still charging then, so the frames counted after the change
* include the recovery from power-up.
.param first={3 - mode} change=5053.5n
VDD vdd 0 PWL(0 0 40n {vdd})
BIBIAS vdd ibias i=2.5u * v(vdd) / {vdd}
VM0 m0 0 PWL(0 {vdd * (first - 2 * floor(first / 2))} {change} {vdd * (first - 2 * floor(first / 2))} {change + 0.5n} {vdd * (mode - 2 * floor(mode / 2))})
VM1 m1 0 PWL(0 {vdd * floor(first / 2)} {change} {vdd * floor(first / 2)} {change + 0.5n} {vdd * floor(mode / 2)})
VMODE mode 0 PWL(0 {first} {change} {first} {change + 0.5n} {mode})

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
* Hold PRE and RST together over all of P4 in frames 0 to 2 and 24 to 26
VHOLD hold 0 PWL(0 {vdd} 654n {vdd} 655n 0 5052.50n 0 5053.50n {vdd} 5506.65n {vdd} 5507.65n 0)
BRST rst 0 v=max(max(v(rstframe), v(init)), min(v(hold), v(p4frame)))
BRSTB rstb 0 v={vdd} - v(rst)
BPRE pre 0 v=max(max(v(preframe), v(init)), min(v(hold), v(p4frame)))

* Sensor: 150 fF and a 10 ns pulse at the start of P2
* Frames: 41 without input, then one at the full input and the P1 of the next
VPHOTONS photons 0 PWL(0 0 8338.2n 0 8339.2n 10000 8540.4n 10000 8541.4n 0)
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
save v(out) v(in) v(p1) v(p2) v(p3) v(p4) v(rst) v(rstc) v(pre) v(photons) v(mode) i(vsen) i(vdd)

* Run from power-up to the P1 after the full frame
* The last P1 runs from 8541.65 to 8591.20 ns.
tran 0.1n 8597n 0 0.5n
wrdata csa_tran.txt v(out) v(in) v(p1) v(p2) v(p3) v(p4) v(rst) v(rstc) v(pre) v(photons) v(mode) i(vsen) i(vdd)
.endc
.end
