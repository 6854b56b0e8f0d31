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
