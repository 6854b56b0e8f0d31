# CROSSINGS OUTSIDE CI
# dc, trim and p1db at the skewed and crossed corners of sweeps/crossings.toml;
# the table lands in build/signoff/crossings/spec/table.md.
.PHONY: crossings
crossings: netlists
	signoff run sweeps/crossings.toml --only spec
