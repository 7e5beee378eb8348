# Serapha make targets; each one drives a Tcl script

BENCH ?= loop
CORNER ?= tt

.PHONY: loop sim test signoff crossings ci clean

# the modulator loop at typical: bitstream mean and power
loop:
	tclsh scripts/sim.tcl loop tt

# one bench at one corner, e.g. make sim BENCH=ota CORNER=slow
sim:
	tclsh scripts/sim.tcl $(BENCH) $(CORNER)

# tests of the project's own measurements
test:
	tclsh tests/all.tcl

# every configuration through signoff, then the open items
signoff:
	tclsh scripts/signoff.tcl

# each block's shortest bench at the crossings of the ranges, outside CI
crossings:
	tclsh scripts/crossings.tcl 2

ci: test signoff

clean:
	rm -rf build
