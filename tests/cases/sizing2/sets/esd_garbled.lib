* diode cards with faults, one in each
.MODEL diodevdd_mod D (tnom = 27 level = 1 is=4.911e-019 rs=28x9.6 n=1.04 ikf=10m )
.MODEL diodevss_mod D tnom = 27 level = 1 is=9.017E-019 rs=200 n=1.03
.MODEL dsub_mod D (tnom = 27 is = 1.7E-016 rs = = 4.759 n = 1 )
.MODEL dtwice_mod D (is=1e-18 rs=200 n=1.03 )
.MODEL dtwice_mod D (is=1e-18 rs=200 n=1.03 )
.MODEL dnors_mod D (is=1e-18 n=1.03 )
