# topsram8

topsram8 is a 256-bit SRAM hard macro in IHP SG13G2 for the line buffer of a low-power image processor.
It holds 64 words of 4 bits in a 16 x 16 array of 8T cells, with one read port and one write port that can both be used in every cycle at 100 MHz from 1.08 to 1.32 V.
A low-voltage mode runs at 25 MHz down to 1.0 V, with the read strobe trimmed at production.

The read port uses the selective sourceline drive (SSD).
Every column has its own read sourceline (SL) and a footer of two nMOS switches and an OR gate.
The footer grounds the SL of the four selected columns and drives the other twelve to VDD - Vth, where a cell on the active row has too little gate drive to pull its RBL down.
In standby every SL is grounded.

```
 CLK RE RA[5:0] WE WA[5:0] DIN[3:0]                      TRIM[2:0]
  |   |    |     |    |       |                              |
 +v---v----v-----v----v-------v--+   RCK    +----------------v-+
 | input registers, timing ctrl  |--------->| strobe delay line|--STROBE--+
 +--+--------+---------+------+--+          +------------------+          |
    | RA[5:2]| WA[5:2] |RA,WA[1:0]| PCB, SDE                              |
 +--v------+ +v-------+ +v------+ |                                       |
 | read row| |write   | |column | |                                       |
 | decoder,| |row dec,| |decoder| |                                       |
 | RWL drv | |divided | |RCS,WCS| |                                       |
 +----+----+ |WWL drv | +---+---+ |                                       |
      |      +---+----+     |     |                                       |
 RWL[15:0]  WWL[15:0][3:0]  |     |                                       |
 +----v----------v----------v-----v------------------------------------+  |
 | 16 columns: 16 8T cells on RBL, SL, WBL, WBLB                        |  |
 |  + SSD footer (SL) + precharge (RBL) + sense stage + write driver   |<-+
 +--------------------------------+-----------------------------------+
                                  | 16 sense outputs
                      4 x (4:1 mux + output latch) --> DOUT[3:0]
```

## Results

Each figure names the run that made it and says whether it comes from the schematic or the drawn column's extraction.
In every run of signoff/topsram8.toml column 15 is the drawn column's extraction (`signoff extract`), with its neighbours' tracks tied to column 14 and VSS in the macro and to write drivers of the neighbouring column groups on both sides in the slice; the other fifteen columns are schematic with the drawn column's extracted wire loads (since commit 8f93fea).
The hold and write margins are taken on the schematic bit cell.
doc/pattern.rst is the pattern record of commit 9ba5c70, on the 4.0 um column before the extracted loads on the schematic columns (commits 7d8b80d and 8f93fea), and doc/strobe.rst is the strobe table of commit 62a646c. The drawn column's own figures were run on commit e731d5d, and the trim check on commit 5cf9cc0.
Commit 62a646c shortened the read phase (doc/failures/read_phase_back_to_back.rst), and commit ea74b30 gave STRDB its wire. The CI of commit 5ce5c9c, on a fresh clone with an empty HOME, took 89 minutes; it ended in SIGNOFF PASS for the drawn column and SIGNOFF OPEN for topsram8, whose only failed items are the seven rows of parts not built yet, and every one of its twelve pattern parts read every word right. The rows marked CI come from it, and the others name their runs. The pattern at ss, 1.08 V, 85 C, outside CI, is in doc/crossings.rst.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Pattern errors, tt, 1.2 V, 100 MHz, both parts (104 reads each), extracted column | 0 of 416 bits in each part, code 4 | 0 | CI of commit 5ce5c9c |
| Pattern errors, ss, ff, sf and fs, 100 MHz, extracted column | 0 of 416 bits in each part; code 5 at ss, 4 at sf and fs, 3 at ff | 0 | CI of commit 5ce5c9c |
| Pattern errors, ss, 1.0 V, 25 MHz, extracted column | 0 of 416 bits in each part, code 5 | 0 | CI of commit 5ce5c9c |
| Pattern errors, ff, 1.32 V, 0 C, 100 MHz, part 1 (outside CI), extracted column | 0 of 416 bits, 1.628 pJ | 0 | `signoff sim signoff/topsram8.toml pattern --corner ff --at vdd=1.32 --at period_ns=10 --at part=1 --at temp=0 -j 1`, commit 7758cff (doc/failures/ff_cold_stop.rst) |
| Energy of one read and one write (line A read while line B is written), tt, 1.2 V, extracted column | 1.363 pJ (part 1) and 1.322 pJ (part 2), 8% above the 1.261 pJ of commit 7758cff from the delay line's parallel reset (doc/failures/read_phase_back_to_back.rst) | 3 pJ | CI of commit 5ce5c9c |
| Trimmed code (first passing code + 1) at 1.0 V, 25 MHz, 25 C, extracted column | 4 at tt, ff and fs, 5 at ss and sf on the read path; the slice finds one code more at tt and ss, where the slowest trip falls within 46 ps of a code's close | 1 to 7 | `make trim-check`, commit 5cf9cc0 (doc/trim_check.rst) |
| Read access, ss, 1.08 V, 0 C and 85 C, extracted column | 4.790 and 5.166 ns at the trimmed code 5 (strobe margin 0.29 and 0.63 ns) | 6 ns | CI of commit 5ce5c9c |
| Farthest cell, write and read of both values, ss, 1.0 V, 25 MHz, 16 mismatch samples, extracted column | 0 errors in all 16 samples, 14 at code 6 and 2 at code 5 from their trims on the read path | 0 | CI of commit 5ce5c9c |
| Farthest cell at 0.9 V, 10 MHz, ss, 8 samples (stretch), extracted column | 1 bit wrong in 4 of 8 samples (doc/failures/column_0v9.rst) | 0 | CI of commit 5ce5c9c |
| RBL droop, worst case, every corner, extracted column | 52.2 to 87.2 mV (ff), set by the dip at the column change of a stay-high read; about 6 mV in the unselected cases at fs (doc/droop.rst) | 150 mV | CI of commit 5ce5c9c |
| Hold noise margin, mean - 6 sigma, 1.0 V, every corner, schematic cell | 323 mV at worst (ff) | 100 mV | CI of commit 5ce5c9c |
| Write margin, mean - 6 sigma, 1.0 V, every corner, schematic cell | 132 mV at worst (sf) | 100 mV | CI of commit 5ce5c9c |
| Eight back-to-back reads with 40% clock high, ss, 1.08 V, 0 C and 85 C, code 7, extracted column | 0 errors; the first read's phase (CLKD rising to STRD falling) 7.11 and 7.77 ns of the 10 ns cycle | 0 | `signoff sim signoff/topsram8.toml readphase --corner ss --at temp=0,85 -j 2`, commit ea74b30 (doc/failures/read_phase_back_to_back.rst) |
| Narrowest latch-setting pulse, ff, 1.32 V, 0 and 85 C (schematic periphery) | 8.2 FO4 at worst (RCK set pulse, 0 C); the output latch window 1.28 ns at 0 C | 3 FO4 | `signoff sim signoff/topsram8.toml pulses -j 2`, commit ea74b30 |
| Standby leakage, ff, 1.32 V, 85 C (stretch) | 5.24 nA a bit (doc/failures/standby_leakage.rst) | 1 nA | CI of commit 5ce5c9c |
| Strobe delay, codes 0 to 7, 20 conditions, extracted column | steps 11.2 to 14.2% | 10 to 15% a step | `make strobe` of commit 62a646c (doc/strobe.rst) |
| Lowest passing code at 1.0 V, 25 MHz, 25 C, extracted column | 2 (ff), 3 (tt, sf, fs), 4 (ss), and one code more for the 3-sigma slowest cell; the code plus its guard passes at 0 and 85 C, also for the slowest cell, but at 0 C it leaves no guard at ss, ff and sf | 1 to 6 | `make strobe` of commit 62a646c (doc/strobe.rst) |
| Farthest cell's RBL discharge to the sense trip, ss, 1.08 V, extracted column | 0.90 ns | 1.5 ns (plan) | `signoff run signoff/column.toml`, commit e731d5d |
| Extracted loads of the drawn column, 4.4 um pitch with the RBL riser shielded | RBL 20.1 fF (0.19 fF of it from the right neighbour's WBL), SL 24.2 fF, WBL 21.0 fF, WBLB 23.1 fF | | `python3 -m topsram8.wiring` on the extraction of commit 7d8b80d (doc/column_layout.rst) |
| Bit cell, drawn | 13.2 um2 (4.4 x 3.0 um) | 12 um2 (plan) | `make layout`, commit 7d8b80d (doc/failures/column_shield_pitch.rst) |
| Critical column, drawn, its own area | 306.5 um2 (4.4 x 69.66 um) | 300 um2 (plan) | `make layout`, commit 7d8b80d |

doc/strobe.rst comes from `make strobe` of commit 62a646c, its 20 slice runs two side by side beside six other runs. At ss its lowest passing code at 1.0 V and 25 C, 4, is the one that the trims of the column and pattern benches find on the same commit (trimmed code 5). The trim check (doc/trim_check.rst) is of the older commit 5cf9cc0, found one code more than this table at ff and sf, and was not run again.

The column has two areas.
Its own area, pitch times height, is 306.5 um2 (4.4 um by 69.66 um: 16 cells of 13.2 um2 and 95.3 um2 of periphery), the figure that the array's 16 columns add up. The 0.4 um of pitch beyond the cell's devices hold the VSS track that shields the RBL riser from the next column's WBL (R33).
The sign-off report's `column.area_um2` of 885.1 um2 is the drawn cell's bounding box, which also holds the neighbours' bit-line tracks drawn 4.4 um to each side for the coupling (doc/column_layout.rst).

| The whole column, on its side: write driver on the left, row 15 on the right | Rows 0 and 1 with the sense stage and precharge below them |
|---|---|
| ![The critical column, turned on its side](doc/column.png) | ![Two bit cells and the sense stage](doc/column_detail.png) |

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | Clock. Every input is sampled at its rising edge. |
| RE | input | Read enable. |
| RA[5:0] | input | Read address. RA[5:2] is the row and RA[1:0] the column. |
| DOUT[3:0] | output | Read data, held until the next read. |
| WE | input | Write enable. |
| WA[5:0] | input | Write address, mapped as RA. |
| DIN[3:0] | input | Write data. |
| TRIM[2:0] | input | Strobe code, static. 0 is the fastest strobe and 7 the slowest. |
| VDD, VSS | supply | 1.0 to 1.32 V. |

Bit b of the word at row r and column address c lies in physical column 4b + c, so a read selects columns c, c + 4, c + 8 and c + 12.

## Operation

Every input is registered on the rising edge of CLK.
The column address, and with it every SL, and the write data switch on that edge.
Four slow inverters later (CLKD), once the SLs and write bitlines have settled, a pulse from the rise of CLKD sets the read clock latch (RCK) in a read cycle.
RCK raises the read wordline, releases the precharge of the four selected columns and launches the strobe delay line.
Each sense stage is a skewed inverter with its trip point above VDD/2, followed by a latch that closes at STROBE.
A copy of STROBE delayed by three inverters (STRD) resets the RCK latch, so the wordline falls and the precharge returns only after the latches have closed.
The read phase is therefore set by the clock's rise and the trim code alone, and a clock high time down to 40% of the period does not cut it short.
The output latch is open from STROBE to STRD.
Only the rise of STRD is slow.
When RCK falls, every stage of the delay line is reset at once from the line's input, and STRD follows STROBE down through short devices, so the latch is free again well before the next read's edge: at code 7 the read phase ends 7.77 ns after CLKD at ss, 1.08 V, 85 C.

A write drives the bitlines of the four selected columns full swing from the clock edge.
The local write wordline of the row and column group then pulses for a self-timed width set by six long-channel inverters.
The other twelve write drivers hold their last value, and no cell outside the word sees a wordline.

In a cycle with RE low, SDE is asserted and every SL is grounded.

## Strobe trim

The delay line has four current-starved stages whose nMOS legs are switched by a thermometer decode of TRIM, so each code is 10 to 15% slower than the one below (doc/strobe.rst).
The code is trimmed once, at wafer sort: 1.0 V, 25 MHz, 25 C.
The trim search (topsram8/trim.py) runs in one ngspice session through libngspice (topsram8/session.py), so that every pass keeps the same die.
It runs on the read path (spice/readpath.spice: the read registers, the control block, the delay line, the read decoders and row drivers, and the drawn column with its loads; the write registers and the write path hold their levels, and their loads are kept as capacitors).
The slice lists the same devices first and in the same order, so a mismatch sample is the same die on both (doc/draw_check.rst, doc/failures/trim_sample.rst).
The read path finds the same code as the full slice for 9 of 10 mismatch samples and at three of the five process corners. Where they differ by a code, the slowest cell trips within 46 ps of the close of the lower code on both netlists, so the reads that confirm that code can go either way (doc/trim_check.rst).
The cells are preloaded with the checkerboard.
One pass reads the column's sixteen cells: the eight discharging cells at code 7, to note when each sense output starts to fall, and the eight others at codes 0 to 7, to note when the latches close.
The predicted code is then confirmed: the slowest cell must read right at the code and, after one RE-low cycle for the code change, fail at the code below.
Where either disagrees the search steps, and it returns the first passing code plus one guard step, saturating at 7.
The benches hold that code at their own supply and temperature.

## Files

| Path | Contents |
|---|---|
| xschem/ | the 14 leaf cells, sg13_lv devices, each size with its reason |
| spice/ | the drawn column's LVS schematic (column.spice), the other columns (schematic_column.spice), the cores of the macro, the slice and the read path, the registers, the read and write periphery, the macro, the one-column slice and the read path; the column and core files are written by spice/arrays.py |
| topsram8/ | testbench writer, libngspice session, trim search and its check against the slice, the check of the mismatch draws, the pattern and column benches with the extracted wiring report, the margin post script, make strobe, make smoke, and the generator of the droop and leakage decks |
| benches/ | the plain decks (droop, leakage, hold, write, readphase, pulses, and rbl for the drawn column) and the read-phase deck's generator |
| layout/ | the Magic script that draws the critical column (`make layout`) and the script that draws doc/column.png and doc/column_detail.png |
| tests/ | pytest suite; tests/cases/ holds the pixel lines of the pattern with their generator, tests/faults/ the planted faults |
| signoff/ | the sign-off configurations (topsram8.toml for the locked rows, column.toml for the drawn column), the project's copy of the locked limits, and the open items |
| doc/ | design review, CPU cost and CI length, strobe line, droop, margins, crossings, the pattern record, the column layout, notes on design failures |

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice, xschem and the IHP SG13G2 PDK under `$PDK_ROOT`.
Only a last line of SIGNOFF PASS is signed off.
While rows stand in signoff/pending, `signoff run` ends in SIGNOFF OPEN at best.

Set up and run a fresh machine with one of:

```
make setup pattern   # the main job: the typical-corner pattern, both parts side by side
make setup test      # the tests
```

`.ci/run` builds the netlists from the schematics, runs the tests, draws the critical column, prints signoff/pending and runs `signoff run` on every configuration in signoff/.
The pattern bench is the first bench of signoff/topsram8.toml, so CI runs its twelve parts, the two 25 MHz parts first: in the CI of commit 5ce5c9c a part cost 37 to 44 CPU minutes at 100 MHz and 55 at 25 MHz with its trim (doc/cpu.rst). `make pattern` runs the tt parts and `make pattern-all` all twelve.
CI was predicted at about 103 minutes on the machine that measured it: each bench's runs times its CPU a run measured there with five to eight runs side by side, 669 CPU minutes in all, times 1.2 over 8 cores, with 3 minutes of set-up (doc/cpu.rst). That is over the 100 minutes that a prediction may reach, and no cut tried there held (doc/cpu.rst). The CI of commit 5ce5c9c then took 89 minutes on the same machine, 685 CPU minutes, and the CI of commit 8fb9f91, before the read phase change, 84 minutes against the 92 predicted for it.
The whole specification, with the model and controller at the plan's budgets (about 60 CPU minutes), would come to about 112 minutes on the same machine, against the plan's 90.
