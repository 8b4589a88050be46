.. written by topsram8/strobe.py (make strobe), do not edit

Strobe delay and the critical column
====================================

The strobe delay line has four current-starved stages whose nMOS legs follow a thermometer
decode of TRIM, so each code removes one leg and lengthens the delay by a fixed share.
The figures below come from the slice with column 15 as its drawn extraction (row 15
storing a 0) and the rest of the periphery as schematic, from `make strobe` (Gear,
reltol 1e-4, 5666 CPU seconds over 20 slice runs).
Trim conditions are 1 V and 40 ns, and each corner's own supply is run at
10 ns and 25 C. Delays are RCK rising to STROBE rising at half the supply.

Strobe delay per code, ns
-------------------------

======  ====  ==  ====  ====  ====  ====  ====  ====  ====  ====
corner  V     C   0     1     2     3     4     5     6     7   
======  ====  ==  ====  ====  ====  ====  ====  ====  ====  ====
tt      1     0   1.07  1.19  1.33  1.49  1.66  1.86  2.08  2.33
tt      1     25  1.09  1.22  1.37  1.54  1.72  1.93  2.17  2.44
tt      1     85  1.14  1.29  1.45  1.64  1.85  2.09  2.36  2.67
tt      1.2   25  0.73  0.83  0.93  1.04  1.18  1.33  1.50  1.69
ss      1     0   1.32  1.47  1.64  1.83  2.04  2.28  2.54  2.84
ss      1     25  1.35  1.51  1.69  1.90  2.13  2.38  2.66  2.98
ss      1     85  1.42  1.60  1.81  2.05  2.31  2.60  2.93  3.30
ss      1.08  25  1.11  1.24  1.39  1.57  1.76  1.98  2.22  2.49
ff      1     0   0.86  0.96  1.08  1.20  1.35  1.51  1.70  1.91
ff      1     25  0.88  0.98  1.10  1.24  1.39  1.57  1.77  1.99
ff      1     85  0.92  1.03  1.16  1.31  1.49  1.69  1.92  2.18
ff      1.32  25  0.53  0.59  0.66  0.75  0.85  0.97  1.10  1.26
sf      1     0   1.06  1.19  1.33  1.49  1.67  1.87  2.10  2.35
sf      1     25  1.08  1.21  1.36  1.53  1.72  1.94  2.18  2.45
sf      1     85  1.13  1.28  1.44  1.62  1.84  2.08  2.35  2.66
sf      1.08  25  0.90  1.02  1.14  1.28  1.45  1.64  1.84  2.07
fs      1     0   1.08  1.20  1.34  1.50  1.66  1.86  2.08  2.33
fs      1     25  1.10  1.23  1.38  1.55  1.73  1.94  2.17  2.44
fs      1     85  1.16  1.31  1.47  1.66  1.88  2.11  2.38  2.70
fs      1.08  25  0.93  1.04  1.16  1.31  1.47  1.65  1.86  2.08
======  ====  ==  ====  ====  ====  ====  ====  ====  ====  ====

Step ratios
-----------

======  ====  ==  =====  =====  =====  =====  =====  =====  =====
corner  V     C   1/0    2/1    3/2    4/3    5/4    6/5    7/6  
======  ====  ==  =====  =====  =====  =====  =====  =====  =====
tt      1     0   1.114  1.118  1.119  1.117  1.116  1.121  1.119
tt      1     25  1.118  1.121  1.125  1.122  1.122  1.122  1.124
tt      1     85  1.129  1.128  1.129  1.130  1.128  1.131  1.130
tt      1.2   25  1.123  1.124  1.124  1.129  1.128  1.128  1.126
ss      1     0   1.112  1.113  1.118  1.113  1.115  1.116  1.117
ss      1     25  1.117  1.120  1.121  1.120  1.118  1.120  1.119
ss      1     85  1.128  1.129  1.131  1.127  1.130  1.126  1.126
ss      1.08  25  1.121  1.123  1.125  1.123  1.122  1.124  1.122
ff      1     0   1.117  1.119  1.119  1.123  1.121  1.124  1.123
ff      1     25  1.121  1.121  1.122  1.126  1.126  1.126  1.127
ff      1     85  1.126  1.126  1.128  1.136  1.135  1.135  1.135
ff      1.32  25  1.121  1.123  1.125  1.142  1.138  1.139  1.138
sf      1     0   1.116  1.121  1.120  1.120  1.122  1.121  1.121
sf      1     25  1.123  1.123  1.124  1.125  1.125  1.125  1.121
sf      1     85  1.130  1.128  1.127  1.133  1.129  1.130  1.132
sf      1.08  25  1.125  1.124  1.124  1.129  1.128  1.124  1.124
fs      1     0   1.113  1.114  1.119  1.113  1.117  1.118  1.120
fs      1     25  1.116  1.120  1.121  1.119  1.120  1.121  1.122
fs      1     85  1.126  1.127  1.129  1.129  1.126  1.127  1.131
fs      1.08  25  1.120  1.121  1.126  1.123  1.124  1.125  1.122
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
tt      0   0.484   0.62  1.26  0.23   5.4      1.38       3     4        
tt      25  0.488   0.61  1.24  0.30   5.4      1.36       3     4        
tt      85  0.499   0.59  1.20  0.25   5.4      1.32       2     3        
ss      0   0.482   0.82  1.69  0.59   6.1      1.88       5     6        
ss      25  0.485   0.82  1.66  0.47   6.1      1.85       4     5        
ss      85  0.493   0.79  1.60  0.44   6.1      1.78       3     4        
ff      0   0.486   0.46  0.94  0.26   4.8      1.02       3     4        
ff      25  0.491   0.46  0.93  0.17   4.8      1.01       2     3        
ff      85  0.505   0.45  0.92  0.25   4.8      0.99       2     3        
sf      0   0.522   0.61  1.29  0.38   5.7      1.43       4     5        
sf      25  0.526   0.60  1.26  0.27   5.7      1.40       3     4        
sf      85  0.538   0.58  1.22  0.22   5.7      1.35       2     3        
fs      0   0.446   0.63  1.24  0.26   5.1      1.34       3     4        
fs      25  0.449   0.63  1.22  0.33   5.1      1.33       3     4        
fs      85  0.459   0.61  1.19  0.28   5.1      1.30       2     3        
======  ==  ======  ====  ====  =====  =======  =========  ====  =========

The lowest passing code at each corner's own supply is tt 1.2 V code 2, ss 1.08 V code 3, ff 1.32 V code 1, sf 1.08 V code 3, fs 1.08 V code 2.
