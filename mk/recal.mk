# RE-CALIBRATION AND OVERRIDE OUTSIDE CI
# The recal bench at tt, ss_cold and ff_hot and 3 mismatch samples at tt, two
# at a time; the table lands in build/signoff/recal/spec/table.md.
.PHONY: recal
recal: netlists logic layout
	signoff run sweeps/recal.toml --only spec -j 2
