Slice operating point at ff, 0 C
================================

The slice deck of topsram8/strobe.py (ff, 1.0 V, 0 C, cells started with .ic) stopped in its operating point with KLU: gmin and source stepping met a singular matrix at a pMOS of cell 0 of column 15, and the transient operating point ended in 'timestep too small' on the CLK input buffer.
The same deck with the Sparse solver found the operating point and ran through (172 CPU seconds), so strobe.py uses Sparse for every run.
The run was build/strobe/ff_1v_0c, from `python3 -m topsram8.strobe --temps 0 25 85`.
