.. written by topsram8/strobe.py (make strobe), do not edit

Strobe delay and the critical column
====================================

The strobe delay line has four current-starved stages whose nMOS legs follow a thermometer
decode of TRIM, so each code removes one leg and lengthens the delay by a fixed share.
The figures below come from the slice with column 15 as its drawn extraction (row 15
storing a 0) and the rest of the periphery as schematic, from `make strobe` (Gear,
reltol 1e-4, 4155 CPU seconds over 20 slice runs).
Trim conditions are 1 V and 40 ns, and each corner's own supply is run at
10 ns and 25 C. Delays are RCK rising to STROBE rising at half the supply.

Strobe delay per code, ns
-------------------------

======  ====  ==  ====  ====  ====  ====  ====  ====  ====  ====
corner  V     C   0     1     2     3     4     5     6     7   
======  ====  ==  ====  ====  ====  ====  ====  ====  ====  ====
tt      1     0   1.05  1.16  1.30  1.46  1.63  1.83  2.05  2.30
tt      1     25  1.07  1.19  1.34  1.51  1.69  1.90  2.14  2.40
tt      1     85  1.12  1.26  1.43  1.61  1.82  2.06  2.32  2.63
tt      1.2   25  0.72  0.81  0.91  1.03  1.16  1.31  1.48  1.66
ss      1     0   1.29  1.44  1.61  1.80  2.00  2.23  2.49  2.79
ss      1     25  1.32  1.48  1.66  1.86  2.09  2.33  2.61  2.93
ss      1     85  1.39  1.57  1.78  2.01  2.27  2.56  2.88  3.25
ss      1.08  25  1.08  1.21  1.37  1.54  1.73  1.94  2.19  2.45
ff      1     0   0.84  0.94  1.06  1.18  1.33  1.49  1.68  1.89
ff      1     25  0.86  0.97  1.09  1.22  1.37  1.54  1.74  1.97
ff      1     85  0.90  1.02  1.15  1.29  1.47  1.67  1.90  2.15
ff      1.32  25  0.52  0.58  0.65  0.73  0.84  0.96  1.09  1.24
sf      1     0   1.04  1.16  1.31  1.46  1.64  1.84  2.06  2.31
sf      1     25  1.06  1.19  1.34  1.51  1.70  1.91  2.15  2.42
sf      1     85  1.11  1.25  1.42  1.60  1.81  2.05  2.32  2.62
sf      1.08  25  0.89  1.00  1.12  1.26  1.42  1.61  1.81  2.04
fs      1     0   1.06  1.18  1.31  1.47  1.64  1.82  2.04  2.29
fs      1     25  1.08  1.21  1.35  1.52  1.70  1.90  2.14  2.40
fs      1     85  1.14  1.28  1.45  1.64  1.84  2.08  2.35  2.66
fs      1.08  25  0.91  1.02  1.14  1.29  1.45  1.62  1.83  2.06
======  ====  ==  ====  ====  ====  ====  ====  ====  ====  ====

Step ratios
-----------

======  ====  ==  =====  =====  =====  =====  =====  =====  =====
corner  V     C   1/0    2/1    3/2    4/3    5/4    6/5    7/6  
======  ====  ==  =====  =====  =====  =====  =====  =====  =====
tt      1     0   1.114  1.120  1.120  1.117  1.119  1.122  1.121
tt      1     25  1.121  1.124  1.123  1.123  1.123  1.124  1.124
tt      1     85  1.130  1.130  1.128  1.130  1.131  1.130  1.130
tt      1.2   25  1.125  1.127  1.125  1.129  1.130  1.128  1.128
ss      1     0   1.112  1.116  1.119  1.116  1.113  1.116  1.118
ss      1     25  1.116  1.123  1.124  1.119  1.119  1.120  1.120
ss      1     85  1.131  1.132  1.131  1.129  1.127  1.127  1.129
ss      1.08  25  1.121  1.125  1.127  1.123  1.123  1.126  1.121
ff      1     0   1.120  1.119  1.121  1.120  1.123  1.125  1.125
ff      1     25  1.122  1.123  1.122  1.127  1.126  1.128  1.128
ff      1     85  1.128  1.127  1.127  1.136  1.136  1.137  1.136
ff      1.32  25  1.121  1.125  1.126  1.141  1.141  1.140  1.138
sf      1     0   1.118  1.124  1.119  1.122  1.122  1.123  1.121
sf      1     25  1.123  1.125  1.126  1.125  1.126  1.125  1.124
sf      1     85  1.131  1.130  1.128  1.132  1.133  1.132  1.128
sf      1.08  25  1.126  1.126  1.125  1.128  1.128  1.127  1.127
fs      1     0   1.114  1.114  1.122  1.113  1.115  1.120  1.122
fs      1     25  1.119  1.120  1.125  1.119  1.119  1.122  1.124
fs      1     85  1.128  1.128  1.129  1.128  1.127  1.131  1.128
fs      1.08  25  1.122  1.123  1.125  1.124  1.123  1.127  1.124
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
tt      0   0.484   0.66  1.29  0.34   5.4      1.42       4     5        
tt      25  0.488   0.66  1.27  0.23   5.4      1.40       3     4        
tt      85  0.499   0.64  1.24  0.19   5.4      1.36       2     3        
ss      0   0.482   0.88  1.73  0.50   6.1      1.93       5     6        
ss      25  0.485   0.87  1.71  0.38   6.1      1.89       4     5        
ss      85  0.493   0.85  1.65  0.36   6.1      1.83       3     4        
ff      0   0.486   0.50  0.98  0.21   4.8      1.06       3     4        
ff      25  0.491   0.50  0.96  0.25   4.8      1.04       3     4        
ff      85  0.505   0.49  0.95  0.20   4.8      1.02       2     3        
sf      0   0.522   0.65  1.33  0.31   5.7      1.47       4     5        
sf      25  0.526   0.65  1.30  0.39   5.7      1.44       4     5        
sf      85  0.538   0.63  1.26  0.34   5.7      1.39       3     4        
fs      0   0.446   0.68  1.27  0.36   5.1      1.38       4     5        
fs      25  0.449   0.68  1.26  0.26   5.1      1.37       3     4        
fs      85  0.459   0.66  1.23  0.22   5.1      1.34       2     3        
======  ==  ======  ====  ====  =====  =======  =========  ====  =========

The lowest passing code at each corner's own supply is tt 1.2 V code 2, ss 1.08 V code 4, ff 1.32 V code 2, sf 1.08 V code 3, fs 1.08 V code 3.
