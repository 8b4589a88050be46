.. written by topsram8/strobe.py (make strobe), do not edit

Strobe delay and the critical column
====================================

The strobe delay line has four current-starved stages whose nMOS legs follow a thermometer
decode of TRIM, so each code removes one leg and lengthens the delay by a fixed share.
Every leg is a series stack of the bit cell's read device (L = 0.13 um, W at least 0.3 um),
so the strobe follows the read stack over temperature.
The figures below come from the slice with column 15 as its drawn extraction (row 15
storing a 0) and the rest of the periphery as schematic, from `make strobe` (Gear,
reltol 1e-4, 6527 CPU seconds over 20 slice runs).
Trim conditions are 1 V and 40 ns, and each corner's own supply is run at
10 ns and 25 C. Delays are RCK rising to STROBE rising at half the supply.

Strobe delay per code, ns
-------------------------

======  ====  ==  ====  ====  ====  ====  ====  ====  ====  ====
corner  V     C   0     1     2     3     4     5     6     7   
======  ====  ==  ====  ====  ====  ====  ====  ====  ====  ====
tt      1     0   1.03  1.16  1.31  1.49  1.69  1.91  2.16  2.45
tt      1     25  1.02  1.15  1.30  1.46  1.66  1.87  2.12  2.39
tt      1     85  1.01  1.13  1.27  1.43  1.61  1.81  2.04  2.30
tt      1.2   25  0.66  0.74  0.82  0.92  1.04  1.16  1.31  1.48
ss      1     0   1.26  1.43  1.63  1.85  2.09  2.38  2.70  3.06
ss      1     25  1.25  1.42  1.61  1.83  2.07  2.34  2.66  3.01
ss      1     85  1.24  1.41  1.59  1.80  2.03  2.29  2.59  2.93
ss      1.08  25  1.01  1.13  1.28  1.44  1.63  1.84  2.09  2.37
ff      1     0   0.83  0.94  1.06  1.19  1.34  1.52  1.71  1.93
ff      1     25  0.82  0.93  1.04  1.18  1.32  1.49  1.68  1.90
ff      1     85  0.82  0.92  1.03  1.15  1.29  1.45  1.64  1.84
ff      1.32  25  0.48  0.53  0.59  0.65  0.73  0.82  0.93  1.05
sf      1     0   1.04  1.19  1.35  1.53  1.74  1.97  2.24  2.53
sf      1     25  1.03  1.17  1.33  1.51  1.71  1.93  2.18  2.47
sf      1     85  1.02  1.15  1.30  1.46  1.64  1.85  2.08  2.35
sf      1.08  25  0.84  0.95  1.07  1.21  1.36  1.54  1.74  1.96
fs      1     0   1.01  1.14  1.28  1.45  1.63  1.85  2.09  2.37
fs      1     25  1.01  1.13  1.27  1.43  1.62  1.82  2.06  2.33
fs      1     85  1.01  1.12  1.26  1.42  1.59  1.79  2.01  2.27
fs      1.08  25  0.84  0.93  1.05  1.18  1.33  1.49  1.68  1.90
======  ====  ==  ====  ====  ====  ====  ====  ====  ====  ====

Step ratios
-----------

======  ====  ==  =====  =====  =====  =====  =====  =====  =====
corner  V     C   1/0    2/1    3/2    4/3    5/4    6/5    7/6  
======  ====  ==  =====  =====  =====  =====  =====  =====  =====
tt      1     0   1.131  1.132  1.131  1.135  1.131  1.134  1.131
tt      1     25  1.129  1.131  1.129  1.132  1.130  1.130  1.130
tt      1     85  1.125  1.125  1.125  1.125  1.125  1.126  1.126
tt      1.2   25  1.116  1.118  1.119  1.123  1.123  1.126  1.130
ss      1     0   1.132  1.137  1.136  1.134  1.135  1.135  1.134
ss      1     25  1.131  1.136  1.134  1.134  1.131  1.136  1.132
ss      1     85  1.129  1.131  1.131  1.131  1.127  1.131  1.130
ss      1.08  25  1.125  1.129  1.130  1.132  1.128  1.135  1.134
ff      1     0   1.127  1.128  1.127  1.130  1.129  1.129  1.129
ff      1     25  1.125  1.125  1.126  1.125  1.128  1.127  1.129
ff      1     85  1.121  1.121  1.120  1.121  1.125  1.125  1.127
ff      1.32  25  1.111  1.112  1.115  1.118  1.123  1.128  1.131
sf      1     0   1.138  1.139  1.136  1.135  1.134  1.133  1.131
sf      1     25  1.135  1.135  1.136  1.132  1.130  1.129  1.132
sf      1     85  1.129  1.130  1.126  1.126  1.127  1.125  1.127
sf      1.08  25  1.127  1.130  1.130  1.126  1.130  1.128  1.130
fs      1     0   1.123  1.127  1.128  1.130  1.130  1.134  1.130
fs      1     25  1.122  1.125  1.127  1.128  1.127  1.132  1.129
fs      1     85  1.119  1.120  1.123  1.124  1.123  1.127  1.126
fs      1.08  25  1.118  1.121  1.124  1.125  1.124  1.129  1.129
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
tt      0   0.692   0.65  1.06  0.43   5.4      1.13       3     4        
tt      25  0.694   0.64  1.04  0.42   5.4      1.12       3     4        
tt      85  0.704   0.63  1.01  0.42   5.4      1.08       3     4        
ss      0   0.703   0.86  1.39  0.70   6.1      1.51       4     5        
ss      25  0.705   0.85  1.37  0.70   6.1      1.49       4     5        
ss      85  0.710   0.83  1.33  0.47   6.1      1.44       3     4        
ff      0   0.683   0.49  0.80  0.25   4.8      0.86       2     3        
ff      25  0.688   0.48  0.79  0.25   4.8      0.84       2     3        
ff      85  0.704   0.47  0.77  0.26   4.8      0.82       2     3        
sf      0   0.749   0.64  1.02  0.51   5.7      1.10       3     4        
sf      25  0.751   0.63  1.01  0.50   5.7      1.09       3     4        
sf      85  0.759   0.61  0.97  0.48   5.7      1.05       3     4        
fs      0   0.636   0.67  1.08  0.36   5.1      1.16       3     4        
fs      25  0.639   0.66  1.07  0.36   5.1      1.15       3     4        
fs      85  0.650   0.64  1.04  0.37   5.1      1.12       3     4        
======  ==  ======  ====  ====  =====  =======  =========  ====  =========

Temperature
-----------

A die is trimmed once at 25 C, so the code found there must still pass at 0 C and 85 C.
The table gives the lowest passing code at each temperature, for the nominal and the slow
cell; the trimmed code (lowest plus the guard step) keeps its guard where neither the
0 C nor the 85 C code is above the 25 C one.

======  ========  ====  ====  ========  ====  ====  ==========
corner  code 0 C  25 C  85 C  slow 0 C  25 C  85 C  guard kept
======  ========  ====  ====  ========  ====  ====  ==========
tt      3         3     3     4         4     4     yes       
ss      4         4     3     5         5     4     yes       
ff      2         2     2     3         3     3     yes       
sf      3         3     3     4         4     4     yes       
fs      3         3     3     4         4     4     yes       
======  ========  ====  ====  ========  ====  ====  ==========

The lowest passing code at each corner's own supply is tt 1.2 V code 2, ss 1.08 V code 3, ff 1.32 V code 1, sf 1.08 V code 2, fs 1.08 V code 3.
