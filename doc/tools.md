# Otptrim: the project's measurements and command benches

How each tool is called, what it reads and writes, and what it refuses. Each section was the
opening comment of its source file; the file now opens with its title and points here.

## tripsearch (tools/tripsearch.tcl)

The cell resistance at which a read flips, found inside one ngspice run: by bisection on
log(R), or, with -interp, by false position on an interpolant (the section "false position"
in the source says how), for one or more histories. The first history searches the given
bracket; each later one starts from the trip of the one before (ends 0.9 of the resolution
apart, moved out 4, 16, 64 ... times as far while they read the wrong way, never past the
given bracket).

One run a sample: the deck includes the header (models, .temp, .option seed, .params) and the
netlist (leaf subcircuits), then the circuit body, whose resistor {rcell} stands for the cell.
Its .control block evaluates the bracket's ends, then bisects: alter the {rcell} resistor to R
(`alter NAME = R`: no re-expansion of the netlist, which alterparam and reset would cost, about
2.5 s a step with the kit's models); tran; meas; if/else on the decision. ngspice draws
mismatch once a run and keeps it across alter, alterparam and reset, so every step sees the
same sample. A history's parameters are set by alterparam and reset, once a history.

The read "1" is the low-resistance read. -one says on which side of the threshold the
decision value lies for a "1": above (default) or below. The bracket must hold: "1" at lo,
"0" at hi. The answer is the geometric middle of the last bracket, in ohms.

Any doubt is a Tcl error, never an answer: a missing file or tool, an ngspice error line, a
failed measure (ngspice keeps a failed measure's old value, so the deck presets a sentinel
and stops when it survives), a transient that stopped short, a decision value that is not a
finite number, a bracket that does not hold, a missing or unparsable result line, or a step
log that disagrees with the deck's own bisection.

```
  package require tripsearch   (or source this file)
  set r [tripsearch::run -header H -netlist N -body B \
           -measure {meas tran dec FIND v(dout) AT=40n} -threshold 0.9 -one above \
           -tran {tran 20p 50n} -save {v(dout)} -lo 20e3 -hi 1e6 -steps 10 -workdir DIR]
```

-lo and -hi are plain numbers of ohms; -steps bisections follow the two bracket checks, so the
run holds steps + 2 transients. -ngspice is the command (default ngspice; the tests put a
wrapper there), -log extra lines for the step log. The work folder gets trip.cir (the deck),
trip.ngspice.log and trip.log (one line a step: R, decision value, read). ngspice runs in the
work folder, so a relative .include in the body resolves from the body's own folder.

## access (tools/access.tcl)

The macro's access times, from the waves of bench access (benches/access.sp).

```
  tclsh tools/access.tcl WAVES -vdd V -after T -ones "0 2 4 ..." -zeros "1 3 5 ..."
```

WAVES is what ngspice's wrdata writes for v(xcore.wl5) v(dout0) .. v(dout15), in that order
(17 vectors, read by tools/wrdata.tcl: a time column before each value column, an optional
names line of "set wr_vecnames"). -vdd is in volts, -after a time with an optional SPICE
suffix (100n, 1e-7); -ones and -zeros list DOUT columns (0..15, decimal, separated by spaces
or commas) that read a 1 and a 0.

The word line's edge is its first rising crossing of 0.5*vdd after -after (crossings before it
belong to an earlier read), linear between the file's points. A column reading 1 has settled
once it is within 10 % of vdd of its level for good: its band is v >= 0.9*vdd, a 0's is
v <= 0.1*vdd. Its settling time is its last entry into its band (linear between points), less
the word line's edge; the column must be inside its band at the end of the file, and outside
it at least once from the word line's edge on (otherwise it did not toggle in this read). A
column that leaves its band after first entering it counts from its later entry.

Prints, in nanoseconds:
```
  # word line v(xcore.wl5) rises through <vdd/2> V at <t> ns
  # col <c> reads 1|0 settled at <x> ns after WL          (one line a column, by column)
  t_access_ns = <the worst of the ones>
  t_access0_ns = <the worst of the zeros>
```
Any doubt is an error: a message naming the file and the reason on stderr, exit status 1 (2
for a wrong command line), and no figure.

Tests: tests/access/run.tcl (`make test-access`, in unit-test): hand-made wave files with
hand-worked answers (tests/access/cases/), refusals of garbled or missing files and command
lines, ngspice's own wrdata layouts, and a step through RC sections simulated in ngspice
(tests/access/rc_ladder.sp: the word line a single RC of 1 ns, its 50 % point at ln 2 ns;
single RCs and two-section ladders on DOUT, whose band entries are tau ln 10 and 6.4411 tau),
each column within 5 ps of the hand answer, so that a factor of 2, the word line taken at
another level or a column at another band fails.

## pattern (tools/pattern.tcl)

The read benches' test patterns (read_checker, read_mixed), turned into the bench's oxide
resistors and the sequencer's input stimulus, and the check of what the macro read.


```
  tclsh tools/pattern.tcl oxide PATTERN OUT
  tclsh tools/pattern.tcl cells PATTERN OUT
  tclsh tools/pattern.tcl random SEED OUT
  tclsh tools/pattern.tcl stim SCHEDULE OUT -tfirst T -tck T [-trd0 T]
  tclsh tools/pattern.tcl check PATTERN SCHEDULE WAVES -tfirst T -tck T -vdd V
```

Times take SPICE suffixes (2000n, 10n, 2e-6); -vdd is in volts. Any doubt is an error: a
message naming the file and line on stderr, exit status 1 (2 for a wrong command line), and
no figure and no output file.

PATTERN (tests/cases/*.pat): '#' starts a comment; 16 lines of 16 oxide resistances, line r
is word (row) r, its value c is column c (DOUT bit c). A resistance is a number of ohms with
an optional suffix k, meg or g, in any case (5k, 200k, 1G); M and m are refused, since SPICE
reads them as milli. The expected read is the specification's: normal reads 1 for
R <= 500 kOhm and 0 for R >= 1 GOhm, verify reads 1 for R <= 50 kOhm and 0 for R >= 200 kOhm.
A value inside a window (500k < R < 1G, or 50k < R < 200k) has no defined read, and the
pattern is refused.

SCHEDULE (tests/cases/*.sched): '#' comments; one read a line, "WORD RANGE", WORD 0..15 in
decimal, RANGE N (normal) or V (verify). Read k (from 0) has its sampling clock edge at
E0_k = tfirst + 10*k*tck: the sequencer samples RD, A[3:0] and VERIFY there.

oxide: a SPICE fragment of 256 resistors "ROX<i> af<i> 0 <ohms>", i = 16*word + column, one
between each antifuse node AF and ground.

cells: the cell file of the real-number model (otp_model's load_cells) and of the sequencer
bench's scoreboard (benches/seq_score.sv): '#' comment lines naming the command and the pattern,
then 256 resistances in ohms, one a line (printf's %.12g), line i (from 0) word i / 16,
column i % 16.

random: a pattern file (the format above) fixed by SEED, a whole number of at most 9 digits
(Tcl's srand): each cell takes one of the three bands outside both read windows (2k to 50k:
reads 1 in both ranges; 200k to 500k: 1 in normal, 0 in verify; 1G to 10G: 0 in both) with
equal odds, then a value log-uniform in the band, or one time in four a threshold (50k, 200k,
500k, 1G; 10G for the top band's upper edge).

stim: PWL voltage sources VRD, VA0..VA3, VVERIFY on nodes rd_s, a0_s..a3_s, verify_s, between
0 and {vdd} (the bench's .param). Every input starts low; an edge takes 0.2 ns and is centred
on the time given here (its 50 % point there; an edge at time 0 starts there), as the benches'
clock edges are centred on theirs: an edge at E0_k - tck/2 falls together with the clock and
adds no breakpoint of its own. A and VERIFY take read k's values at E0_k - tck/2 and hold them
until read k+1's change. RD is high from trd0 (default 0) to E0_0 + tck/2 for the first read, since
the sequencer ignores RD during its warm-up and takes it at its first idle edge, E0_0; for
k >= 1 it is high from E0_k - tck/2 to E0_k + tck/2. A comment line "* tstop <seconds>" gives
the stimulus's end, the last E0 + 10*tck.

check: WAVES is what ngspice's wrdata writes for v(valid) v(dout0) .. v(dout15), in that
order, read by tools/wrdata.tcl. As ngspice 45 writes it: one line a time point, 34 numbers, a
time column before each vector's value column, each number as printf's "% .8e " (a space or a
minus sign, the digits, a space: " 1.80000000e+00  2.00000000e-07 "); with "set wr_vecnames",
a first line of names, "time v(valid) time v(dout0) ...", which is then checked. Every line
must hold 34 numbers (no nan, no inf), the 17 times of a line must agree, time must not go
back, and the waves must run from E0_0 or before to the last read's window's end,
E0_last + 10*tck, or later.
VALID's rising crossings of vdd/2 (linear between points) after E0_0 are the reads' edges:
read k's must fall in (E0_k, E0_k + 10*tck], one in each window, none after the last. DOUT is
sampled 0.5 ns after each edge (linear between points): a bit is 1 above vdd/2, and a sample
between 0.3*vdd and 0.7*vdd is undecided and counts as a wrong bit. Prints one line a read,
```
  # read K word W range N|V read 0xHHHH expected 0xHHHH ok|ERR(n bits)[ undecided 0xHHHH]
```
(hexadecimal: bit 15 first), then "errors = <wrong bits in all reads>" and "reads = <count>".
Wrong bits are the figure, not a failure: the exit status is 0 once every read was scored.

## wrdata (tools/wrdata.tcl)

A reader of the wave files that ngspice's wrdata writes, shared by the measurements.

that read them (tools/pattern.tcl, tools/access.tcl).

As ngspice 45 writes them: one line a time point; for each vector a time column, then its
value column (t v1 t v2 ..., 2N numbers for N vectors); each number as printf's "% .Ne "
(N = numdgt: 8 by default, 10 under signoff), so a space or a minus sign, the digits, a space.
With "set wr_vecnames", a first line of names, "time v(a) time v(b) ...", which is then
checked against the names asked for (case and any hierarchy before the last '.' aside:
v(xcore.wl5) and v(wl5) are the same). Every line must hold 2N plain finite numbers (no nan,
no inf, nothing after them), the N times of a line must agree, and time must not go back.
Blank lines are skipped. A file with no time point is refused.

```
  source tools/wrdata.tcl   (it provides package wrdata 1.0)
  set w [wrdata::openwaves PATH {valid dout0 dout1 ...}]
  try {
      while {[wrdata::nextrow $w row]} {   ;# row: {t v1 v2 ... vN}, in seconds and volts
          ... [wrdata::lineno $w] is the line that row came from
      }
  } finally {
      wrdata::closewaves $w
  }
```

Any doubt is an error with errorcode {WRDATA FAIL} and a message that names the file and line.

## devfind (tools/devfind.tcl)

A device or a net of a subcircuit, found by its terminal nets, named for a probe.

A bench that reads a drain current with @m.xs.xcl.xmcl.msky130_fd_pr__nfet_01v8[id] names a
device by its place in the schematic. The extracted netlist of the drawn slice is flat: its
devices are renumbered (X0, X1, ... instances of the kit's subcircuit) and its inner nets are
named from their hierarchical path (x1/n becomes x1_n). devfind finds the device by what does
not change: its model and the nets on its drain, gate and source (and, if given, bulk).

```
  package require devfind       (or source this file)
  set nl [devfind::load NETLIST]
  devfind::form   $nl otp_slice                    -> hierarchical | flat
  devfind::device $nl otp_slice -d SN -g VCLAMP -s XCL/X -model sky130_fd_pr__nfet_01v8
                                                   -> xcl.xmcl (schematic), x12 (extraction)
  devfind::net    $nl otp_slice XSA/A              -> xsa.a (schematic), xsa_a (extraction)
```

```
  tclsh tools/devfind.tcl NETLIST SUBCKT -d D -g G -s S -model M [-b B]   prints the path
  tclsh tools/devfind.tcl NETLIST SUBCKT -net NET                        prints the net
  tclsh tools/devfind.tcl NETLIST SUBCKT -form                           prints the form
```

Nets are named as in the schematic's hierarchy below SUBCKT: a net of SUBCKT itself by its
name (SN), an inner net of an instance by its path (XCL/X); a net that leaves an instance
through a port is named at the highest level where it exists (SN, never XSA/SN). Names match
without regard to case, and XCL/X, XCL.X and XCL_X are the same name, so that one
description finds the device in the schematic and in the extraction.
The walk goes down every X instance whose subcircuit the netlist defines (ports mapped to
the instance's nets); any other X instance is a leaf device, whose last name before its
parameters is its model. Source and drain may be exchanged (an extraction does not keep
them). The path is the instance names from SUBCKT down, lower case, joined by dots, as
ngspice names the device: @m.xs.<path>.m<model>[id].

Any doubt is a Tcl error, never an answer: a missing or unreadable netlist, a subcircuit
that is not in it, a garbled line (a continuation with nothing to continue, an instance with
no nets, a .subckt with no name or no .ends, a nested .subckt, a subcircuit defined twice
with different ports or instances, an instance whose net count differs from its
subcircuit's ports, a subcircuit that contains itself), no match, and several matches.
A subcircuit defined twice alike (signoff's netlist holds a listed cell once on its own and
once under the cell that contains it) is read once.

SPICE read: a line starting with + continues the line before (comment lines between them
are skipped); * starts a comment line; $ or ; after a blank starts an inline comment; a
token holding = (or after params:) and all that follows it are parameters.

## netcap (tools/netcap.tcl)

Each net's wire capacitance in an extracted SPICE netlist, and the difference of matched pairs.

A capacitor loads both of its nets: a net's total is the sum of every C element with an end on
it, coupling to other nets included (Magic's extraction writes the wiring as C elements, Cw0,
Cw1, ..., to VSS and between nets; devices, the MIM capacitors among them, are X instances and
take no part). A capacitor with both ends on one net loads nothing and counts for neither.

```
  tclsh tools/netcap.tcl NETLIST [-subckt NAME] [-pair A B]... [-to "NET ..."] [-within PCT FF] [NET ...]
  package require netcap        (or source this file)
  set nc [netcap::load NETLIST ?SUBCKT?]
  netcap::total   $nc NET                 -> farads
  netcap::between $nc A B                 -> farads (0 when no capacitor joins them)
  netcap::pair    $nc A B ?{PCT FF}?      -> {CA CB DIFF PCT ?LIMIT within|over?}, fF and %
```

Prints, in fF, a heading (the file, the subcircuit, the number of capacitors and the sum of
those that join two nets), then one line a named net (every net when none is named and no pair
is given), then one line a pair:
```
  # netcap: <file>, subcircuit <name>, <n> capacitors, <sum> fF in all
  net <name> <C> fF
  pair <a> <b> <Ca> <Cb> fF diff <Ca-Cb> fF <percent of the larger total> % [limit <L> fF within|over]
    to <net> <Ca,net> <Cb,net> fF diff <d> fF          (one line a net of -to, under each pair)
```
With -within PCT FF a pair is within when its difference is at most the larger of PCT % of the
larger total and FF; the tool exits 3 when a pair is over (the table is printed first). Names
match without regard to case and are printed as the netlist spells them. `make slice-pairs`
prints the drawn slice's pairs.

Without -subckt the file's capacitors must all lie in one subcircuit (or all outside any); with
it, only that subcircuit's are read. Values are SPICE numbers: a mantissa, an exponent, a scale
(t g meg k mil m u n p f a, any case) and any unit letters after it (14fF is 14 fF; 15F is 15 fF,
as SPICE reads it). A capacitor may carry m= (a multiplier) and ic=; any other parameter is
refused.

Any doubt is an error on stderr, exit status 1 and no figure: a missing or unreadable file, no
capacitor in it, capacitors in several subcircuits with none named, a subcircuit that is not
there, a garbled line (a capacitor with no value, a value that is not a number or has an unknown
scale, a parameter that is not read, a continuation with nothing to continue, a .subckt with no
name or no .ends, a nested .subckt), and a net, pair or -to net with no capacitor on it. A wrong
command line exits 2. SPICE read as devfind reads it: + continues a line, * starts a comment
line, $ or ; after a blank starts an inline comment.

## probecompare (tools/probecompare.tcl)

The figures of benches margin and leak as benches/probed.tcl takes them (devices.

found in the netlist by their terminal nets) against the same decks with the fixed @m probes of
an earlier revision, on the schematic, nominal (no mismatch), at every corner.

```
  tclsh tools/probecompare.tcl REV OUTDIR        from the project's root (make probe-compare)
```

For each bench and corner: `signoff sim signoff/otptrim.toml BENCH --corner C --samples 0`
runs the command bench (leak once more at 125 C, --at temp=125, its row's temperature); then the deck of revision REV (git show REV:benches/BENCH.sp, with
REV's column.inc) runs in ngspice on the header and netlist that signoff handed that run, with
signoff's ngspice settings (SPICE_USERINIT_DIR). One ngspice job at a time. Every figure that
both print must agree within 1 %. Prints a table (also OUTDIR/compare.md) of the ratios and
the currents they are made of, then a line a run with the largest difference over all its
figures; exits 1 on a difference over 1 %, a figure that one side lacks, or a run that fails.

## crossings (tools/crossings.tcl)

signoff's own verdicts at the crossings of the ranges that the five locked corners do not take.
It keeps no limit and judges nothing: it runs `signoff sim` and reads signoff's table.

```
  tclsh tools/crossings.tcl run CONFIG WORKDIR DOC [-benches "B ..."] [-corners "C ..."] [-jobs N]
  tclsh tools/crossings.tcl report CONFIG SPECDIR DOC [-corners "C ..."]
```

CONFIG is records/crossings.toml: it includes signoff/otptrim.limits.toml and
signoff/otptrim.toml and adds nine [[corner]] entries; it lies outside signoff/, so CI does not
run it (`signoff validate records/crossings.toml` reads it). The tool reads the corners' names
from it (before the first corner only include lines; in a corner name, process, vdd, temp, res,
cap, params; a corner with no res is typical).

run: `signoff sim CONFIG BENCHES --corner C1,C2,... -j N --out WORKDIR/sim` (log
WORKDIR/sim.log), with every corner of CONFIG or those of -corners, the benches margin, leak,
trip, access, verify_reads and wldec or those of -benches, N 2 by default. `--corner` takes the
place of each row's corners, so every row of those benches is judged at each crossing corner,
with its own samples (3 sigma of 30 where the row says so); the decoder's idle current is a
bench of its own (wldec_idle, typical) and is not run. Then as report, on WORKDIR/sim/spec.
report: reads a finished run's SPECDIR/table.md and SPECDIR/values.csv.

table.md must open with signoff's header "| Row | Limit | Worst | Unit | Where | Least |
Greatest | Status |" and its separator, then hold at least one row of 8 cells with a name and a
status. values.csv must open with "row,where,value,unit,netlist" (fields may be quoted), every
value a plain number; a value's corner is the first word of its where. Every row of values.csv
must have a value at every corner expected and at no other, and the table must have as many
rows as values.csv. A row is met when signoff's status starts with "met"; a row whose status
ends in "(stretch)" gates nothing, as in signoff.

DOC (doc/crossings.md): the command run and the commit, the benches of the whole record not run,
the corners, signoff's table copied unchanged, and each row's values at each corner (one value,
the 3-sigma bounds, or the least and greatest of the samples). Prints one line a row not met and
a summary; exits 0 when every row is met, 1 when a row is not met or signoff sim exited non-zero,
2 on a wrong command line or a table or values file missing or garbled (then no DOC is written).

`make crossings` runs the whole record (about 300 core-minutes by the benches' costs in the
README, CROSSINGS_JOBS=2 ngspice runs at once). Tests: tests/crossings/run.tcl (`make
test-crossings`, in unit-test) on tests/cases/crossings_*: the corner table, signoff's table and
values read as known answers, a missed row first and last, a stretch row, and the refusals of
garbled, missing or incomplete inputs.

## wldec (benches/wldec.sp)

The word-line decoder's deck, a bench of signoff/otptrim.toml (bench wldec, every corner; bench
wldec_idle, the same deck at tt for the idle row). Four reads of rows 0, 5, 10 and 15 through
the kit buffers that stand for the sequencer's drivers, each word line loaded by 16 access gates
(one nfet_01v8 of m=16) and 20 fF. Prints wl_rise_ns and wl_fall_ns (slowest 10-90 % edge),
wl_delay_ns (WLEN 50 % to WL 50 %, both edges), wl_sel_high_pct (lowest peak of a selected
row), wl_unsel_peak_v and wl_unsel_peak_pct (highest level of a row while not selected),
i_idle_na (decoder supply, WLEN low, A static); a failed measure prints no figure and ngspice
exits 1. Rows: wldec_rise, wldec_fall (at most 1 ns), wldec_delay (at most 10 ns),
wldec_selected (at least 90 %), wldec_unselected (at most 10 %), wldec_idle (at most 100 nA, tt).
`make test-wldec` runs it at tt (about 9 s); it is not part of unit-test.

## trip (benches/trip.tcl)

The verify range's trip resistance, one sample at one corner.

```
  tclsh benches/trip.tcl [BODY]        from the project's root, as signoff runs it
```

signoff runs this once for each corner and mismatch sample, with SIGNOFF_DIR (work folder),
SIGNOFF_HEADER (models, .temp, .option seed, .params vdd and vpp), SIGNOFF_NETLIST (the leaf
cells' subcircuits), SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP and, for a mismatch sample,
SIGNOFF_SEED set. The circuit is the body BODY (default benches/trip_circuit.sp), whose "*@"
lines declare the decision, so that the circuit changes without touching this file:

```
  *@ measure meas tran NAME ...   the decision value after each transient (ngspice .control)
  *@ threshold EXPR               volts; a number or an expression in vdd, e.g. 0.5*vdd
  *@ one above|below              the side of the threshold where a read is "1" (low R)
  *@ tran tran TSTEP TSTOP ...    the transient of one read
  *@ save NODE ...                the nodes the measures need, and no others
  *@ interp meas tran NAME ...    optional: a continuous value near the decision (the latch's
                                  differential), which places each step by false position
  *@ ithreshold EXPR              the interpolant's value at the trip (default 0)
  *@ history TAG PARAM=VALUE ...  optional, one line each: the search is repeated after each
                                  (what the column read before); needs interp
  *@ bracket LO HI                optional: the search's bracket in ohms (default 20k 1meg)
  *@ placeholder REASON           a stand-in circuit: refused unless TRIP_ALLOW_PLACEHOLDER=1
  *@ instance XS SUBCKT           optional, with net: the instance whose inner nets are named
  *@ net NAME NET                 an inner net of that instance by its hierarchical name; {@NAME}
                                  in the body becomes its name in $SIGNOFF_NETLIST (schematic:
                                  xs.xsa.a; extraction: xs.xsa_a), found by tools/devfind.tcl
```

The search runs in one ngspice run (tools/tripsearch.tcl) from 20 kOhm to 1 MOhm until the
last bracket is narrower than 0.5 %: bisected on log(R), or, with an interpolant, by false
position on it. It prints "r_trip_kohm = X" (with histories, for the first one, and
"r_trip_TAG_kohm = X" for each other) and exits 0, or prints the reason on stderr and exits 1
with no figure. TRIP_BODY in the environment names another body (a record's, never CI's).

## probed (benches/probed.tcl)

The command bench for a deck that probes devices and inner nets of the column slice: margin,
leak.

```
  tclsh benches/probed.tcl BENCH [DECK]      from the project's root, as signoff runs it
```

DECK (default benches/BENCH.sp) is a plain ngspice deck with a title line and a .control
block, whose probes of the slice are placeholders that its "*@" lines declare:

```
  *@ instance XS otp_slice                   the instance of the slice and its subcircuit
  *@ device NAME d=NET g=NET s=NET model=M [b=NET]
                                             a device by its terminal nets (tools/devfind.tcl)
  *@ net NAME NET                            an inner net of the slice by its hierarchical name
```

{@NAME} in the deck becomes @m.xs.<path>.m<model> for a device (so {@cl}[id] is its drain
current) and xs.<net> for a net (so v({@a}) is its voltage), found in $SIGNOFF_NETLIST: the
schematic's hierarchy (xs.xcl.xmcl, xs.xsa.a) or the extraction's flat netlist (xs.x12,
xs.xsa_a), whichever signoff hands the bench. The device paths never stand in the deck.

signoff runs this once for each corner and mismatch sample, with SIGNOFF_DIR (work folder),
SIGNOFF_HEADER (models, .temp, .option seed, .params vdd and vpp), SIGNOFF_NETLIST (the listed
cells' subcircuits), SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP and, for a mismatch sample,
SIGNOFF_SEED set. The bench writes SIGNOFF_DIR/BENCH.cir: the deck with the probes named,
.include of the header and of the netlist after its title, and around each measure a preset
sentinel and a check (ngspice keeps a failed measure's old value). It runs `ngspice -b` in
SIGNOFF_DIR (log BENCH.ngspice.log) and prints the deck's figures, "name = number" as ngspice
printed them: every measure, and every echo "name = $&vector" line.

It prints no figure and exits 1, with the reason on stderr, on: a missing variable or file, a
garbled declaration, a device or net not found or found twice, a placeholder left or a
declared one unused, a .subckt or .lib in the deck or in a file it includes (the cells and
models are the netlist's and the header's alone), an ngspice error, warning line of the
kinds below or non-zero exit, a failed measure, a transient that stopped short, and a figure
missing, printed twice with two values, or not a finite number.

Lines starting with "# " on stdout are for the reader of the run's log, not figures: which
view of the slice was simulated (hierarchical: the schematic; flat: an extraction) and each
probe's name.

Source and drain may be exchanged in an extraction. The kit's nfets (BSIM4) report [id] with
the same sign either way: an nfet_01v8 (W 1, L 0.5) at V_GS 0.9 V, V_DS 0.3 V read
9.646683e-06 A in both orientations (ngspice 45, fs corner), so the bench takes [id] as it
comes. A level-1 MOSFET gives the other sign; the device lines say which way each was found.

## core_verify (benches/core_verify.tcl)

The command bench of the verify trip held in the core (row core_verify_trip, nominal, every
corner).

```
  tclsh benches/core_verify.tcl              from the project's root, as signoff runs it
```

1. The column's verify trip T: `tclsh benches/trip.tcl benches/core_verify_column.sp` in
   SIGNOFF_DIR/column, the column fixture with the cells of the core's victim columns (the
   selected cell, a 5 kOhm "1" read before it, and two more programmed unselected cells).
2. The core (spice/otp_core.spice: 16 slices, decoder, reference, divider) with its control lines
   through the kit buffers as in bench access, all reads in the verify range: a read of an
   unprogrammed word (every output latch written), then victims of 0.98 T in column 7 (must read
   1) and 1.02 T in column 8 (must read 0): after 1 us of idle with the other 15 cells of the word
   at 1 GOhm (idle), after 1 us of idle with them at 5 kOhm (aggr), and right after a read of a
   word of 16 cells at 5 kOhm (after5k). Deck SIGNOFF_DIR/core_verify.cir, log
   core_verify.ngspice.log, waves core_verify_waves.txt.

Printed: r_trip_column_kohm; wrong_reads, the victims whose DOUT (E6 + 5 ns, against half of
vdd) is not what they must read, of six; shift_idle_pct, shift_aggr_pct, shift_after5k_pct and
shift_worst_pct, where the latch differential B - A 0.5 ns after SAE's rise at half vdd crosses
zero on a straight line in ln(R) through the history's two reads (tools/coreshift.tcl), against
T: an estimate, the reads are the verdict; the worst is the history's shift of largest
magnitude, with its sign (coreshift::worst); vrefn_dip_*_mv (VREFN at E0 less VREFN at E3) and
vclamp_dip_*_mv (VCLAMP at E0 less its lowest value up to E3) of the history's "1" read.
A line a victim, "# v1: ...", gives its figures.

It exits 1, with the reason on stderr, on: a missing variable, a mismatch sample (the bench is
nominal), the column's search failing or printing no trip, a slice net not found
(tools/devfind.tcl), an ngspice error line (tripsearch's patterns), non-zero exit or a transient
short of its end, and a measure that failed (its vector keeps the preset sentinel) or printed
no finite number.

## coreshift (tools/coreshift.tcl)

`coreshift::crossing R1 D1 R2 D2`: the resistance where a differential D, positive towards a
"1", crosses zero on a straight line in ln(R) through the two points, in either order, extended
beyond them where both lie on one side. `coreshift::shift RCORE RCOL`: 100 (RCORE / RCOL - 1).
`coreshift::reads V VDD`: 1 above half of VDD, else 0. `coreshift::worst SHIFTS`: the shift of
largest magnitude in the list, with its sign; of equal magnitudes, the first. Each refuses a
value that is not a finite number, a resistance or VDD not above zero, two points at one
resistance, two equal differentials and an empty list of shifts. Tests: tests/coreverify/run.tcl
(`make test-coreverify`): the crossing of +3 mV at 90 kOhm and -1 mV at 110 kOhm (104.72 kOhm,
in both orders), the geometric mean of equal magnitudes, a line extended beyond both points;
shifts of +2 % and -1.96 %; the worst of -1.2, 0.8 and 0.5 with -1.2 first and last (the least
or the signed greatest is wrong), of 1.2, -0.8 and 0.5 in both orders (the signed least is
wrong), and of a tie; each refusal. Then the bench run whole with a stand-in ngspice
(tests/coreverify/fake_ngspice.tcl) on a core log (tests/cases/coreverify_core.txt): equal
shifts of +0.985 %; two wrong reads counted; the differentials' signs swapped (-1.015 %); three
unequal shifts (+0.985, -0.020 and -1.015 %), the largest negative, in the last history and then
in the first, whose printed worst must be -1.015 %; and a figure missing, garbled or at its
sentinel, an error line, a short transient, a column search that fails and a mismatch sample,
each of which must stop it.

## seq_run (benches/seq_run.tcl)

The sequencer's Icarus benches as signoff command benches (no_corners): `tclsh
benches/seq_run.tcl bench` (seq_bench, prints "failures = N") and `tclsh benches/seq_run.tcl
reset` (seq_reset, prints "unknown_outputs = N"); doc/sequencer.md says what each checks. Run
from the project's root; works in $SIGNOFF_DIR (cell files, the compiled bench, iverilog.log,
vvp.log). It echoes what the simulation printed, and exits 1 when SIGNOFF_DIR is not set, a
source, the model's parameter file or a pattern is missing, tools/pattern.tcl, iverilog or vvp
fails (iverilog within 300 s, vvp within 600 s), or the count is not printed exactly once as the
last line: a crash is never a count of 0. Exit 2 for a wrong command line. Tests:
tests/seq/run.tcl (`make test-seq-bench`): the scoreboard's words for known cell files and its
refusals, and the runner's, with a stand-in vvp that crashes, prints no count, two or not last.

## model (benches/model.tcl)

The command bench of the real-number model (rtl/otp_model.sv) against the transistors, one
corner, nominal.

```
  tclsh benches/model.tcl          from the project's root, as signoff runs it
```

signoff runs it once a corner with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST (otp_slice as
extracted, otp_refgen, otp_btdiv, the kit's buf_8), SIGNOFF_CORNER, SIGNOFF_VDD and
SIGNOFF_TEMP. The clamp and the SA's dummy clamp are found by their terminal nets, the latch
nodes A, B, the bit line and the output latch's nodes by name (tools/devfind.tcl), in the
schematic or in the extraction alike. One ngspice run at a time, one thread each.

1. Block simulations, written as decks in SIGNOFF_DIR (model_*.cir, logs model_*.ngspice.log):
   - model_dc: DC operating points of the column held in a read's integration state (WL0 up,
     bleed off, SA precharged, cascodes on) at 20k, 50k, 100k, 200k, 1M, 2M, 5M and 10M: the
     clamp's current and V_BL; the dummy clamp's current with RSEL 0 and 1 (k_n I_ref, k_v I_ref).
   - model_fitn (20 MOhm then 300 kOhm, normal), model_fitv (50 kOhm then 1 MOhm, verify),
     model_settle (5 MOhm then 5 kOhm, normal), model_sat (5 kOhm verify, straight out of the
     idle state, the run stopped at 100 ns), each on the column fixture (benches/column.inc).
   Each read gives its lines' 50 % edges (word line, PRE_N, SAE, LAT), the latch differential
   B - A at SAE's 50 % point, and the decision: SAE at 50 % to |B - A| = vdd/2 on the read's
   side. Time points are forced every 20 ps from 0.2 ns before to 1.6 ns after the SAE edges and
   the second read's LAT edge (the SAE edges alone in model_settle and model_sat), by a PWL
   source on a node of its own; tmax is 0.5 ns elsewhere.
   The measures are tools/modeldeck.tcl's. The fit (tools/modelfit.tcl) writes
   SIGNOFF_DIR/model.params: the V_BL law and R_on from the
   DC points, R_ref and k_n from the reference currents (k_v = 1), the settling from the 5 MOhm
   read's clamp current at the release and 0.1 ns before SAE against its DC value, c_n0 and c_n1
   (c_v0, c_v1) from the "0" and "1" reads' differentials and the model's own charge over their
   releases, the latch's law through the two reads of each range, dv_max from the 5 kOhm reads,
   the output latch's delays (LAT 50 % to DOUT 90 % rising, 10 % falling), the drivers' delays
   (source 50 % to the word line's and SAE's 50 %).
2. Icarus compiles benches/model_tb.sv with rtl/otp_model.sv into SIGNOFF_DIR/model_tb.vvp and
   runs it with +otp_params=SIGNOFF_DIR/model.params (log model_tb.log).
3. The transistors: model_read (a 1 GOhm then a 500 kOhm normal read: t_decide_1g_ns of the
   first, t_decide_500k_ns and t_access_ns of the second, word line 0 at 50 % to DOUT's last rise
   through 90 %, DOUT checked low after the first and high at the end), and bench trip's search
   (benches/trip.tcl) on benches/model_trip_normal.sp (after a 1 GOhm read, the lower of the
   normal range's histories) and benches/model_trip_verify.sp (after a 5 kOhm read), each in a
   folder of its own (trip_normal, trip_verify).

Prints "name = number": the transistors' t_access_ns, t_decide_500k_ns, t_decide_1g_ns,
r_trip_normal_kohm, r_trip_verify_kohm, the model's (..._model_...), the differential at SAE
of the 500 kOhm read on both sides (dv_500k_v, dv_500k_model_v), and the errors
|model - transistors| / transistors in %: access_error_pct, decide_500k_error_pct,
decide_1g_error_pct, trip_normal_error_pct, trip_verify_error_pct. Lines starting with "# "
name the view simulated, the probes, the parameters and the bench's wall time.

Any doubt is an exit 1 with the reason on stderr and no figure: a missing variable, file or
tool, a device or net not found, an ngspice error line or non-zero exit, a failed measure (each
is preset to a sentinel and checked), a transient that stopped short, a figure missing, printed
twice with two values or not finite, a fit that does not hold (see modelfit), an iverilog or vvp
failure or a $fatal of the model, a trip search that fails, a read that reads the wrong way. A
trip that lies outside its search's bracket is not a failure: the bench prints "# trip TAG: no
figure: ..." and leaves out that trip's figure and its error, so that their rows have no value at
that corner, and prints the rest (design note N47).

Tests of the fallback: tests/model/run.tcl (`make test-model`, in unit-test) runs the bench whole
with a stand-in for ngspice on PATH (tests/model/fake_ngspice.tcl): the block simulations echo
the figures of a run at tt (tests/cases/model_fake_tt.txt), the netlist is a stand-in slice
holding the devices and nets that the bench finds (tests/cases/model_fake_slice.spice), Icarus
runs the real model, and each trip search answers as its deck does for a known trip. Both trips
inside their brackets: all 17 figures, each trip within 0.5 % of the stand-in's and its error
taken against it; the verify trip above its bracket, the normal trip below its bracket, or both:
exit 0, those trips and their errors left out, every other figure printed once, and the line
"# trip TAG: no figure: bracket does not hold ..."; a search that fails otherwise (no bracket
within its resolution): exit 1 and no figure.

MODEL_PARAMS_ONLY=1 stops after the parameter file (make model-params). MODEL_SWEEP_DIR=DIR
also runs the model's sweep (model_tb +sweep) into DIR/model_sweep_CORNER.txt and copies the
parameters to DIR/model_CORNER.params; MODEL_SWEEP_POINTS=1 adds the transistors' reads at 5k,
50k, 500k, 1G (normal) and 5k, 50k, 200k (verify), each after a read of the other value, into
DIR/points_CORNER.txt (make model-sweep). Neither is CI's.

## modeldeck (tools/modeldeck.tcl)

The transient measures of bench model and the run of one of its decks.

```
  package require modeldeck      (or source this file; it sources tripsearch and modelfit)
  modeldeck::meas NAME SPEC                 a guarded "meas tran NAME SPEC"
  modeldeck::readmeas K E WL SIGN           the measures of read K (E0 at E ns, word line WL)
  modeldeck::breakpoints ?EDGES?            a PWL source forcing time points at the edges
  modeldeck::trancontrol SAVES MEAS NAMES TSTOP A B ?EDGES?  the .control block and .end
  modeldeck::run WORK TAG TEXT NAMES ?TSTOP? ?NGSPICE?  -> dict of the figures
```

- meas presets NAME to a sentinel and prints "MODEL_MEAS_FAILED NAME" when it survives.
- readmeas: t_wlK, t_preK, t_saeK, t_latK, the lines' first rising 50 % crossings after E0;
  dvK = B - A at t_saeK; t_decK = the first crossing of B - A through +vdd/2 (SIGN 1, a "1") or
  -vdd/2 (SIGN -1) after t_saeK, less t_saeK. SIGN 0: no decision; SIGN 2 or -2: the decision,
  or 0 when |dvK| is vdd/2 or more at t_saeK.
- breakpoints: PWL corners every 20 ps from 0.2 ns before to 1.6 ns after each edge (default
  the SAE and LAT edges of the column fixture's two reads, 50.1, 60.1, 150.1, 160.1 ns).
- trancontrol (optional last argument EDGES, passed to breakpoints): save SAVES, tran 0.1n TSTOP 0 0.5n, the transient's end echoed, vdd from v(vddm)
  at 10 ns, vhalf, mvhalf, v90, v10, dlat = v(B) - v(A), then MEAS and an echo of each name.
- run writes WORK/TAG.cir, runs ngspice -b in WORK (log WORK/TAG.ngspice.log, .spiceinit of
  tripsearch) and returns the figures NAMES; it raises an error on an ngspice error line, a
  failed measure, a non-zero exit, a transient short of TSTOP, a missing or garbled figure.

## modelfit (tools/modelfit.tcl)

The measurements of bench model: the fits of the real-number model's parameters, the error
figures, the parameter file's writer and reader, the reader of the figures in a log.

```
  package require modelfit       (or source this file)
  modelfit::vbl_fit POINTS ?RONMAX?        {R I V} ... -> {v_bl0 s_bl i_bl r_on}
  modelfit::ref_fit V0 S IS RON IRN IRV    -> {r_ref k_n k_v}
  modelfit::settle_fit TA TB IA IB IDC RPATH -> {f_bl c_bl}
  modelfit::qcell IDC F CBL RPATH A B      -> coulombs over [A, B] after the word line
  modelfit::cap_fit Q DV                   -> farads
  modelfit::latch_fit VS DV1 T1 DV2 T2     -> {t0 tau}    (|DV1| < |DV2|)
  modelfit::error_pct MODEL TRANSISTOR     -> % of the transistors' figure
  modelfit::worse low|high {TAG V ...}     -> {TAG V}
  modelfit::write_params PATH DICT HEAD ; modelfit::read_params PATH -> dict
  modelfit::figures LOG NAMES              -> dict
```

- vbl_fit: V_BL = v_bl0 - 2 s_bl ln(exp(sqrt(I / i_bl)) - 1) (the clamp's source follower from
  weak to strong inversion): least squares in v_bl0 and s_bl on a geometric grid of i_bl (10 a
  decade from 1 nA to 1 mA, refined to 100 a decade around the best); r_on the mean of V/I - R
  over the points of RONMAX ohms or less (default 250 kOhm). At least 3 points, every number
  positive; a law whose V_BL rises with the current is refused.
- ref_fit: I_ref = IRV (k_v = 1), r_ref = V_BL(I_ref) / I_ref - r_on, k_n = IRN / IRV.
- settle_fit: I(t) = IDC (1 - f exp(-t / (c_bl RPATH))) through the two points (TA < TB,
  seconds after the word line); a current within 1 % of IDC at TA gives f = 0; one that does not
  approach IDC is refused.
- cap_fit: Q / DV, refused when they have opposite signs or DV is 0.
- latch_fit: t = t0 + tau ln(VS / |DV|) through the two points; refused unless
  0 < |DV1| < |DV2| and the larger differential decides sooner.
- error_pct: |MODEL - TRANSISTOR| / |TRANSISTOR| * 100; a transistor figure of 0 is refused.
- read_params: '#' comments, "name = number" lines, each of the model's names once and no
  other; a missing file, a missing, unknown or repeated name, or a garbled line is refused (the
  model refuses the same with $fatal).
- figures: each name printed at least once, alike within 1e-5 when printed twice (ngspice prints
  a measure itself and the deck echoes it), a finite number, not the failed-measure sentinel.

Any doubt is a Tcl error whose message starts with "modelfit:". `make test-model` runs the tests
(tests/model/run.tcl).

## model_sweep (tools/model_sweep.tcl, tools/model_access.gp)

`make model-sweep` (mk/model.mk) runs bench model at the five corners with MODEL_SWEEP_DIR set
(the transistors' points at tt), then
```
  tclsh tools/model_sweep.tcl DIR records/model_sweep.csv RUN
  gnuplot -e "csv='records/model_sweep.csv'; out='doc/model_access.png'; run='RUN'" tools/model_access.gp
```
RUN is the line that names the run (date, commit). The CSV has one row a read,
"source,corner,range,r_ohm,t_access_ns,t_decide_ns" (source model or transistors; t_access_ns
empty as "nan" where the model's DOUT is unknown), after comment lines. A missing corner's file,
a garbled line or a wrong line count is an error, exit 1, no CSV.

## flowreport (tools/flowreport.tcl)

The figures of bench seq_flow out of the sequencer flow's reports.

```
  tclsh tools/flowreport.tcl -slow SLOW.rpt -fast FAST.rpt -route ROUTE.log
```

SLOW.rpt and FAST.rpt are OpenSTA's report_checks of one corner each (flow/otp_seq/sta.tcl):
setup paths (Path Type: max) and hold paths (Path Type: min), recovery and removal checks
among them. The worst slack of each kind is the least over every path in the file. ROUTE.log
is the detailed router's log (ORFS 5_2_route.log); the violation count is the last
"[INFO DRT-0199] Number of violations = N" line, which must come before "[INFO DRT-0198]
Complete detail routing".

Prints, as name = number: setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns,
hold_slack_fast_ns, route_violations. Exits 1 with a message, and prints no figure, if a file
is missing or a report can't be read whole: no path at all, no path of one kind, a path with no
single path type or slack line (a report cut short), a slack that is no number, or a slack
whose MET or VIOLATED disagrees with its sign; a route log with no count, a count that is no
number, or no end of detail routing after the last count.

Tests: tests/flow/run.tcl (`make test-flow`) on tests/cases/flow_timing.rpt (two setup and two
hold paths: a recovery check at 7.871 ns and an output at 3.423 ns; a violated removal check
at -0.052 ns and a hold check at 0.252 ns) and tests/cases/flow_route.txt (the count falls 13,
5, 2): known answers, the worst of unequal slacks in both orders, the kinds kept apart, and the
failures above.

## cdlspice (tools/cdlspice.tcl)

A routed netlist that OpenROAD's write_cdl made (one .SUBCKT of kit-cell instances) as a
subcircuit for ngspice (`make flow-netlist`: build/netlist/otp_seq_routed.spice).

```
  tclsh tools/cdlspice.tcl IN.cdl OUT.spice -ports "P1 P2 ..." [-name NAME]
```

- Bus bits and escaped names lose their brackets: a[0] and a\[0\] become a_0; in instance
  names "$" (Yosys' register names) becomes "_" too. Two nets or two instances that would take
  one new name fail.
- The supply nets VDD and VSS become VDDM and VSS: in a long subcircuit call ngspice takes a
  node named vdd for the .param vdd (design note N4).
- The ports are written in the order of -ports (names after the rules above); the CDL's must be
  the same set. -name renames the subcircuit (default: the CDL's).
- Every instance is kept (fill and tap cells too), with its nets in the order that write_cdl
  took from its -masters file (the kit's cell SPICE); the kit cells' own subcircuits are not
  written: signoff supplies them from the kit, or a plain deck includes the kit's file.
- Fails on anything else: a line that is no instance or dot card, an instance outside the
  .SUBCKT, a second .SUBCKT, no .ENDS, no instance.

Tests: tests/flow/run.tcl on tests/cases/flow_seq.cdl.

## seq_flow (benches/seq_flow.tcl)

The read sequencer through the stock ORFS flow (mk/flow.mk, target flow) in the run's own
folder, and its figures by flowreport.

```
  tclsh benches/seq_flow.tcl        from the project's root, as signoff runs it (no_corners)
```

Needs SIGNOFF_DIR; the flow works in SIGNOFF_DIR/flow and logs to SIGNOFF_DIR/flow.log.
FLOW_CORES, if set, gives the flow's threads (NUM_CORES; default every core, `nproc`). Exits 1
if the flow or the timing fails, or if flowreport can't read a figure.

The flow (flow/otp_seq): config.mk (sky130hd, read_slang, CORNERS = slow fast with the kit's
ss 100 C 1.60 V and ff -40 C 1.95 V Liberty, HOLD_SLACK_MARGIN 0.1 ns, SETUP_SLACK_MARGIN
0.2 ns, timing repaired after the clock tree by post_cts.tcl once the SDC is read again),
constraint.sdc (100 MHz, 5 % derate early and late, the port budgets), sta.tcl (one corner:
its Liberty alone, the final design and its extracted parasitics, the SDC read afresh),
netlist.tcl (write_cdl with every instance).

## supply (benches/supply.tcl)

The command bench of the macro's VDD current in back-to-back reads at 10 MHz (row read_current,
figure supply.i_read_ua), in two ngspice runs side by side, one thread each, in place of one run
of the whole macro with the routed sequencer (design notes N48, N58).

```
  tclsh benches/supply.tcl          from the project's root, as signoff runs it
```

signoff runs it at tt with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST (otp_slice as
extracted, otp_wldec, otp_refgen, otp_btdiv, the kit's buf_2 and buf_8, and the routed
netlist's kit cells) and SIGNOFF_VDD. Both runs take the reads of tests/cases/supply.sched
(build/cases/supply_stim.sp) from power-up, with macro.inc's supply ramp, clock and reset.

1. SIGNOFF_DIR/macro: benches/supply.sp, the macro (benches/macro.inc, otptrim) with the d_cosim
   sequencer and the mixed pattern. Its folder gets copies of macro.inc, spice/otptrim.spice and
   spice/otp_seq_cosim.spice that include each other there, and a link to build/rtl/otp_seq.vvp
   (ngspice neither expands $ROOT in sim_args nor keeps that path's case); each replacement
   must happen in exactly one line outside comments.
2. SIGNOFF_DIR/logic: benches/supply_logic.sp, otp_seq_routed alone on its own VDD source, its
   outputs loaded by the kit buffers that they drive in the macro (the wrapper's, on a supply of
   their own, outputs open) and 5 fF of wire each (the flow's SDC estimate).

Each run writes the sequencer's 13 outputs (run 1: the d_cosim bridges' outputs inside the
wrapper; run 2: the routed outputs), I(VDD) and (run 1) VALID and DOUT, and prints its measures
(ivdd over the 8 reads, 1490-2290 ns; ivdd_idle over 1400-1480 ns; run 1 ivpp), each preset to
a sentinel. Then, in this order:
- each log (tools/supplysum.tcl, checklog): no error line, exit 0, the transient to 2.3 us, every
  measure printed, finite, not the sentinel;
- the edges: each output's level at 300 ns (reset released, supplies settled) and its
  crossings of vdd/2 from there to 2290 ns, in both runs; run 2 must start each line at the same
  level and have as many edges on it, each the same way and within 2 ns (a fifth of a clock
  period) of run 1's, or the sum would add the current of other logic activity than the
  macro's (CSEL stays high through these reads, in both);
- the words read: tools/pattern.tcl check of tests/cases/mixed.pat and supply.sched on run 1's
  VALID and DOUT (-tfirst 1490n -tck 10n), which must print "errors = N" and "reads = 8", with
  N 0 and no read marked ERR: a macro that reads wrong has no read current;
- SIGNOFF_DIR/supply_ivdd.txt: the two runs' I(VDD) added on the union of their time points
  (for make datasheet).

Prints, after comment lines with each run's wall time, ngspice's analysis time and time points,
and each line's edge count and the routed edges' delay after the d_cosim ones (or its level):
```
  seq_edges = <edges compared>
  seq_edge_skew_ns = <the largest |delay|>
  i_read_macro_ua = ...   i_read_logic_ua = ...   i_read_ua = <their sum>
  i_idle_macro_ua = ...   i_idle_logic_ua = ...   i_idle_ua = <their sum>
  i_vpp_ua = <run 1's>
  # read K word W range ... (the pattern check's lines), errors = N, reads = 8
```
Currents are in uA, drawn from the supply (positive). Any doubt is an exit 1 with the reason on
stderr and no figure: a missing variable or file, an ngspice that does not start, exits
non-zero or logs an error line, a measure missing, garbled or left at its sentinel, a transient
short of its end, outputs that do not follow, a pattern check that fails or prints no count,
and any wrong read ("the macro read wrong, N wrong bits in K of 8 reads: " and the pattern
check's lines of those reads). Exit 2 for a wrong command line.

Tests: tests/supply/run.tcl (`make test-supply`), with a stand-in ngspice
(tests/supply/ngspice_stub.tcl). The bench runs in a tree of its own under the test's folder:
links to the sources that it reads, and one-line stand-ins for the four built files that it
checks (build/rtl/otp_seq.vvp, build/netlist/otp_seq_routed.spice, build/cases/mixed_rox.sp,
build/cases/supply_stim.sp), which the stand-in does not read; so the tests need no build and no
flow. With unequal currents in the two runs (run 1's log tests/cases/supply_log_ok.txt: 93.6 uA
in reads, 42.8 uA idle, 2.1 uA from VPP; run 2's supply_log_logic.txt: 12.5 and 7.5 uA) and all
8 reads right, every printed figure must be its hand-worked value within 1e-6 uA: i_read_ua
106.1 and i_idle_ua 50.3 (which a run left out, a sign or the runs swapped, or a factor of 2
would each miss), each run's own, i_vpp_ua, 26 edges 0.5 ns late, errors 0 and 8 reads; and the summed
I(VDD) of tests/cases/supply_ivdd_macro.txt and supply_ivdd_logic.txt must be -50.3, -50.3,
-52.8, -106.1 and -106.1 uA at 0, 1480, 1485, 1490 and 2300 ns. Each of these must exit 1 with
no figure: two wrong reads (read 2 gives 0xFFF7, read 5 0x8000), both named; a built file
missing; run 1 failing; run 2 leaving a figure out or logging an error; SAE slipped by a clock
period; no waves for the pattern check; a variable unset.

## supplysum (tools/supplysum.tcl)

The measurements of bench supply.

```
  package require supplysum      (or source this file; it sources wrdata and modeldeck)
  supplysum::edges PATH NAMES VTH T0 T1      -> dict NAME -> {level {{t dir} ...}}
  supplysum::follow E1 E2 TOL ?SPREADVAR?    -> {edges worst line}
  supplysum::merge A B OUT ?NAME?            -> points written
  supplysum::checklog TAG LOG STATUS NAMES TSTOP -> dict of the figures
  supplysum::cost LOG                        -> {analysis-seconds time-points}
```

- edges: PATH is wrdata's file of NAMES (tools/wrdata.tcl); each vector's level at T0 (1 at
  VTH or above, else 0) and its crossings of VTH, linear between points, from T0 to T1
  (seconds), dir 1 rising, -1 falling. The waves must run over [T0, T1].
- follow: E2's lines against E1's: the same lines, on each the same level at T0 and the same
  number of edges, each the same way and within TOL seconds; a line may hold its level in both,
  but some line must have an edge. Returns the edges compared, the largest |t2 - t1| and its
  line; SPREADVAR gets line -> {count least greatest} of t2 - t1 (both empty with no edge).
- merge: A and B, each one vector NAME (default i(vdd)), must span the same time (within
  1e-6 relative); OUT gets their sum at every time point of either, each linear between its own
  points, as lines "time value" (printf's "% .10e"), so that the charge over any window is the
  sum of the two runs' charges. Nothing is written after a refusal.
- checklog: as bench model's runs (tools/modeldeck.tcl): no line of tripsearch's and modeldeck's
  error patterns, STATUS 0, "SUPPLY_TEND t" with t at TSTOP or later, each of NAMES printed as
  "name = number" (modelfit::figures: finite, alike when printed twice, not -1.5e30).
- cost: the "Total analysis time (seconds)" and "Transient timepoints" lines of rusage.

Any doubt is a Tcl error whose message starts with "supplysum:" (or is wrdata's). Tests:
tests/supply/run.tcl on tests/cases/supply_* (edges at 10.5, 30.5, 21 and 41 ns and a pulse
before the window, levels at the window's start; the second run 0.4 and 0.7 ns later, in both
orders; a slip of one period; a line held in both runs, or at two levels;
two current waves whose sum is worked at 0, 1, 2, 4 ns and whose charge is 12.5 fC; logs
whole, with an error line, a figure missing, nan, twice or at its sentinel, cut short).

## decision (benches/decision.tcl, tools/decision.tcl)

The read decision against the latch's offset, with mismatch: the offset's mean and sigma over
many slices, and the margins in sigma of the offset at the column currents of the
specification's limits (0.5 x and 2 x the reference current), in the normal range or, with
-range verify, in the verify range.

```
  tclsh benches/decision.tcl [-slices N] [-range normal|verify] [-ngspice CMD]     from the project's root
```

signoff runs it with SIGNOFF_DIR (work folder), SIGNOFF_HEADER (models, .temp, .option seed,
.params vdd and vpp), SIGNOFF_NETLIST (otp_slice, extracted or schematic, with otp_refgen,
otp_btdiv and the kit's buf_8), SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP and, for mismatch,
SIGNOFF_SEED set. N slices (default 32, 2 to 64) stand in one deck, each its own draw, in groups
of 8 that share a reference, a divider and buffered control lines. Each slice reads a 5 kOhm
cell in the verify range, then its row-0 cell in the range judged; at that read's SAE it gives
x, its clamp's current over its dummy clamp's 0.1 ns before SAE (found by their terminal nets,
tools/devfind.tcl), D = V(B) - V(A) at SAE, positive towards a "1", and 8 ns later (before LAT opens) the latch's
answer ("1" where A lies below B). Row 0's resistance, slice by slice, one ngspice run a step:
1 GOhm and 1 MOhm (62.5 kOhm in verify; x against the cell's conductance g, taken as straight), the g of x = 0.5
and of x = 2, then six halvings of each slice's bracket in g between its highest "0" and its
lowest "1". Each step runs `CMD -b DECK` (CMD a command line, split as a Tcl list; default
ngspice) on SIGNOFF_DIR/sNN_LABEL.cir, its output in sNN_LABEL.log, and reads there one line
"DEC k icl idc va vb ra rb" a slice and "DEC_TEND t".

Each slice's reads {x D out} give its offset (decision::offset: D at the midpoint of its last
bracket, 1/64 of the span in g between the limits), D at x = 0.5 and at x = 2 (decision::at),
and the least-squares line's slope and largest residual (decision::fit), one line a slice in
SIGNOFF_DIR/decision_draws.txt. Printed, from decision::margins over the slices:
offset_mean_mv, offset_sigma_mv, d_half_mv, d_half_sigma_mv, d_2x_mv, d_2x_sigma_mv,
margin0_sigma, margin1_sigma, margin_sigma, worst_draw0_mv, worst_draw1_mv and draws. Lines
starting with "# " (corner, seed, the slice's view) are for the reader, not figures.

It prints no figure and exits 1, with the reason on stderr, on: a missing variable, header or
netlist, SIGNOFF_VDD not a positive number, CMD not on PATH, a device or net of the slice not
found, an ngspice that does not start or is killed, logs an error line (tripsearch's patterns)
or a failed SAE measure, or exits non-zero, a transient short of 160 ns, a slice that prints
nothing, twice, or not six values, a value not finite or at the sentinel -1.5e30, a reference
current not above zero, a latch not resolved 8 ns after SAE (|A - B| below vdd/2), a column
current that does not rise with g, and any refusal of tools/decision.tcl (a slice that never
reads "1" or "0", or reads "1" below a "0"; offsets that do not vary).

tools/decision.tcl:
```
  decision::fit POINTS        -> {a b}      D = a + b x, least squares over {x d ...}
  decision::at POINTS X       -> D at X     straight between the two reads around X (sorted by
                                            x); beyond them, the line through the two nearest
  decision::offset READS      -> {os xlo xhi}  from {x d out}: xlo the highest x that read 0,
                                            xhi the lowest that read 1, os = at(READS, mid)
  decision::stats VALUES      -> {mean sigma}  sigma over n - 1
  decision::margins DRAWS     -> dict       from {os dlo dhi} a draw: os_mean, os_sigma,
                                            dlo_mean, dlo_sigma, dhi_mean, dhi_sigma,
                                            margin0 = (os_mean - dlo_mean) / os_sigma,
                                            margin1 = (dhi_mean - os_mean) / os_sigma,
                                            margin (the least), worst0 and worst1 (the least
                                            single-draw os - dlo and dhi - os)
```
Each refuses, with a Tcl error whose message starts with "decision:", a value that is not a
finite number, a point or read of the wrong length, fewer than two points or values, points
at one x (fit, at; at also refuses two reads at one x where it needs them), an answer other
than 0 or 1, no "0", no "1" or a "1" at or below a "0" (offset), fewer than two draws and
offsets that do not vary (margins).

Tests: tests/decision/run.tcl (`make test-decision`, in unit-test). The procs: the line
D = -0.05 + 0.06 x from four points in both orders, and a least-squares line that the ends
would miss; D between, at and beyond kinked reads, sorted, unsorted and reversed; the offset
12 mV of a flip between 0.9 and 1.3 in three orders, and -30 mV below zero; the mean 5 and
sigma sqrt(32/7) of 2 4 4 4 5 5 7 9 (over n, 2, is wrong); margins of 16 and 18 sigma (the low
side the worse) and of 26 and 8 (the high side), each in both orders of the draws with worst0
first and worst1 last and then the reverse; offsets moved towards the "0" side, whose margin0
falls to 11 and then to -1; each refusal. Then the bench run whole on four slices with a
stand-in ngspice (tests/decision/fake_ngspice.tcl, netlist tests/cases/decision_slice.spice):
x = 0.2 + 2e5 g, D = -0.06 + 0.06 x, each slice's offset at the midpoint of one of its last
brackets, so that the figures are hand-worked: D(0.5) -30 mV, D(2) +60 mV, offsets of mean
3.046875 mV and sigma 3.630922 mV with margins 9.10147 and 15.6855 (and of mean 45.234375 mV
with margins 20.7205 and 4.06664), each in both orders of the slices, every offset of the draws
file, the deck's probe names and its ten steps. A sentinel (in the first step and in the
eighth), a slice missing, twice or with five values, a garbled value, a short transient, an
error line, a failed SAE measure, a non-zero exit, an unresolved latch (first and last step),
a "1" below a "0", no reference current, a column current that does not rise, no "1" at all,
equal offsets, a missing variable, header, netlist or ngspice, a netlist with no otp_slice, a
garbled SIGNOFF_VDD and a wrong command line must each stop it with no figure.
