Critical column layout
======================

The critical column is one bit-line pair of the array with its own periphery. It holds 16 bit
cells over the precharge, the sense stage, the SSD footer and the write driver. We draw it in
Magic with ``layout/column.tcl``, which starts from an empty database every time. ``make layout``
runs it and writes the cells ``bitcell``, ``precharge``, ``sense``, ``footer``, ``wdriver`` and
``column`` to ``build/layout`` as .mag files, together with ``build/layout/column.gds``.
The picture below is made from that GDS by ``$PYTHON_EXE layout/png.py``. It is turned on its
side, with the write driver on the left and row 15 on the right.

.. image:: column.png

``signoff/column.toml`` checks the drawn column against ``spice/column_layout.spice``. That
schematic is ``spice/column.spice`` without its wire capacitors, with the neighbours' bit lines
added as ports that touch no device.

Bit cell
--------

The bit cell is 4.0 um wide and 3.0 um tall (12.0 um2), which is the pitch the plan assumed.
From left to right it holds the WBL access device over the Q pull-down, the two pull-ups in an
N-well strip down the middle, the WBLB access device over the QB pull-down, and the read stack
(M8 on RWL over M7 on QB). The cross-coupled pair is point-symmetric about its centre, so Q and
QB see the same devices and the same wire shapes. Every cell has its own well tap and substrate
tap.

Rows are mirrored, and row 0 sits directly above the periphery. Neighbouring rows share the
N-well strip and the tap diffusions at their common edge. Each cell keeps its own contacts,
because the 3 um pitch leaves room for them and no contact is then cut by a cell edge.

Vertical tracks run through the whole column. The x positions are measured from the column's
left edge.

========  ======  =======  ==============================================================
net       layer   x (um)   note
========  ======  =======  ==============================================================
WBL       Metal2  0.225    on Metal3 below the array, down to the write driver
VDD       Metal2  1.400    1.455 in the periphery
WBLB      Metal2  2.575    on Metal3 below the array, 2.685 in the periphery
VSS       Metal2  2.985    shields RBL from WBLB, 3.095 in the periphery
RBL       Metal2  3.395    3.505 in the periphery, down to the sense stage
SL        Metal4  3.805    3.505 in the periphery, down to the footer
========  ======  =======  ==============================================================

RWL and WWL run across every row on Metal3, 1.15 um and 1.85 um from the row's lower edge
(mirrored in odd rows). Short Metal2 risers lift the word lines from their poly contacts to
Metal3, and SL from the read stack to Metal4 (x = 0.685, 2.115 and 3.805). The neighbours' WBL, WBLB and RBL are
bare Metal2 tracks at the same x plus or minus 4.0 um, over the full height of the column.

Periphery
---------

Below row 0 come the precharge, the sense stage, the footer and the write driver, in that
order. Each transistor has a row of its own with its gate contact on the right. Source, gate
and drain each leave on a Metal1 lane to the Metal2 column of their net. There are nine columns
at a 0.41 um pitch, and a column can serve two nets of one block when their rows do not overlap.
The WBL and WBLB drivers (XMD1 to XMD4) are drawn alike, row for row.

==========  ===========
block       height (um)
==========  ===========
precharge   2.2
sense       16.8
footer      11.9
wdriver     19.7
==========  ===========

Ports
-----

The ports are labelled on metal in the top cell ``column``, in the order of the schematic.

=========================  ======  =====================================================
port                       layer   place
=========================  ======  =====================================================
WBL, WBLB, RBL, VDD, VSS   Metal2  their array tracks near the top of the column
CS, SDE                    Metal2  footer columns
PCB                        Metal2  precharge column
SSL, SSLB, SO              Metal2  sense stage columns
D, EN                      Metal2  write driver columns
RWL0 to RWL15              Metal3  each row's read word line
WWL0 to WWL15              Metal3  each row's write word line
WBL_L, WBLB_L, RBL_L       Metal2  left neighbour's tracks, 4.0 um to the left
WBL_R, WBLB_R, RBL_R       Metal2  right neighbour's tracks, 4.0 um to the right
=========================  ======  =====================================================

Sign-off
--------

``signoff run signoff/column.toml -j 2`` ends with ``SIGNOFF PASS column: 6 passed; not
applicable: lef, rebuilt, goals``. It took 18 s of wall time and 24 s of CPU.

==========  ======  ============================================================
check       result  note
==========  ======  ============================================================
drc         pass    the kit's KLayout deck on the GDS that Magic writes
lvs         pass    Magic extraction and netgen against spice/column_layout.spice
pex         pass    capacitance only
spec        pass    rbl_discharge at ss
faults      pass    tests/faults/layout_rbl_shield.patch fails lvs
lock        pass    no locked column.limits.toml exists, so the limits are its own
==========  ======  ============================================================

The read row is ``benches/rbl.sp``. It precharges RBL, then raises RWL15 through a kit buffer
while row 15 holds a 1 on QB, with CS high so that the footer holds SL at ground. We call the
sense stage tripped when SN, the output of its first inverter, crosses VDD/2. That includes the
inverter's own delay, so it comes later than RBL passing the inverter's threshold. The figures
below are from ``signoff sim signoff/column.toml rbl --corner CORNER`` on the extracted layout,
and the last line from the same bench with ``--schematic``. All times start at RWL15 crossing
VDD/2.

====================  ======================  ==================  =============
run                   rbl_discharge_ns (SN)   RBL at VDD/2 (ns)   SO falls (ns)
====================  ======================  ==================  =============
ss, extracted         1.29                    0.79                1.75
tt, extracted         0.71                    0.47                0.97
ff, extracted         0.49                    0.35                0.65
ss, schematic         0.30                    0.16                0.45
====================  ======================  ==================  =============

The row's bar is 1.5 ns at ss, so it holds with 0.21 ns to spare. Note that SO alone would miss
it, because the sense stage's own nets carry the long lanes of the periphery.

Extracted capacitance
---------------------

The figures come from ``signoff extract signoff/column.toml column``, which writes
``build/extracted/column.spice``, the netlist that the sign-off run simulates. They are from the
extracted layout and hold wire capacitance only. Junctions stay in the device models. The
estimates are the wire loads in ``spice/column.spice`` and ``spice/core.spice``.

==================  ===============  ==============  ==========================
capacitance         extracted (fF)   estimate (fF)   estimate's name
==================  ===============  ==============  ==========================
RBL to VSS          17.08            7               CRBL
RBL to WBL          0.01             1               CRW
RBL to WBLB         0.35
RBL to SL           4.18
RBL to WBL_L        0.00
RBL to WBLB_L       0.00
RBL to RBL_L        0.00
RBL to WBL_R        3.04
RBL to WBLB_R       0.00
RBL to RBL_R        0.00
RBL to either WBLB  0.00             1               CX1 to CX15 in core.spice
RBL to RWL0..15     4.17
RBL in total        30.06            9
SL to VSS           6.00             8               CSL
WBL to VSS          2.54             8               CWBL
WBLB to VSS         15.95            8               CWBLB
==================  ===============  ==============  ==========================

RBL carries more than three times its estimated load. On its open side RBL faces the right
neighbour's WBL across a column of short risers, which gives 3.04 fF, while the plan expected
the coupling to go to the neighbour's WBLB. The 4.18 fF to SL (about 0.26 fF a row) come from
SL's riser and Metal1 lane beside RBL in every cell. WBL and WBLB differ because WBLB runs
beside the VSS shield and WBL does not.

Area
----

Areas are from the drawn layout (``build/layout/column.gds``).

=========  ===================  ==========
item       drawn (um2)          plan (um2)
=========  ===================  ==========
bit cell   12.0 (4.0 x 3.0)     12
16 rows    192.0 (4.0 x 48.0)   192
periphery  205.4 (4.0 x 51.4)   108
column     397.4 (4.0 x 99.4)   300
=========  ===================  ==========

The figure ``column.area_um2`` in the sign-off report (1129.7 um2) is the bounding box, which
includes the neighbours' tracks 4 um to each side.

Open points
-----------

The periphery is almost twice its budget, because every transistor has a row of its own. Two
transistors a row, with the pull-ups and the pull-downs side by side, would bring the column
near 300 um2 and shorten RBL and the sense nets.

RBL is heavier than the estimate, so slice and macro runs that use ``spice/column.spice`` are
optimistic on the read path until the column's extracted netlist replaces it.

The neighbours' tracks are straight Metal2 over the full height. Below the array a real
neighbour carries WBL and WBLB on Metal3 and RBL at 3.505 um, so coupling in the periphery is
only approximate.
