.. written by topsram8/strobe.py (make strobe), do not edit

Strobe delay and the critical column
====================================

The strobe delay line has four current-starved stages whose nMOS legs follow a thermometer
decode of TRIM, so each code removes one leg and lengthens the delay by a fixed share.
The figures below come from the slice with column 15 as its drawn extraction (row 15
storing a 0) and the rest of the periphery as schematic, from `make strobe` (Gear,
reltol 1e-4, 9502 CPU seconds over 20 slice runs).
Trim conditions are 1 V and 40 ns, and each corner's own supply is run at
10 ns and 25 C. Delays are RCK rising to STROBE rising at half the supply.

Strobe delay per code, ns
-------------------------

======  ====  ==  ====  ====  ====  ====  ====  ====  ====  ====
corner  V     C   0     1     2     3     4     5     6     7   
======  ====  ==  ====  ====  ====  ====  ====  ====  ====  ====
tt      1     0   1.04  1.17  1.30  1.46  1.63  1.83  2.05  2.30
tt      1     25  1.07  1.19  1.34  1.51  1.69  1.90  2.14  2.40
tt      1     85  1.12  1.26  1.43  1.61  1.82  2.06  2.33  2.63
tt      1.2   25  0.72  0.81  0.91  1.03  1.16  1.31  1.48  1.67
ss      1     0   1.29  1.44  1.61  1.80  2.00  2.23  2.49  2.78
ss      1     25  1.32  1.48  1.66  1.86  2.09  2.33  2.61  2.93
ss      1     85  1.39  1.57  1.78  2.01  2.27  2.56  2.88  3.25
ss      1.08  25  1.08  1.21  1.37  1.54  1.73  1.94  2.18  2.45
ff      1     0   0.84  0.94  1.06  1.18  1.33  1.49  1.68  1.89
ff      1     25  0.86  0.97  1.09  1.22  1.37  1.54  1.74  1.97
ff      1     85  0.90  1.02  1.15  1.29  1.47  1.67  1.89  2.15
ff      1.32  25  0.52  0.58  0.65  0.73  0.84  0.96  1.09  1.24
sf      1     0   1.04  1.16  1.30  1.46  1.64  1.84  2.06  2.31
sf      1     25  1.06  1.19  1.34  1.51  1.70  1.91  2.15  2.42
sf      1     85  1.11  1.25  1.41  1.60  1.81  2.05  2.32  2.61
sf      1.08  25  0.89  1.00  1.12  1.26  1.42  1.61  1.81  2.04
fs      1     0   1.06  1.17  1.31  1.47  1.64  1.82  2.04  2.29
fs      1     25  1.08  1.21  1.35  1.52  1.70  1.91  2.14  2.40
fs      1     85  1.14  1.28  1.45  1.64  1.85  2.08  2.35  2.66
fs      1.08  25  0.91  1.02  1.14  1.29  1.45  1.62  1.83  2.06
======  ====  ==  ====  ====  ====  ====  ====  ====  ====  ====

Step ratios
-----------

======  ====  ==  =====  =====  =====  =====  =====  =====  =====
corner  V     C   1/0    2/1    3/2    4/3    5/4    6/5    7/6  
======  ====  ==  =====  =====  =====  =====  =====  =====  =====
tt      1     0   1.116  1.119  1.121  1.116  1.119  1.122  1.121
tt      1     25  1.121  1.124  1.122  1.123  1.122  1.124  1.124
tt      1     85  1.131  1.130  1.128  1.131  1.131  1.130  1.129
tt      1.2   25  1.122  1.127  1.125  1.129  1.129  1.129  1.129
ss      1     0   1.113  1.116  1.117  1.116  1.115  1.115  1.118
ss      1     25  1.117  1.122  1.123  1.121  1.119  1.120  1.121
ss      1     85  1.131  1.131  1.132  1.129  1.127  1.127  1.127
ss      1.08  25  1.122  1.126  1.126  1.124  1.121  1.126  1.123
ff      1     0   1.119  1.120  1.120  1.122  1.122  1.125  1.127
ff      1     25  1.123  1.123  1.122  1.126  1.126  1.128  1.127
ff      1     85  1.127  1.126  1.128  1.136  1.137  1.135  1.138
ff      1.32  25  1.122  1.125  1.125  1.140  1.142  1.139  1.139
sf      1     0   1.119  1.122  1.120  1.123  1.121  1.122  1.122
sf      1     25  1.124  1.125  1.124  1.127  1.123  1.127  1.125
sf      1     85  1.132  1.129  1.129  1.133  1.132  1.132  1.128
sf      1.08  25  1.126  1.124  1.126  1.128  1.129  1.127  1.125
fs      1     0   1.113  1.115  1.121  1.115  1.114  1.120  1.121
fs      1     25  1.117  1.122  1.123  1.119  1.120  1.122  1.123
fs      1     85  1.127  1.130  1.129  1.128  1.128  1.131  1.128
fs      1.08  25  1.123  1.123  1.124  1.124  1.123  1.126  1.125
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
tt      0   0.484   0.67  1.30  0.33   5.4      1.43       4     5        
tt      25  0.488   0.67  1.28  0.22   5.4      1.40       3     4        
tt      85  0.499   0.64  1.24  0.37   5.4      1.35       3     4        
ss      0   0.482   0.89  1.74  0.49   6.1      1.94       5     6        
ss      25  0.485   0.88  1.70  0.63   6.1      1.88       5     6        
ss      85  0.493   0.86  1.66  0.35   6.1      1.84       3     4        
ff      0   0.486   0.50  0.97  0.21   4.8      1.05       3     4        
ff      25  0.491   0.49  0.96  0.26   4.8      1.04       3     4        
ff      85  0.505   0.49  0.94  0.20   4.8      1.02       2     3        
sf      0   0.522   0.65  1.32  0.32   5.7      1.46       4     5        
sf      25  0.526   0.64  1.30  0.40   5.7      1.44       4     5        
sf      85  0.538   0.63  1.26  0.34   5.7      1.39       3     4        
fs      0   0.446   0.69  1.27  0.36   5.1      1.38       4     5        
fs      25  0.449   0.68  1.27  0.25   5.1      1.37       3     4        
fs      85  0.459   0.67  1.23  0.22   5.1      1.34       2     3        
======  ==  ======  ====  ====  =====  =======  =========  ====  =========

The lowest passing code at each corner's own supply is tt 1.2 V code 2, ss 1.08 V code 4, ff 1.32 V code 2, sf 1.08 V code 3, fs 1.08 V code 3.
