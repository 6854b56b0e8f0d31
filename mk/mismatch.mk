# LONGER MISMATCH RUN OUTSIDE CI
# The offset bench over 30 samples at each corner in each output mode, drawn
# with another seed than CI's, summarised in build/mismatch/summary.md and
# build/mismatch_mux/summary.md (doc/mismatch.rst).
.PHONY: mismatch mismatch-pad mismatch-mux
mismatch: mismatch-pad mismatch-mux

mismatch-pad: netlists logic layout
	signoff sim signoff/proberail.toml offset --samples 30 --seed 2 --out build/mismatch
	tclsh scripts/mismatch_summary.tcl build/mismatch/spec/offset > build/mismatch/summary.md.part
	mv build/mismatch/summary.md.part build/mismatch/summary.md
	cat build/mismatch/summary.md

mismatch-mux: netlists logic layout
	signoff sim signoff/proberail.toml offset --samples 30 --seed 2 --at mux=1 --out build/mismatch_mux
	tclsh scripts/mismatch_summary.tcl build/mismatch_mux/spec/offset > build/mismatch_mux/summary.md.part
	mv build/mismatch_mux/summary.md.part build/mismatch_mux/summary.md
	cat build/mismatch_mux/summary.md
