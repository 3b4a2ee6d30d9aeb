* bc_guard_ring schematic
.subckt bc_guard_ring VDD VSS
.ends bc_guard_ring
