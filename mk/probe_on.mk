# MUX MODE WITH THE PROBE LEFT ON, OUTSIDE CI
# Level, gain and supply current of the wrong state for the datasheet, at the
# three corners and both skew crossings; the table lands in build/probe_on.
.PHONY: probe-on
probe-on: netlists layout
	signoff sim sweeps/probe_on.toml probe_on --at mux=1 -j 2 --out build/probe_on
