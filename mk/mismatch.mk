# LONGER MISMATCH RUN OUTSIDE CI
# The offset bench over 30 samples at each corner, drawn with another seed than
# CI's 10, summarised in build/mismatch/summary.md (doc/mismatch.rst).
.PHONY: mismatch
mismatch: netlists logic layout
	signoff sim signoff/proberail.toml offset --samples 30 --seed 2 --out build/mismatch
	tclsh scripts/mismatch_summary.tcl build/mismatch/spec/offset > build/mismatch/summary.md.part
	mv build/mismatch/summary.md.part build/mismatch/summary.md
	cat build/mismatch/summary.md
