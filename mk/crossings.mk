# CROSSINGS OUTSIDE CI
# dc, trim, p1db, ac, comparator and startup at the skewed and crossed corners of sweeps/crossings.toml;
# the table lands in build/signoff/crossings/spec/table.md.
.PHONY: crossings
crossings: netlists logic layout
	signoff run sweeps/crossings.toml --only spec

# DRIFT OF THE TRIMMED OFFSET OUTSIDE CI
# 24 mismatch samples at tt; the bench steps the temperature itself.
.PHONY: drift
drift: netlists layout
	signoff run sweeps/drift.toml --only spec

# SUBSTRATE COUPLING AT THE CROSSINGS OUTSIDE CI
# sf, 1.08 V, -20 C and fs, 1.32 V, 100 C with passives at bcs, pad and mux
# modes, two at a time; the table lands in build/signoff/substrate_crossings/.
.PHONY: substrate-crossings
substrate-crossings: netlists model
	signoff run sweeps/substrate_crossings.toml --only spec -j 2
