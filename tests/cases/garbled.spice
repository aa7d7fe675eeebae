* Netlist beside the garbled GDS of the ring tests.
.subckt garbled A
.ends garbled
