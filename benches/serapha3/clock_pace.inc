* Solver pace on the clock edges of Serapha3's 300 kHz clock

* The including deck sets period (the CLK period), t_clock (its first rising
* CLK edge) and t_release.
*
* This follows benches/clock_pace.inc, whose comments give the reasons for
* each burst. Every phase line, the strobe, the register load and the
* comparator move after a rising CLK edge, so only those carry the long pace.
* The ring's next phase rises only after the last one has fallen and its own
* RC delay has passed, 25 ns after the edge at typical and later at slow, so
* the 100 MHz burst runs on to 67 ns. A falling edge moves only the flip-flops' master latches and
* gets the short 250 MHz burst alone.

* breakpoints ahead of, inside and at the end of each burst
Vpace_edge pace_edge 0 pwl(0 0 0.5n 1 1n 0 9n 0 {period/2} 0) td={t_clock - 2n} r=0
Rpace_edge pace_edge 0 1k
Vpace_rise pace_rise 0 pwl(0 0 3n 0 4.5n 0 6n 0 69n 0 {period} 0) td={t_clock - 2n} r=0
Rpace_rise pace_rise 0 1k
Vpace_reset pace_reset 0 pwl(0 0 {t_release - 2n} 0 {t_release - 1.5n} 1 {t_release - 1n} 0)
Rpace_reset pace_reset 0 1k

* bursts, two periods of 250 MHz after each edge, six periods of 100 MHz and
* one and a half of 500 MHz early after each rising edge
Bpace pace 0 V = 0.01 * (
+ (time - t_clock + 1n - floor((time - t_clock + 1n)/(period/2))*(period/2)) < 8n ?
+ sin(2*pi*250meg*(time - t_clock + 1n - floor((time - t_clock + 1n)/(period/2))*(period/2))) : 0)
+ + 0.01 * ((time - t_clock + 1n - floor((time - t_clock + 1n)/period)*period) > 8n &&
+ (time - t_clock + 1n - floor((time - t_clock + 1n)/period)*period) < 68n ?
+ sin(2*pi*100meg*(time - t_clock - 7n - floor((time - t_clock + 1n)/period)*period)) : 0)
+ + 0.01 * ((time - t_clock - floor((time - t_clock)/period)*period) > 1n &&
+ (time - t_clock - floor((time - t_clock)/period)*period) < 4n ?
+ sin(2*pi*500meg*(time - t_clock - 1n - floor((time - t_clock)/period)*period)) : 0)
+ + 0.01 * (time > t_release - 1n && time < t_release + 15n ? sin(2*pi*375meg*(time - t_release + 1n)) : 0)
Cpace pace 0 1n

* quadrature partner of the 100 MHz burst
Bpace2 pace2 0 V = 0.01 * (
+ (time - t_clock + 1n - floor((time - t_clock + 1n)/period)*period) > 8n &&
+ (time - t_clock + 1n - floor((time - t_clock + 1n)/period)*period) < 68n ?
+ 1 - cos(2*pi*100meg*(time - t_clock - 7n - floor((time - t_clock + 1n)/period)*period)) : 0)
Cpace2 pace2 0 1n
