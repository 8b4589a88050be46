Critical column layout
======================

The critical column is one bit-line pair of the array with its own periphery. It holds 16 bit
cells over the precharge, the sense stage, the SSD footer and the write driver. We draw it in
Magic with ``layout/column.tcl``, which deletes the old .mag files and starts from an empty
database every time. ``make layout`` runs it and writes the cells ``bitcell``, ``sense``,
``footer``, ``wdriver`` and ``column`` to ``build/layout`` as .mag files, together with
``build/layout/column.gds``. The picture below is made from that GDS by
``$PYTHON_EXE layout/png.py``. It is turned on its side, with the write driver on the left and
row 15 on the right.

.. image:: column.png

``signoff/column.toml`` checks the drawn column against ``spice/column.spice``. That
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

RBL runs on Metal4, well away from the substrate and from the Metal2 bit lines. In every cell
a Metal1 path leaves the M8 drain, passes round the SL contact and climbs a short Metal2 riser
at the cell's right edge to Metal4. SL takes the Metal2 track beside the VSS shield, directly
over the read stack, so its via sits on its own contact. Note that the RBL via is placed 0.43 um
above the SL via, because Magic's GDS reader merges two via1 cuts that stand side by side at the
minimum spacing and would short the two nets.

Vertical tracks run through the whole column. The x positions are measured from the column's
left edge.

========  ======  =======  =============================================================
net       layer   x (um)   in the periphery
========  ======  =======  =============================================================
WBL       Metal2  0.225    Metal3 at 0.225 down to the write driver
VDD       Metal2  1.400    Metal2 at 1.400
WBLB      Metal2  2.575    Metal3, jogs at y = -0.8 um to 0.730, down to the write driver
VSS       Metal2  2.985    Metal2 at 2.985, shields SL and RBL from WBLB
SL        Metal2  3.395    rises to Metal4 at y = -0.3 um, Metal4 at 3.395 to the footer
RBL       Metal4  3.805    drops to Metal2 at the sense stage's RBL contact row
========  ======  =======  =============================================================

RWL and WWL run across every row on Metal3, 1.15 um and 1.85 um from the row's lower edge
(mirrored in odd rows). Short Metal2 risers lift the word lines from their poly contacts to
Metal3 (x = 0.685, 2.115 and 3.805), and the RBL riser (x = 3.805, 1.885 um to 2.605 um in
the row) carries RBL to Metal4. The neighbours' WBL and WBLB are bare Metal2 tracks and their RBL
a bare Metal4 track, at the same x plus or minus 4.0 um, over the full height of the column.

Periphery
---------

The periphery is drawn like a gate matrix turned on its side. The pmos devices form a strip in
an N-well on the left (right edge at x = 1.69 um) and the nmos devices a strip on the right
(left edge at x = 2.42 um). A block is a list of levels 0.37 um apart (more where a gate is
long), and each level is either a row of diffusion contacts or a row of gates across both
strips. Devices in series or with a common node share diffusion, and a pmos and an nmos with the
same gate share one poly line. A contact row of one net on both strips is joined by a single
Metal1 lane. Every other terminal leaves on a short Metal1 lane to the Metal2 column of its net.
Where a net changes sides between two gate rows (SSLB in the sense stage, ENB in the write
driver), a Metal1 strap in a spare row joins its two columns.

The precharge device shares its RBL drain with the keeper, so precharge and sense stage form one
block, ``sense``. RBL reaches one contact row 1.3 um below row 0 and one gate row 3.4 um below it.
SN, LN and SO each join their pmos and nmos drains on one lane. The footer's M1 and M2 come
first, round the SL contact and its via stack, and its NAND and inverter follow with shared gates. In the write
driver the WBL and WBLB output stages are drawn as mirror images about their common supply row.
Only their via stacks to Metal3 differ in place (x = 0.225 and 0.730), so the WBL lane is 0.5 um
longer.

==============================  ===========  ==============================================
block                           height (um)  content, top to bottom
==============================  ===========  ==============================================
gap under row 0                 0.14
sense (with precharge)          8.58         MP, MPK, MS3 (diode), MS1/MS2, MT1/MT2, feedback, MO1/MO2, taps
footer                          5.36         M1, M2, NAND, inverter, taps
wdriver                         8.32         output stages, ENB and X inverters, TG, feedback, taps
==============================  ===========  ==============================================

Ports
-----

The ports are labelled on metal in the top cell ``column``, in the order of the schematic.

=========================  ======  =====================================================
port                       layer   place
=========================  ======  =====================================================
WBL, WBLB, VDD, VSS        Metal2  their array tracks near the top of the column
RBL                        Metal4  its array track near the top of the column
CS, SDE                    Metal2  footer columns
PCB, SSL, SSLB, SO         Metal2  sense block columns
D, EN                      Metal2  write driver columns
RWL0 to RWL15              Metal3  each row's read word line
WWL0 to WWL15              Metal3  each row's write word line
WBL_L, WBLB_L              Metal2  left neighbour's tracks, 4.0 um to the left
RBL_L                      Metal4  left neighbour's track, 4.0 um to the left
WBL_R, WBLB_R              Metal2  right neighbour's tracks, 4.0 um to the right
RBL_R                      Metal4  right neighbour's track, 4.0 um to the right
=========================  ======  =====================================================

Sign-off
--------

``signoff run signoff/column.toml -j 2`` ends with ``SIGNOFF PASS column: 6 passed; not
applicable: lef, rebuilt, goals``.

==========  ======  ============================================================
check       result  note
==========  ======  ============================================================
drc         pass    the kit's KLayout deck on the GDS that Magic writes
lvs         pass    Magic extraction and netgen against spice/column.spice
pex         pass    capacitance only
spec        pass    rbl_discharge at ss
faults      pass    tests/faults/layout_rbl_shield.patch fails lvs
lock        pass    no locked column.limits.toml exists, so the limits are its own
==========  ======  ============================================================

The planted fault is a Metal1 bridge in the bit cell from the RBL riser landing to the VSS lane
of the substrate tap, so every row shorts RBL to ground.

The read row is ``benches/rbl.sp``. It precharges RBL, then raises RWL15 through a kit buffer
while row 15 holds a 1 on QB, with CS high so that the footer holds SL at ground. We call the
sense stage tripped when SN, the output of its first inverter, crosses VDD/2. That includes the
inverter's own delay, so it comes later than RBL passing the inverter's threshold. The first
three lines are from ``signoff sim signoff/column.toml rbl --corner CORNER`` on the extracted
layout, and the last line from the same bench with ``--schematic``. All times start at RWL15
crossing VDD/2.

====================  ======================  ==================  =============
run                   rbl_discharge_ns (SN)   RBL at VDD/2 (ns)   SO falls (ns)
====================  ======================  ==================  =============
ss, extracted         0.88                    0.56                1.12
tt, extracted         0.49                    0.33                0.62
ff, extracted         0.34                    0.25                0.42
ss, schematic         0.30                    0.16                0.45
====================  ======================  ==================  =============

The row's bar is 1.5 ns at ss, so it holds with 0.62 ns to spare.

Extracted capacitance
---------------------

The figures come from ``signoff extract signoff/column.toml column``, which writes
``build/extracted/column.spice``, the netlist that the sign-off run simulates. They are from the
extracted layout and hold wire capacitance only. Junctions stay in the device models. The
estimates are the wire loads in ``spice/column.spice`` and ``spice/core.spice``.

==================  ===============  ==============  ==========================
capacitance         extracted (fF)   estimate (fF)   estimate's name
==================  ===============  ==============  ==========================
RBL to VSS          3.74             7               CRBL
RBL to WBL          0.04             1               CRW
RBL to WBLB         0.37
RBL to SL           5.35
RBL to WBL_L        0.00
RBL to RBL_L        0.64
RBL to WBL_R        3.37
RBL to RBL_R        0.65
RBL to either WBLB  0.06             1               CX1 to CX15 in core.spice
RBL to RWL0..15     2.94
RBL to WWL0..15     1.53
RBL to VDD          0.45
RBL in total        19.70            9
SL to VSS           12.44            8               CSL
WBL to VSS          1.77             8               CWBL
WBLB to VSS         13.62            8               CWBLB
SN in total         1.15
LN in total         1.61
SO in total         1.21
==================  ===============  ==============  ==========================

RBL still carries about twice its estimated load. Most of it now comes from Metal2 lines beside
the Metal4 track and its risers: SL on the left (about 0.33 fF a row) and the right neighbour's
WBL on the right (about 0.21 fF a row). The 0.64 fF to each neighbour's RBL is Metal4 to Metal4
across 4 um. SL has taken RBL's old place beside the VSS shield, so its own load to VSS is now
above the estimate. WBL and WBLB differ because WBLB runs beside the VSS shield and WBL does not.

Area
----

Areas are from the drawn layout (``build/layout/column.gds``).

=========  ===================  ==========
item       drawn (um2)          plan (um2)
=========  ===================  ==========
bit cell   12.0 (4.0 x 3.0)     12
16 rows    192.0 (4.0 x 48.0)   192
periphery  89.6 (4.0 x 22.40)   108
column     281.6 (4.0 x 70.40)  300
=========  ===================  ==========

The figure ``column.area_um2`` in the sign-off report (829.3 um2) is the bounding box, which
includes the neighbours' tracks 4 um to each side.

Open points
-----------

RBL and SL are heavier than their estimates. Every slice, read-path and macro run of
signoff/topsram8.toml now takes this extraction as column 15, and the column bench prints each
extracted load beside its estimate; the other fifteen columns keep the estimates.

The neighbours' tracks are straight lines over the full height. Below the array a real
neighbour carries WBL and WBLB on Metal3 and RBL on Metal4 and Metal2 near its right edge, so
coupling in the periphery is only approximate.

Some periphery lanes end 0.08 um from the column's left edge and 3.95 um from it on the right,
and the RBL via stack's Metal3 landing reaches 3.995 um. Columns placed side by side without
mirroring therefore need a little more room (or mirrored neighbours) before the array is
assembled.
