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

The bit cell is 4.4 um wide and 3.0 um tall (13.2 um2). Its devices fit in the 4.0 um that the
plan assumed, and the last 0.4 um hold a VSS track that shields the RBL riser from the next
column's WBL (R33). From left to right it holds the WBL access device over the Q pull-down, the two pull-ups in an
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
VSS       Metal2  4.215    shields the RBL riser and the periphery from the next WBL
========  ======  =======  =============================================================

RWL and WWL run across every row on Metal3, 1.15 um and 1.85 um from the row's lower edge
(mirrored in odd rows). Short Metal2 risers lift the word lines from their poly contacts to
Metal3 (x = 0.685, 2.115 and 3.805), and the RBL riser (x = 3.805, 1.885 um to 2.605 um in
the row) carries RBL to Metal4. Without the shield that riser stood 0.22 um from the right
neighbour's WBL, which took 3.37 fF of the RBL. The neighbours' WBL and WBLB are bare Metal2 tracks
and their RBL a bare Metal4 track, at the same x plus or minus 4.4 um, over the full height of the
column. The left neighbour's shield (x = -0.185) is drawn too, since it sits beside our WBL. Both
shields run down through the periphery and join VSS on a Metal1 strap 0.45 um above row 15.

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
sense (with precharge)          7.84         MP, MPK, MS1/MS2, MT1/MT2, feedback, MO1/MO2, taps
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
WBL_L, WBLB_L              Metal2  left neighbour's tracks, 4.4 um to the left
RBL_L                      Metal4  left neighbour's track, 4.4 um to the left
WBL_R, WBLB_R              Metal2  right neighbour's tracks, 4.4 um to the right
RBL_R                      Metal4  right neighbour's track, 4.4 um to the right
=========================  ======  =====================================================

Sign-off
--------

``signoff run signoff/column.toml`` at commit e731d5d ends with ``SIGNOFF PASS column: 6 passed;
not applicable: lef, rebuilt, goals``.

==========  ======  ============================================================
check       result  note
==========  ======  ============================================================
drc         pass    the kit's KLayout deck on the GDS that Magic writes
lvs         pass    Magic extraction and netgen against spice/column.spice, 162 devices and 51 ports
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
three lines are from ``signoff sim signoff/column.toml rbl --corner tt,ff,ss -j 1`` on the
extraction of commit e731d5d (4.4 um pitch with the shield), and the last line from the same bench
with ``--schematic``. All times start at RWL15 crossing VDD/2.

====================  ======================  ==================  =============
run                   rbl_discharge_ns (SN)   RBL at VDD/2 (ns)   SO falls (ns)
====================  ======================  ==================  =============
ss, extracted         0.90                    0.57                1.13
tt, extracted         0.50                    0.34                0.62
ff, extracted         0.34                    0.25                0.42
ss, schematic         0.30                    0.16                0.45
====================  ======================  ==================  =============

The row's bar is 1.5 ns at ss, so it holds with 0.60 ns to spare. The 4.0 um drawing without
the shield gave 0.88 ns there, with an RBL 2% lighter.

Extracted capacitance
---------------------

The figures come from ``signoff extract signoff/column.toml column``, which writes
``build/extracted/column.spice``, the netlist that the sign-off runs simulate, and are summed by
``python3 -m topsram8.wiring``. They are from the extracted layout and hold wire capacitance only.
Junctions stay in the device models. The first column is the drawing of commit 7abee83 (4.0 um
pitch, no shield beside the riser), the second that of commit 7d8b80d (4.4 um pitch with the
shield). The last column gives the loads that ``spice/arrays.py`` now puts on each schematic
column (``schematic_column.spice``) and across each column edge in ``core.spice``.

===================  ==========  ==========  ================
capacitance          4.0 um      4.4 um      schematic column
                     (fF)        (fF)        (fF)
===================  ==========  ==========  ================
RBL to VSS           3.74        7.32        12.9, with the
                                             word lines and VDD
RBL to SL            5.35        5.35        5.35
RBL to WBL           0.04        0.04        0.04
RBL to WBLB          0.37        0.37        0.37
RBL to WBL_R         3.37        0.19        0.19
RBL to WBLB_R        0.06        0.05
RBL to RBL_R         0.65        0.59        0.59
RBL to RBL_L         0.64        0.58        0.59
RBL to RWL0..15      2.94        2.98
RBL to WWL0..15      1.52        1.58
RBL to VDD           0.45        0.45
RBL in total         19.70       20.06       20.0
SL to VSS            12.44       14.28       18.7, with the
                                             word lines
SL to WBL_R          1.80        0.02
SL in total          24.13       24.17       24.0
WBL to VSS           1.77        12.69       18.9
WBL to WBLB_L        1.46        0.02
WBL in total         11.70       21.03       21.1
WBLB to VSS          13.62       13.69       20.8
WBLB in total        23.12       23.13       23.1
SN in total          1.15        1.15
LN in total          1.61        1.61
SO in total          1.21        1.21
===================  ==========  ==========  ================

The shield takes the right neighbour's WBL off the RBL almost entirely (3.37 to 0.19 fF) and off
SL as well (1.80 to 0.02 fF). That charge now goes to VSS, so the RBL is 0.36 fF heavier in all.
The left neighbour's shield does the same for our WBL, which now carries 12.7 fF to VSS
where it had 1.5 fF to the left neighbour's WBLB. WBL and WBLB are now loaded alike (21.0 and
23.1 fF). The largest coupling left on the RBL is SL (about 0.33 fF a row), which the footer
drives. The 0.6 fF to each neighbour's RBL is Metal4 to Metal4 across 4.4 um.

Before this commit the schematic columns carried 7 fF from RBL to VSS, 8 fF on each of SL,
WBL and WBLB, and 1 fF from RBL to each of its own WBL and its left neighbour's WBLB.

Area
----

Areas are from the drawn layout (``build/layout/column.gds``, commit 7d8b80d).

=========  ===================  ==========
item       drawn (um2)          plan (um2)
=========  ===================  ==========
bit cell   13.2 (4.4 x 3.0)     12
16 rows    211.2 (4.4 x 48.0)   192
periphery  95.3 (4.4 x 21.66)   108
column     306.5 (4.4 x 69.66)  300
=========  ===================  ==========

The shield costs 0.4 um of pitch, so the cell is 10% and the column 2% over the plan
(doc/failures/column_shield_pitch.rst). The figure ``column.area_um2`` in the sign-off report
(885.1 um2) is the bounding box, which includes the neighbours' tracks 4.4 um to each side.

Open points
-----------

The neighbours' tracks are straight lines over the full height. Below the array a real
neighbour carries WBL and WBLB on Metal3 and RBL on Metal4 and Metal2 near its right edge, so
coupling in the periphery is only approximate.

At 4.4 um pitch the periphery's Metal1 lanes end 0.08 um from the column's left edge and 0.45 um
from its right edge, and the shield's Metal2 ends 0.085 um from the right edge, 0.21 um from the
next column's WBL. Columns placed side by side without mirroring should therefore fit, but no DRC
has yet been run on two columns side by side.
