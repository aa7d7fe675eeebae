* Netlist beside the garbled layout of the ring tests.
.subckt garbled_layout A
.ends garbled_layout
