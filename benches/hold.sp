hold noise margin of 200 bit cells
.csparam vdd={vdd}

* forcing resistors
* Each cell has a source on Q and one on QB, each through its own resistor. The node not
* being forced sees 1 Tohm. alterparam swaps the two between the sweeps, and the run keeps
* its mismatch draw across it.
.param rq=500 rqb=1e12

.subckt hold_cell vdd wbl wwl rwl rbl sl sweep_q sweep_qb
xc wbl wbl wwl rwl rbl sl q qb vdd 0 bitcell
rq q sweep_q {rq}
rqb qb sweep_qb {rqb}
.ends

.subckt hold_row vdd wbl wwl rwl rbl sl sweep_q sweep_qb
x0 vdd wbl wwl rwl rbl sl sweep_q sweep_qb hold_cell
x1 vdd wbl wwl rwl rbl sl sweep_q sweep_qb hold_cell
x2 vdd wbl wwl rwl rbl sl sweep_q sweep_qb hold_cell
x3 vdd wbl wwl rwl rbl sl sweep_q sweep_qb hold_cell
x4 vdd wbl wwl rwl rbl sl sweep_q sweep_qb hold_cell
x5 vdd wbl wwl rwl rbl sl sweep_q sweep_qb hold_cell
x6 vdd wbl wwl rwl rbl sl sweep_q sweep_qb hold_cell
x7 vdd wbl wwl rwl rbl sl sweep_q sweep_qb hold_cell
x8 vdd wbl wwl rwl rbl sl sweep_q sweep_qb hold_cell
x9 vdd wbl wwl rwl rbl sl sweep_q sweep_qb hold_cell
.ends

* supply and idle lines
vdd vdd 0 {vdd}
vwbl wbl_source 0 {vdd}
rwbl wbl_source wbl 500
vrbl rbl_source 0 {vdd}
rrbl rbl_source rbl 500
vwwl wwl_source 0 0
rwwl wwl_source wwl 500
vrwl rwl_source 0 0
rrwl rwl_source rwl 500
vsl sl_source 0 0
rsl sl_source sl 500

vq sweep_q 0 0
vqb sweep_qb 0 0

xr0 vdd wbl wwl rwl rbl sl sweep_q sweep_qb hold_row
xr1 vdd wbl wwl rwl rbl sl sweep_q sweep_qb hold_row
xr2 vdd wbl wwl rwl rbl sl sweep_q sweep_qb hold_row
xr3 vdd wbl wwl rwl rbl sl sweep_q sweep_qb hold_row
xr4 vdd wbl wwl rwl rbl sl sweep_q sweep_qb hold_row
xr5 vdd wbl wwl rwl rbl sl sweep_q sweep_qb hold_row
xr6 vdd wbl wwl rwl rbl sl sweep_q sweep_qb hold_row
xr7 vdd wbl wwl rwl rbl sl sweep_q sweep_qb hold_row
xr8 vdd wbl wwl rwl rbl sl sweep_q sweep_qb hold_row
xr9 vdd wbl wwl rwl rbl sl sweep_q sweep_qb hold_row
xr10 vdd wbl wwl rwl rbl sl sweep_q sweep_qb hold_row
xr11 vdd wbl wwl rwl rbl sl sweep_q sweep_qb hold_row
xr12 vdd wbl wwl rwl rbl sl sweep_q sweep_qb hold_row
xr13 vdd wbl wwl rwl rbl sl sweep_q sweep_qb hold_row
xr14 vdd wbl wwl rwl rbl sl sweep_q sweep_qb hold_row
xr15 vdd wbl wwl rwl rbl sl sweep_q sweep_qb hold_row
xr16 vdd wbl wwl rwl rbl sl sweep_q sweep_qb hold_row
xr17 vdd wbl wwl rwl rbl sl sweep_q sweep_qb hold_row
xr18 vdd wbl wwl rwl rbl sl sweep_q sweep_qb hold_row
xr19 vdd wbl wwl rwl rbl sl sweep_q sweep_qb hold_row

.control
set wr_singlescale
set wr_vecnames
set vectors = ( vdd )
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  foreach col 0 1 2 3 4 5 6 7 8 9
    set vectors = ( $vectors xr{$row}.x{$col}.q xr{$row}.x{$col}.qb )
  end
end
save $vectors
let step = vdd/200

* QB against Q
dc vq 0 $&vdd $&step
wrdata hold_q.txt $vectors
rusage time totiter

* Q against QB
alterparam rq=1e12
alterparam rqb=500
reset
dc vqb 0 $&vdd $&step
wrdata hold_qb.txt $vectors
rusage time totiter
.endc
.end
