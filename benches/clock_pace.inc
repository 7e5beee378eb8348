* Solver pace on the clock edges, shared by the transient benches of the modulator

* The including deck sets period, t_clock (its first rising CLK edge) and
* t_release.
*
* The kit's MOS models are compiled Verilog-A with no voltage limiting, and
* ngspice retries a rejected time step from the last Newton iterate rather
* than from a prediction. A step of a nanosecond or more that lands inside a
* switching edge can then run to thousands of volts and NaN, and every
* shorter retry starts from the NaN until the step is too small. We keep the
* step short wherever the modulator switches: from 1 ns before each CLK edge
* to 37 ns after it, which covers the RC-delayed phases at every corner, and
* for 16 ns from the reset release. A sine burst on a capacitor that nothing
* else touches does this through the truncation error control, at about
* 0.13 ns for the first 8 ns, 0.35 ns after that and 90 ps after the
* reset release. Each burst starts and ends at a zero crossing, so the
* waveform has no jump.

* breakpoints ahead of each burst
* They stop a long quiet step from striding into the burst and the edge.
Vpace_edge pace_edge 0 pwl(0 0 0.5n 1 1n 0 {period/2} 0) td={t_clock - 2n} r=0
Rpace_edge pace_edge 0 1k
Vpace_reset pace_reset 0 pwl(0 0 {t_release - 2n} 0 {t_release - 1.5n} 1 {t_release - 1n} 0)
Rpace_reset pace_reset 0 1k

* bursts
Bpace pace 0 V = 0.01 * (
+ (time - t_clock + 1n - floor((time - t_clock + 1n)/(period/2))*(period/2)) < 8n ?
+ sin(2*pi*250meg*(time - t_clock + 1n - floor((time - t_clock + 1n)/(period/2))*(period/2))) :
+ (time - t_clock + 1n - floor((time - t_clock + 1n)/(period/2))*(period/2)) < 38n ?
+ sin(2*pi*100meg*(time - t_clock - 7n - floor((time - t_clock + 1n)/(period/2))*(period/2))) : 0)
+ + 0.01 * (time > t_release - 1n && time < t_release + 15n ? sin(2*pi*375meg*(time - t_release + 1n)) : 0)
Cpace pace 0 1n
