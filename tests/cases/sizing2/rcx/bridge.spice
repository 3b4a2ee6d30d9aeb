* bc_pad_clamp by hand, the drain behind an unbalanced bridge
.subckt bc_pad_clamp PAD TRIG VSS
X0 PAD__t0 TRIG VSS__t0 VSS__t1 sg13_lv_nmos w=10u l=0.13u
Rw0 PAD PAD__b 1
Rw1 PAD PAD__c 2
Rw2 PAD__b PAD__t0 3
Rw3 PAD__c PAD__t0 4
Rw4 PAD__b PAD__c 5
Rw5 VSS VSS__t0 1
Rw6 VSS VSS__t1 1
.ends bc_pad_clamp
