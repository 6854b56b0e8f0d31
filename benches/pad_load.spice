* test pad and mux input on one output
.subckt pad_load VDD PAD VSS
xesdp VDD PAD VSS diodevdd_2kv
xesdn VDD PAD VSS diodevss_2kv
cpad PAD VSS 80f
cmux PAD VSS 30f
rload PAD VSS 50
.ends pad_load
