Strobe copy inverted
====================

In a hand run of the macro (deck not kept in the project) the delayed strobe copy STRD was built from five inverters, so it was the inverse of STROBE.
The read phase then lasted until RCK fell and the output latch window never closed at STRD.
The chain now has four inversions (STROBEB and three L=0.3u inverters), so STRD follows STROBE.
