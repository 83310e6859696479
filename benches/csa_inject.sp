CSA injection steps against the sensor model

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

* Frames
* Frame k starts at 49 + 202.2 k ns.
*   0  settling frame, 1300 photons
*   1  1250 photons
*   2  1450 photons
*   3  1.2 V step on the 500 fF capacitor
*   4  1450 photons
*   5  1250 photons
*   6  empty
*   7  132 photons
*   8  1.2 V step on the 50 fF capacitor
*   9  147 photons
* Each step meets sensor frames at counts 5% or more below and above its drawn charge of 139.4 or
* 1379 photons, which holds in mode 3 only. Near 1380 photons the CDS moves by about 2 mV with the
* frame before it and drifts by about 2 mV a frame over the first frames, and 1 mV there is about
* 19 photons. The sensor frames therefore sit symmetrically in time about each step, after frames
* of a similar size, which the settling frame and frame 6 provide.

* Sensor: 150 fF and a 10 ns pulse at the start of P2
VPHOTONS photons 0 PWL(0 1300 250.2n 1300 251.2n 1250 452.4n 1250 453.4n 1450 654.6n 1450 655.6n 0 856.8n 0 857.8n 1450 1059.0n 1450 1060.0n 1250 1261.2n 1250 1262.2n 0 1463.4n 0 1464.4n 132 1665.6n 132 1666.6n 0 1867.8n 0 1868.8n 147)
VWINDOW window 0 PULSE(0 1 {start + quarter} 0.1n 0.1n 9.9n {frame})
CSEN in 0 150f
BSEN 0 sensor i=v(photons) * {photon_charge} / 10n * v(window)
VSEN sensor in 0

* Injection
* An enable rises with RST in the P4 before its step, so that the reset absorbs the charge that the
* parked top plate brings from VDD. It falls with RST in the step's own P4, and INJ returns to 0 V
* 4 ns later, after the capacitor is parked again, so that IN sees only the switches' charge.
VINJ inj 0 PWL(0 0 706.15n 0 706.65n 1.2 815.05n 1.2 815.55n 0 1717.15n 0 1717.65n 1.2 1826.05n 1.2 1826.55n 0)
VEN500 en500 0 PWL(0 0 608.85n 0 609.35n {vdd} 811.05n {vdd} 811.55n 0)
VEN50 en50 0 PWL(0 0 1619.85n 0 1620.35n {vdd} 1822.05n {vdd} 1822.55n 0)

* Amplifier and its load
XDUT in out m0 m1 rst rstb rstc pre inj en50 en500 ibias vdd 0 csa
CLOAD out 0 200f

.control
set num_threads=1
save v(out) v(in) v(p1) v(p2) v(p3) v(p4) v(rst) v(rstc) v(pre) v(photons) v(mode) i(vsen) i(vdd) v(inj) v(en50) v(en500)
* Cap the time step at 1 ns, as the transfer bench does
tran 0.1n 2070.2n 0 1n

* Write the waveform for the measure code
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata csa_tran.txt v(out) v(in) v(p1) v(p2) v(p3) v(p4) v(rst) v(rstc) v(pre) v(photons) v(mode) i(vsen) i(vdd) v(inj) v(en50) v(en500)

* Read the CDS of every measured frame with meas
* P1 runs from 0.25 to 49.8 ns after the frame starts and P3 from 101.35 to 150.9 ns, each between
* its half-level crossings. The sensor charge is integrated over the quarter of P2.
meas tran f1_p1 avg v(out) from=251.45n to=301.0n
meas tran f1_p3 avg v(out) from=352.55n to=402.1n
meas tran f1_charge integ i(vsen) from=301.75n to=352.3n
meas tran f2_p1 avg v(out) from=453.65n to=503.2n
meas tran f2_p3 avg v(out) from=554.75n to=604.3n
meas tran f2_charge integ i(vsen) from=503.95n to=554.5n
meas tran f3_p1 avg v(out) from=655.85n to=705.4n
meas tran f3_p3 avg v(out) from=756.95n to=806.5n
meas tran f4_p1 avg v(out) from=858.05n to=907.6n
meas tran f4_p3 avg v(out) from=959.15n to=1008.7n
meas tran f4_charge integ i(vsen) from=908.35n to=958.9n
meas tran f5_p1 avg v(out) from=1060.25n to=1109.8n
meas tran f5_p3 avg v(out) from=1161.35n to=1210.9n
meas tran f5_charge integ i(vsen) from=1110.55n to=1161.1n
meas tran f7_p1 avg v(out) from=1464.65n to=1514.2n
meas tran f7_p3 avg v(out) from=1565.75n to=1615.3n
meas tran f7_charge integ i(vsen) from=1514.95n to=1565.5n
meas tran f8_p1 avg v(out) from=1666.85n to=1716.4n
meas tran f8_p3 avg v(out) from=1767.95n to=1817.5n
meas tran f9_p1 avg v(out) from=1869.05n to=1918.6n
meas tran f9_p3 avg v(out) from=1970.15n to=2019.7n
meas tran f9_charge integ i(vsen) from=1919.35n to=1969.9n

* Interpolate the sensor transfer at each step's CDS
* The 500 fF step reads the mean of the two frames at each count, which cancels a steady drift.
let low500 = ((f1_p1 - f1_p3) + (f5_p1 - f5_p3)) / 2
let high500 = ((f2_p1 - f2_p3) + (f4_p1 - f4_p3)) / 2
let low500_charge = (abs(f1_charge) + abs(f5_charge)) / 2
let high500_charge = (abs(f2_charge) + abs(f4_charge)) / 2
let step500 = f3_p1 - f3_p3
let charge500 = low500_charge + (step500 - low500) * (high500_charge - low500_charge) / (high500 - low500)
let step50 = f8_p1 - f8_p3
let charge50 = abs(f7_charge) + (step50 - (f7_p1 - f7_p3)) * (abs(f9_charge) - abs(f7_charge)) / ((f9_p1 - f9_p3) - (f7_p1 - f7_p3))

* Compare with the capacitance that ngspice gives each capacitor
let drawn500 = @c.xdut.xc500.c1[capacitance] * 1.2
let drawn50 = @c.xdut.xc50.c1[capacitance] * 1.2
let meas_err500_pct = (charge500 / drawn500 - 1) * 100
let meas_err50_pct = (charge50 / drawn50 - 1) * 100
echo "meas_err500_pct = $&meas_err500_pct"
echo "meas_err50_pct = $&meas_err50_pct"
.endc
.end
