* Solver pace on the clock edges, shared by the transient benches of the modulator

* The including deck sets period, t_clock (its first rising CLK edge) and
* t_release.
*
* The kit's MOS models are compiled Verilog-A with no voltage limiting, and
* ngspice retries a rejected time step from the last Newton iterate rather
* than from a prediction. A step of a few nanoseconds that lands inside a
* switching edge can then run to thousands of volts and NaN, and every
* shorter retry starts from the NaN until the step is too small. We keep the
* step short wherever the modulator switches: near 0.13 ns from 1 ns before
* each CLK edge to 7 ns after it, where the CLK input snaps the first gates
* and the comparator decides, and near 0.35 ns on to 37 ns, which covers
* the RC-delayed phases and the comparator's precharge at every corner. The
* step is also near 90 ps for 16 ns from the reset release, and finer still
* from 1 to 4 ns after each rising CLK edge, where the CLK input inverter
* crosses. Two mismatch samples of the loop stopped at that crossing, 2.35 ns
* after a rising edge, with the coarser pace. A sine burst on a capacitor
* that nothing else touches does this through the truncation error control.
* The 100 MHz burst has a partner a quarter period apart on a second
* capacitor, because with the lone sine the steps grew to 0.65 ns at some
* phases of the burst, and one slow loop run stopped when such a step met
* late phase 2 rising.

* breakpoints ahead of, inside and at the end of each burst
* A pulse from 2 ns to 1 ns before the burst brings the step down before
* the burst starts. A lone breakpoint at its start was not enough: the first
* step after it could still stride into the CLK edge, and four mismatch
* samples stopped there. The breakpoints at the change of rate and at the
* end take the kinks of the burst, which would otherwise each cost a run of
* rejected steps.
Vpace_edge pace_edge 0 pwl(0 0 0.5n 1 1n 0 9n 0 39n 0 {period/2} 0) td={t_clock - 2n} r=0
Rpace_edge pace_edge 0 1k
Vpace_rise pace_rise 0 pwl(0 0 3n 0 4.5n 0 6n 0 {period} 0) td={t_clock - 2n} r=0
Rpace_rise pace_rise 0 1k
Vpace_reset pace_reset 0 pwl(0 0 {t_release - 2n} 0 {t_release - 1.5n} 1 {t_release - 1n} 0)
Rpace_reset pace_reset 0 1k

* bursts, two periods of 250 MHz and three of 100 MHz after each edge, and
* one and a half of 500 MHz early after each rising edge
Bpace pace 0 V = 0.01 * (
+ (time - t_clock + 1n - floor((time - t_clock + 1n)/(period/2))*(period/2)) < 8n ?
+ sin(2*pi*250meg*(time - t_clock + 1n - floor((time - t_clock + 1n)/(period/2))*(period/2))) :
+ (time - t_clock + 1n - floor((time - t_clock + 1n)/(period/2))*(period/2)) < 38n ?
+ sin(2*pi*100meg*(time - t_clock - 7n - floor((time - t_clock + 1n)/(period/2))*(period/2))) : 0)
+ + 0.01 * ((time - t_clock - floor((time - t_clock)/period)*period) > 1n &&
+ (time - t_clock - floor((time - t_clock)/period)*period) < 4n ?
+ sin(2*pi*500meg*(time - t_clock - 1n - floor((time - t_clock)/period)*period)) : 0)
+ + 0.01 * (time > t_release - 1n && time < t_release + 15n ? sin(2*pi*375meg*(time - t_release + 1n)) : 0)
Cpace pace 0 1n

* quadrature partner of the 100 MHz burst
* It starts and ends with zero value and slope, so it needs no breakpoints.
Bpace2 pace2 0 V = 0.01 * (
+ (time - t_clock + 1n - floor((time - t_clock + 1n)/(period/2))*(period/2)) > 8n &&
+ (time - t_clock + 1n - floor((time - t_clock + 1n)/(period/2))*(period/2)) < 38n ?
+ 1 - cos(2*pi*100meg*(time - t_clock - 7n - floor((time - t_clock + 1n)/(period/2))*(period/2))) : 0)
Cpace2 pace2 0 1n
