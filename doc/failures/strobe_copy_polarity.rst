Strobe copy inverted
====================

The delayed strobe copy STRD was built from five inverters, so it was the inverse of STROBE.
The read phase then lasted until RCK fell and the output latch window never closed at STRD.
The chain now has four inversions (STROBEB and three L=0.3u inverters), so STRD follows STROBE by about 0.3 ns.
