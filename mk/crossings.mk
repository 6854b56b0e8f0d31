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

# LEVEL WINDOW AT THE SKEW CROSSINGS
# The dc bench over 30 mismatch samples at sf, 1.08 V, -20 C and at fs,
# 1.32 V, 100 C with the passives at bcs; the rows of the mux mode carry
# their own mode, so one run holds both. The table lands in build/level_window.
.PHONY: level-window
level-window: netlists layout
	signoff sim sweeps/crossings.toml dc --corner sf_cold,fs_hot_rbcs --samples 30 -j 2 --out build/level_window

# SUBSTRATE COUPLING AT THE CROSSINGS OUTSIDE CI
# sf, 1.08 V, -20 C and fs, 1.32 V, 100 C with passives at bcs, pad and mux
# modes, two at a time; the table lands in build/signoff/substrate_crossings/.
.PHONY: substrate-crossings
substrate-crossings: netlists model
	signoff run sweeps/substrate_crossings.toml --only spec -j 2
