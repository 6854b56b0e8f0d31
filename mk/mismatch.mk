# LONGER MISMATCH RUN OUTSIDE CI
# The offset bench over 30 samples at each corner, drawn with another seed
# than CI's (seeds 20001 to 20030). One run holds both output modes, since the
# bench's mux-mode rows run at the same samples; the summary in
# build/mismatch/summary.md has a line for each corner and mode
# (doc/mismatch.rst).
.PHONY: mismatch
mismatch: netlists logic layout model
	signoff sim signoff/proberail.toml offset --samples 30 --seed 2 --out build/mismatch
	tclsh scripts/mismatch_summary.tcl build/mismatch/spec/offset > build/mismatch/summary.md.part
	mv build/mismatch/summary.md.part build/mismatch/summary.md
	cat build/mismatch/summary.md
