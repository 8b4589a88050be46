.. written by topsram8/strobe.py (make strobe), do not edit

Strobe delay and the critical column
====================================

The strobe delay line has four current-starved stages whose nMOS legs follow a thermometer
decode of TRIM, so each code removes one leg and lengthens the delay by a fixed share.
The figures below come from the schematic, on the slice (column 15, row 15 storing a 0),
from `make strobe` (Gear, reltol 1e-3, 2759 CPU seconds over 20 slice runs).
Trim conditions are 1 V and 40 ns, and each corner's own supply is run at
10 ns and 25 C. Delays are RCK rising to STROBE rising at half the supply.

Strobe delay per code, ns
-------------------------

======  ====  ==  ====  ====  ====  ====  ====  ====  ====  ====
corner  V     C   0     1     2     3     4     5     6     7   
======  ====  ==  ====  ====  ====  ====  ====  ====  ====  ====
tt      1     0   0.86  0.95  1.06  1.20  1.34  1.50  1.69  1.91
tt      1     25  0.87  0.97  1.09  1.22  1.37  1.55  1.74  1.97
tt      1     85  0.90  1.02  1.15  1.30  1.47  1.67  1.89  2.15
tt      1.2   25  0.58  0.65  0.73  0.82  0.93  1.06  1.19  1.35
ss      1     0   1.08  1.20  1.34  1.49  1.65  1.85  2.06  2.31
ss      1     25  1.09  1.22  1.36  1.53  1.71  1.93  2.17  2.43
ss      1     85  1.13  1.27  1.44  1.63  1.84  2.09  2.35  2.67
ss      1.08  25  0.89  1.00  1.12  1.26  1.40  1.58  1.77  2.01
ff      1     0   0.68  0.76  0.85  0.96  1.07  1.21  1.37  1.55
ff      1     25  0.69  0.78  0.88  0.98  1.10  1.25  1.41  1.60
ff      1     85  0.72  0.81  0.91  1.04  1.18  1.35  1.53  1.77
ff      1.32  25  0.41  0.47  0.52  0.59  0.66  0.76  0.86  1.00
sf      1     0   0.84  0.94  1.05  1.18  1.33  1.50  1.71  1.91
sf      1     25  0.86  0.96  1.07  1.22  1.37  1.55  1.75  1.97
sf      1     85  0.88  1.00  1.12  1.27  1.46  1.65  1.88  2.15
sf      1.08  25  0.71  0.79  0.89  1.01  1.13  1.29  1.45  1.66
fs      1     0   0.88  0.98  1.09  1.23  1.36  1.52  1.70  1.91
fs      1     25  0.89  1.00  1.11  1.26  1.40  1.57  1.76  1.99
fs      1     85  0.92  1.04  1.17  1.32  1.50  1.69  1.91  2.16
fs      1.08  25  0.74  0.84  0.94  1.05  1.18  1.33  1.49  1.70
======  ====  ==  ====  ====  ====  ====  ====  ====  ====  ====

Step ratios
-----------

======  ====  ==  =====  =====  =====  =====  =====  =====  =====
corner  V     C   1/0    2/1    3/2    4/3    5/4    6/5    7/6  
======  ====  ==  =====  =====  =====  =====  =====  =====  =====
tt      1     0   1.105  1.117  1.126  1.119  1.125  1.126  1.127
tt      1     25  1.112  1.119  1.122  1.122  1.128  1.122  1.135
tt      1     85  1.129  1.126  1.136  1.133  1.136  1.127  1.138
tt      1.2   25  1.125  1.126  1.123  1.130  1.139  1.124  1.132
ss      1     0   1.108  1.118  1.118  1.105  1.120  1.116  1.117
ss      1     25  1.119  1.115  1.123  1.114  1.128  1.126  1.123
ss      1     85  1.126  1.133  1.128  1.132  1.132  1.129  1.135
ss      1.08  25  1.127  1.121  1.122  1.113  1.132  1.120  1.137
ff      1     0   1.115  1.118  1.128  1.114  1.129  1.129  1.133
ff      1     25  1.123  1.130  1.121  1.118  1.140  1.129  1.131
ff      1     85  1.135  1.121  1.139  1.133  1.150  1.131  1.156
ff      1.32  25  1.127  1.118  1.127  1.134  1.137  1.141  1.157
sf      1     0   1.115  1.112  1.133  1.121  1.133  1.134  1.119
sf      1     25  1.127  1.114  1.136  1.121  1.131  1.131  1.128
sf      1     85  1.134  1.124  1.133  1.145  1.135  1.138  1.140
sf      1.08  25  1.117  1.127  1.127  1.123  1.138  1.127  1.140
fs      1     0   1.113  1.120  1.123  1.111  1.116  1.116  1.123
fs      1     25  1.120  1.116  1.133  1.112  1.122  1.118  1.132
fs      1     85  1.136  1.129  1.128  1.129  1.132  1.127  1.134
fs      1.08  25  1.123  1.126  1.113  1.128  1.121  1.122  1.140
======  ====  ==  =====  =====  =====  =====  =====  =====  =====

Critical RBL trip time and lowest passing code
----------------------------------------------

The trip time runs from RCK to the RBL of column 15 crossing the sense stage's trip point.
The lowest passing code is the lowest from which every read of the 0 returns 0.
Setup is its strobe delay less the trip time, and it is added to the slow cell's trip time.
The slow cell has its read current 3 sigma low, with sigma from 200 separate read
stacks (mismatch models, seed 11, 1 V, 25 C, drain at VDD).

======  ==  ======  ====  ====  =====  =======  =========  ====  =========
corner  C   trip V  RWL   trip  setup  sigma %  slow trip  code  slow code
======  ==  ======  ====  ====  =====  =======  =========  ====  =========
tt      0   0.484   0.69  1.12  0.22   5.4      1.20       4     5        
tt      25  0.488   0.68  1.10  0.12   5.4      1.18       3     4        
tt      85  0.499   0.66  1.06  0.08   5.4      1.14       2     3        
ss      0   0.482   0.91  1.49  0.36   6.1      1.62       5     6        
ss      25  0.485   0.90  1.47  0.24   6.1      1.59       4     5        
ss      85  0.493   0.88  1.43  0.20   6.1      1.55       3     4        
ff      0   0.486   0.51  0.84  0.13   4.8      0.89       3     4        
ff      25  0.491   0.51  0.83  0.16   4.8      0.88       3     4        
ff      85  0.505   0.50  0.82  0.10   4.8      0.87       2     3        
sf      0   0.522   0.67  1.12  0.20   5.7      1.22       4     5        
sf      25  0.526   0.67  1.11  0.26   5.7      1.20       4     5        
sf      85  0.538   0.64  1.07  0.20   5.7      1.16       3     4        
fs      0   0.446   0.70  1.10  0.13   5.1      1.17       3     4        
fs      25  0.449   0.69  1.09  0.17   5.1      1.17       3     4        
fs      85  0.459   0.68  1.07  0.11   5.1      1.14       2     3        
======  ==  ======  ====  ====  =====  =======  =========  ====  =========

The lowest passing code at each corner's own supply is tt 1.2 V code 2, ss 1.08 V code 4, ff 1.32 V code 2, sf 1.08 V code 3, fs 1.08 V code 2.
