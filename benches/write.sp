write margin of 200 bit cells

* Gear, at reltol 1e-3 and at 1e-4, stopped with 'timestep too small' on WWL at the flip
* of a cell in some samples, and trapezoidal integration alone still stopped at ss. A 1 Tohm
* shunt on every node (1 pA at 1 V) ran every sample through.
.option method=trap reltol=1e-4 rshunt=1e12

* Every line of a cell has its own resistor. A flip kicks the lines of its own cell, and on
* shared lines it set off other cells near their flip points.
.subckt write_cell vdd wbl_source wblb_source wwl_source rwl_source rbl_source sl_source
xc wbl wblb wwl rwl rbl sl q qb vdd 0 bitcell
rwbl wbl_source wbl 500
rwblb wblb_source wblb 500
rwwl wwl_source wwl 500
rrwl rwl_source rwl 500
rrbl rbl_source rbl 500
rsl sl_source sl 500
.nodeset v(q)={vdd} v(qb)=0
.ends

.subckt write_row vdd wbl_source wblb_source wwl_source rwl_source rbl_source sl_source
x0 vdd wbl_source wblb_source wwl_source rwl_source rbl_source sl_source write_cell
x1 vdd wbl_source wblb_source wwl_source rwl_source rbl_source sl_source write_cell
x2 vdd wbl_source wblb_source wwl_source rwl_source rbl_source sl_source write_cell
x3 vdd wbl_source wblb_source wwl_source rwl_source rbl_source sl_source write_cell
x4 vdd wbl_source wblb_source wwl_source rwl_source rbl_source sl_source write_cell
x5 vdd wbl_source wblb_source wwl_source rwl_source rbl_source sl_source write_cell
x6 vdd wbl_source wblb_source wwl_source rwl_source rbl_source sl_source write_cell
x7 vdd wbl_source wblb_source wwl_source rwl_source rbl_source sl_source write_cell
x8 vdd wbl_source wblb_source wwl_source rwl_source rbl_source sl_source write_cell
x9 vdd wbl_source wblb_source wwl_source rwl_source rbl_source sl_source write_cell
.ends

* supply, wordlines and idle lines
vdd vdd 0 {vdd}
vwwl wwl_source 0 {vdd}
vrwl rwl_source 0 0
* RBL is held low with SL, so the read stack carries no current
vrbl rbl_source 0 0
vsl sl_source 0 0

* WBL ramps down at 1 mV/ns, slow against the flip of a cell
vwbl wbl_source 0 pwl(0 {vdd} 1n {vdd} 1001n 0)
vwblb wblb_source 0 {vdd}

xr0 vdd wbl_source wblb_source wwl_source rwl_source rbl_source sl_source write_row
xr1 vdd wbl_source wblb_source wwl_source rwl_source rbl_source sl_source write_row
xr2 vdd wbl_source wblb_source wwl_source rwl_source rbl_source sl_source write_row
xr3 vdd wbl_source wblb_source wwl_source rwl_source rbl_source sl_source write_row
xr4 vdd wbl_source wblb_source wwl_source rwl_source rbl_source sl_source write_row
xr5 vdd wbl_source wblb_source wwl_source rwl_source rbl_source sl_source write_row
xr6 vdd wbl_source wblb_source wwl_source rwl_source rbl_source sl_source write_row
xr7 vdd wbl_source wblb_source wwl_source rwl_source rbl_source sl_source write_row
xr8 vdd wbl_source wblb_source wwl_source rwl_source rbl_source sl_source write_row
xr9 vdd wbl_source wblb_source wwl_source rwl_source rbl_source sl_source write_row
xr10 vdd wbl_source wblb_source wwl_source rwl_source rbl_source sl_source write_row
xr11 vdd wbl_source wblb_source wwl_source rwl_source rbl_source sl_source write_row
xr12 vdd wbl_source wblb_source wwl_source rwl_source rbl_source sl_source write_row
xr13 vdd wbl_source wblb_source wwl_source rwl_source rbl_source sl_source write_row
xr14 vdd wbl_source wblb_source wwl_source rwl_source rbl_source sl_source write_row
xr15 vdd wbl_source wblb_source wwl_source rwl_source rbl_source sl_source write_row
xr16 vdd wbl_source wblb_source wwl_source rwl_source rbl_source sl_source write_row
xr17 vdd wbl_source wblb_source wwl_source rwl_source rbl_source sl_source write_row
xr18 vdd wbl_source wblb_source wwl_source rwl_source rbl_source sl_source write_row
xr19 vdd wbl_source wblb_source wwl_source rwl_source rbl_source sl_source write_row

.control
set wr_singlescale
set wr_vecnames
set vectors = ( vdd )
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  foreach col 0 1 2 3 4 5 6 7 8 9
    set vectors = ( $vectors xr{$row}.x{$col}.q xr{$row}.x{$col}.qb xr{$row}.x{$col}.wbl )
  end
end
save $vectors

* WBL down from vdd with Q at 1
* A DC sweep loses the stored states. Where Newton fails at a cell's flip, ngspice falls
* back to gmin or source stepping, which sets every other cell afresh, so a slow ramp is used.
tran 2.5n 1001n 0 2.5n
linearize $vectors
wrdata write.txt $vectors
rusage time totiter
.endc
.end
