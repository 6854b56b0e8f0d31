# DATASHEET CURVES
# The PNGs in doc/datasheet are committed; this writes them again from the
# data files of the last whole sign-off run in build/signoff/proberail.
.PHONY: datasheet-png
datasheet-png:
	tclsh scripts/datasheet_plots.tcl build/signoff/proberail doc/datasheet
