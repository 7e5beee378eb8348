* Solver pace on the clock edges of Serapha3

* The including deck sets period (the CLK period, a third of a sample),
* t_clock (its first rising CLK edge) and t_release.
*
* The step is held short where the modulator switches, for the reasons given
* in Serapha's pace (benches/clock_pace.inc). Every rising CLK edge moves the
* ring and starts a phase, so it gets Serapha's whole pace: about 0.13 ns
* from 1 ns before the edge to 7 ns after it, finer from 1 to 4 ns where the
* CLK input inverters cross, and about 0.35 ns on to 67 ns for the
* RC-delayed phases, the strobe and the comparator's precharge. A phase
* rises only after the last one has fallen and its own RC delay has passed,
* about 25 ns after the edge at tt and later at slow, where a start-up run
* stopped 33 ns after a rising edge with the burst ending at 37 ns. A falling
* edge switches only the flip-flops' clock inverters and master latches, so
* it gets the first 8 ns alone, with the finer burst from 1 to 4 ns where
* those inverters cross: a fast loop run stopped there, 3.3 ns after a
* falling edge at 1.10 ms, without it.

* breakpoints ahead of, inside and at the end of each burst
Vpace_rise pace_rise 0 pwl(0 0 0.5n 1 1n 0 3n 0 4.5n 0 6n 0 9n 0 69n 0 {period} 0) td={t_clock - 2n} r=0
Rpace_rise pace_rise 0 1k
Vpace_fall pace_fall 0 pwl(0 0 0.5n 1 1n 0 3n 0 4.5n 0 6n 0 9n 0 {period} 0) td={t_clock + period/2 - 2n} r=0
Rpace_fall pace_fall 0 1k
Vpace_reset pace_reset 0 pwl(0 0 {t_release - 2n} 0 {t_release - 1.5n} 1 {t_release - 1n} 0)
Rpace_reset pace_reset 0 1k

* bursts
* Two periods of 250 MHz and one and a half of 500 MHz after every edge,
* six of 100 MHz after each rising edge, and 375 MHz around the release.
Bpace pace 0 V = 0.01 * (
+ (time - t_clock + 1n - floor((time - t_clock + 1n)/(period/2))*(period/2)) < 8n ?
+ sin(2*pi*250meg*(time - t_clock + 1n - floor((time - t_clock + 1n)/(period/2))*(period/2))) :
+ (time - t_clock + 1n - floor((time - t_clock + 1n)/period)*period) < 68n ?
+ sin(2*pi*100meg*(time - t_clock - 7n - floor((time - t_clock + 1n)/period)*period)) : 0)
+ + 0.01 * ((time - t_clock - floor((time - t_clock)/(period/2))*(period/2)) > 1n &&
+ (time - t_clock - floor((time - t_clock)/(period/2))*(period/2)) < 4n ?
+ sin(2*pi*500meg*(time - t_clock - 1n - floor((time - t_clock)/(period/2))*(period/2))) : 0)
+ + 0.01 * (time > t_release - 1n && time < t_release + 15n ? sin(2*pi*375meg*(time - t_release + 1n)) : 0)
Cpace pace 0 1n

* quadrature partner of the 100 MHz burst
Bpace2 pace2 0 V = 0.01 * (
+ (time - t_clock + 1n - floor((time - t_clock + 1n)/period)*period) > 8n &&
+ (time - t_clock + 1n - floor((time - t_clock + 1n)/period)*period) < 68n ?
+ 1 - cos(2*pi*100meg*(time - t_clock - 7n - floor((time - t_clock + 1n)/period)*period)) : 0)
Cpace2 pace2 0 1n
