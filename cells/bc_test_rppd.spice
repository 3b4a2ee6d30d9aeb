* bc_test_rppd schematic
.subckt bc_test_rppd A B VSS
XR1 A r1 VSS rppd w=0.5u l=31.97u
XR2 r1 r2 VSS rppd w=0.5u l=31.97u
XR3 r2 r3 VSS rppd w=0.5u l=31.97u
XR4 r3 r4 VSS rppd w=0.5u l=31.97u
XR5 r4 r5 VSS rppd w=0.5u l=31.97u
XR6 r5 r6 VSS rppd w=0.5u l=31.97u
XR7 r6 r7 VSS rppd w=0.5u l=31.97u
XR8 r7 r8 VSS rppd w=0.5u l=31.97u
XR9 r8 r9 VSS rppd w=0.5u l=31.97u
XR10 r9 B VSS rppd w=0.5u l=31.97u
.ends bc_test_rppd
