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

Every figure comes from the schematic with estimated wire loads unless it says "extracted".
The critical column is drawn (doc/column_layout.rst) and signed off on its own in signoff/column.toml, but the slice and the macro do not simulate its extraction yet.
The pattern bench runs outside CI for its CPU cost (doc/failures/pattern_ci_length.rst), so its rows stand in signoff/pending with the figures of doc/pattern.rst.
Every figure here names the run that made it.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Pattern errors, tt, 1.2 V, 100 MHz | 0 of 416 bits in each part (104 reads each) | 0 | `make pattern-all`, commit bf6e971 (doc/pattern.rst) |
| Pattern errors at the other corners, 100 MHz | 0 bits in both parts at ss and ff and in part 2 at sf and fs; 3 bits in part 1 at fs, after a numerical cell flip (doc/failures/pattern_fs.rst); sf part 1 and both 25 MHz, 1.0 V parts still running after clock-buffer stops | 0 | `make pattern-all`, commit bf6e971 (doc/pattern.rst) |
| Energy of one read and one write, row-incremental pass, tt, 1.2 V | 1.051 pJ (part 1), 1.027 pJ (part 2) | 3 pJ | `make pattern-all`, commit bf6e971 |
| Trimmed code (first passing code + 1), found at 1.0 V, 25 MHz, 25 C | 4 at tt, ff and fs, 5 at ss and sf | 1 to 7 | crossings and pattern runs, commit bf6e971 |
| Read access, ss, 1.08 V, 0 C and 85 C, trimmed code 5 | 3.74 and 4.05 ns | 6 ns | CI of commit abb7735 |
| Read access at the crossings, 1.08 V: sf 85 C, fs 0 C | 3.23 and 2.89 ns, strobe margins 0.37 and 0.11 ns | 6 ns | doc/crossings.rst, commit bf6e971 |
| Farthest cell, write and read of both values, ss, 1.0 V, 25 MHz, 16 mismatch samples | 0 errors | 0 | CI of commit abb7735 |
| Farthest cell at every corner, 1.0 V, 0 C and 85 C, code found at 25 C | 0 errors in all ten runs | 0 | doc/crossings.rst, commit bf6e971 |
| Farthest cell at 0.9 V, 10 MHz, ss (stretch) | 1 bit wrong in samples 5 and 7 of 8 (doc/failures/column_0v9.rst) | 0 | CI of commit abb7735 |
| Strobe delay, codes 0 to 7, 20 conditions | steps 10.5 to 15.7% | 10 to 15% a step | `make strobe` (doc/strobe.rst) |
| Lowest passing code at 1.0 V, 25 MHz, 25 C | 3 or 4 at every corner; 5 for the 3-sigma slow cell at ss and sf | 1 to 6 | `make strobe` |
| Unselected RBL droop, worst case (write under read), every corner | 19.3 to 27.8 mV | 150 mV | CI of commit abb7735 (droop deck) |
| Hold noise margin, mean - 6 sigma, 1.0 V, every corner | 323 mV at worst (ff) | 100 mV | CI of commit abb7735 (hold deck, doc/margins.rst) |
| Write margin, mean - 6 sigma, 1.0 V, every corner | 132 mV at worst (sf) | 100 mV | CI of commit abb7735 (write deck, doc/margins.rst) |
| Read with 40% clock high, ss, 1.08 V, code 7 | 0 errors | 0 | CI of commit abb7735 (readphase deck) |
| Standby leakage, ff, 1.32 V, 85 C (stretch) | 5.28 nA a bit | 1 nA | CI of commit abb7735 (leakage deck) |
| Bit cell, drawn | 12.0 um2 (4.0 x 3.0 um) | 12 um2 (plan) | `make layout`, commit 2f05ad7 |
| Critical column, drawn: 16 cells, sense stage with precharge, footer, write driver | 278.6 um2 (4.0 x 69.66 um) | 300 um2 (plan) | `make layout`, commit 2f05ad7 |
| Farthest cell's RBL discharge to the sense trip, ss, 1.08 V, extracted column | 0.88 ns | 1.5 ns (plan) | signoff/column.toml, commit 2f05ad7 |
| RBL wire capacitance, extracted | 19.7 fF (estimate 9 fF) | | `signoff extract signoff/column.toml column`, commit 2f05ad7 |

![The critical column, turned on its side: write driver on the left, row 15 on the right](doc/column.png)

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

A write drives the bitlines of the four selected columns full swing from the clock edge.
The local write wordline of the row and column group then pulses for a self-timed width set by six long-channel inverters.
The other twelve write drivers hold their last value, and no cell outside the word sees a wordline.

In a cycle with RE low, SDE is asserted and every SL is grounded.

## Strobe trim

The delay line has four current-starved stages whose nMOS legs are switched by a thermometer decode of TRIM, so each code is 10 to 15% slower than the one below (doc/strobe.rst).
The code is trimmed once, at wafer sort: 1.0 V, 25 MHz, 25 C.
The trim search (topsram8/trim.py) runs on the slice, the macro's periphery with the critical column 15 and the other columns as loads.
One pass reads the column's sixteen cells in the order the confirmation uses: the eight discharging cells at code 7, to note when each sense latch output starts to fall, and the cells between them at codes 0 to 7, to note when the latches close (SSLB rising).
The predicted code is then confirmed: every cell of the column's checkerboard must read right at the code, each read rewriting the word read before it, and the slowest cell must fail at the code below (after one RE-low cycle for the code change).
Where the two disagree the search steps, and it returns the first passing code plus one guard step, saturating at 7.
The benches hold that code at their own supply and temperature.

## Files

| Path | Contents |
|---|---|
| xschem/ | the 14 leaf cells, sg13_lv devices, each size with its reason |
| spice/ | column, array, periphery, the macro and the one-column slice; core.spice and slicecore.spice are written by spice/arrays.py |
| topsram8/ | testbench writer, trim search, the pattern and column benches, the margin post script, make strobe, and the generator of the droop and leakage decks |
| benches/ | the plain decks (droop, leakage, hold, write, readphase, and rbl for the drawn column) and the pattern bench's configuration |
| layout/ | the Magic script that draws the critical column (`make layout`) and the script that draws doc/column.png |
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
The pattern bench is not in signoff/topsram8.toml: a part costs 45 to 90 CPU minutes with its trim and reruns, and its twelve runs would take CI to about 175 minutes, so it runs from benches/outside_ci.toml by `make pattern` (tt) and `make pattern-all` (all twelve), and its rows stand in signoff/pending.
The column bench's 26 runs cost 5 to 9 CPU minutes each with their trims.
CI was predicted at 48 minutes from the CPU table in doc/cpu.rst, and the CI of commit abb7735 on a fresh clone with an empty HOME took 32 minutes (216 CPU minutes).
The specification aims at 30 minutes for CI. That cannot be reached while every slice run costs minutes of PSP evaluations and the pattern rows need the whole macro at six conditions (doc/cpu.rst).
