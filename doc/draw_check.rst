.. written by topsram8/draws.py (make draw-check), do not edit

Mismatch draws of the read path and the slice
=============================================

For two mismatch samples at each corner of the lock, ngspice loads the trim's deck on the
read path and the column bench's farthest-cell deck on the slice, each with the sample's
header as sign-off writes it and the drawn column's extraction, and prints w, l, delvto
and factuo of every device of the read path. No analysis runs.
These are the figures of `make draw-check` on commit ea3775b, 44 CPU s for the
20 decks.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - Devices, read path
     - Devices, slice
     - Equal in all four draws
   * - tt
     - 1
     - 812
     - 1436
     - 812
   * - tt
     - 2
     - 812
     - 1436
     - 812
   * - ss
     - 1
     - 812
     - 1436
     - 812
   * - ss
     - 2
     - 812
     - 1436
     - 812
   * - ff
     - 1
     - 812
     - 1436
     - 812
   * - ff
     - 2
     - 812
     - 1436
     - 812
   * - sf
     - 1
     - 812
     - 1436
     - 812
   * - sf
     - 2
     - 812
     - 1436
     - 812
   * - fs
     - 1
     - 812
     - 1436
     - 812
   * - fs
     - 2
     - 812
     - 1436
     - 812

Some of the draws at tt, sample 1, as the read path and the slice print them:

.. list-table::
   :header-rows: 1

   * - Device
     - Path in the deck
     - w (nm)
     - delvto (mV)
     - Read path and slice
   * - flip-flop of RA3
     - ``xdut.xfra3.xmt1``
     - 151.5383
     - 35.962
     - equal
   * - delay line
     - ``xdut.xper.xdl.xmd1p1``
     - 295.5130
     - -1.629
     - equal
   * - driver of read wordline 15
     - ``xdut.xcore.xr15.xmn1``
     - 296.7282
     - 2.352
     - equal
   * - sense stage of column 15
     - ``xdut.xcore.xcol15.x23``
     - 302.9107
     - 16.827
     - equal
   * - read stack of the cell in row 15
     - ``xdut.xcore.xcol15.x94``
     - 300.9163
     - -0.852
     - equal
   * - last device of the read path
     - ``xdut.xcore.xd3.xmd2``
     - 600.0263
     - 1.868
     - equal

Every device of the read path draws the same values in both decks at every corner and sample.
