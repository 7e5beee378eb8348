* Solver pace on the clock edges, shared by the transient benches of the modulator

* The including deck sets period, t_clock (its first rising CLK edge) and
* t_release.
*
* The kit's MOS models are compiled Verilog-A with no voltage limiting, and
* ngspice retries a rejected time step from the last Newton iterate rather
* than from a prediction. A step of a few nanoseconds that lands inside a
* switching edge can then run to thousands of volts and NaN, and every
* shorter retry starts from the NaN until the step is too small. We keep the
* step under about 1 ns from 1 ns before each CLK edge to 39 ns after it,
* which covers the RC-delayed phases at every corner, and near 90 ps for
* 16 ns from the reset release. A sine burst on a capacitor that nothing
* else touches does this through the truncation error control. The switching
* edges set their own shorter steps inside the window.

* breakpoints at both ends of each burst
* The first stops a long quiet step from striding into the burst and the
* edge. The second takes the burst's kink at its end, which would otherwise
* cost a run of rejected steps.
Vpace_edge pace_edge 0 pwl(0 0 40n 0 {period/2} 0) td={t_clock - 1n} r=0
Rpace_edge pace_edge 0 1k
Vpace_reset pace_reset 0 pwl(0 0 {t_release - 2n} 0 {t_release - 1.5n} 1 {t_release - 1n} 0)
Rpace_reset pace_reset 0 1k

* bursts, two whole periods of 50 MHz after each edge
Bpace pace 0 V = 0.01 * (
+ (time - t_clock + 1n - floor((time - t_clock + 1n)/(period/2))*(period/2)) < 40n ?
+ sin(2*pi*50meg*(time - t_clock + 1n - floor((time - t_clock + 1n)/(period/2))*(period/2))) : 0)
+ + 0.01 * (time > t_release - 1n && time < t_release + 15n ? sin(2*pi*375meg*(time - t_release + 1n)) : 0)
Cpace pace 0 1n
