# RE-CALIBRATION AND OVERRIDE OUTSIDE CI
# The recal bench at tt, ss_cold and ff_hot and 3 mismatch samples at tt, two
# at a time; the table lands in build/signoff/recal/spec/table.md.
.PHONY: recal
recal: netlists logic layout
	signoff run sweeps/recal.toml --only spec -j 2

# TAP BOUNCE DURING THE RE-CALIBRATION
# The recal bench at ff_hot without mismatch: the rows' two tap cases beside
# the quiet tap, two at a time; the table lands in build/signoff/recal_tap/.
.PHONY: recal-tap
recal-tap: netlists logic layout
	signoff sim sweeps/recal.toml recal --corner ff_hot --samples 0 -j 2 --out build/signoff/recal_tap
