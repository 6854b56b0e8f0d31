* test pad and mux input on one output
* Pad mode (mux=0) has the 50 ohm probe attached. In mux mode (mux=1) the pad
* is open, the chip's analog mux alone reads the output, and the IP's own
* termination is switched in by MUX.
.param mux=0

.subckt pad_load VDD PAD VSS
xesdp VDD PAD VSS diodevdd_2kv
xesdn VDD PAD VSS diodevss_2kv
cpad PAD VSS 80f
cmux PAD VSS 30f
rload PAD VSS {mux > 0.5 ? 1meg : 50}
.ends pad_load
