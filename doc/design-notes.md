# Design notes

Each design failure met while building wattsi, with its cause and its fix. Figures are from
schematic simulation unless a note says otherwise.

## Bitcell and array

**Write-trip figure meaningless at sf.** The first write-trip deck gave 69 mV at sf 0.75 V
0 C. During its 400 ns quasi-static wordline ramp, the cell being written slowly discharged
the floating undriven bitline, so the static figure described no real write. The deck now
searches for the least level of a 1 ns flat-top wordline pulse that still flips the cell,
starting from precharged bitlines.

**Cell of the first sizes not writable with margin at ss.** With pass gate 0.30/0.13,
pull-up 0.15/0.26 and pull-down 0.50/0.13, the margin at ss 0.75 V 0 C was 96.7 mV
(`benches/blocks/write_trip.sp`). With about 0.1 V of pass-gate overdrive the flip is slow,
so the margin depends on the pulse length (a 20 ns pulse gave 139 mV). The cell is now pass
gate 0.40/0.13, pull-down 0.60/0.13 and pull-up 0.15/0.30: 112.5 mV at ss (with typical resistors and
capacitors) and 124.8 mV at sf for a 1 ns pulse; at the locked ss corner, with worst-case
resistors and capacitors, 110.7 mV (make review, 2026-12-20).

**WLDN slow.** WLDN rose 381 ps after the wordline at tt and 1.6 to 1.7 ns at sf and fs
0.75 V. The low trip needed a weak four-PMOS stack lifting wide NMOS drains, whose own drain
capacitance slowed it, so upsizing did not help. The first stage is now NOR2: 302 ps at tt
and 1.1 to 1.2 ns at sf and fs.

## Controller and detectors

**Precharge ended with the wordline still up.** The exhaustive check of the controller
equations (`tests/ctrl_explore.tcl`) found WE falling and PRE rising while the wordline was
still high: a slow WLDN that had not yet fallen was read as "wordline down", and a stale WLUP
could raise RB at the next WE+. The wordline senses are now used as a pair: WLEN falls only
on WLUP and not WLDN, and PRE rises and WE falls only on WLDN and not WLUP.

**Acknowledge fell before column 15 was precharged.** PQ (the array precharged and quiet)
was a plain gate, so PDONE's fall was never waited for, and an acknowledge could fall, or a
precharge end, on a PDONE left high from before. PQ is now a C-element, set by PDONE with
RDONE, WOK and WBAD low and reset by PDONE low with RDONE high, and every completion waits
for PQ to have fallen.

**Read acknowledged on a stale RDONE.** RDONE's rise was not waited for in the drive or in
a good read-back, so a late RDONE from a write could complete the next read. The drive's
wordline term and WA's set term now wait for PQ low.

**Read wordline withdrawn before it reached column 15.** WLEN's reset in a read did not wait
for WLUP. It now does.

**Exhaustive check ran out of time.** The first equations made the state space explode past
2.4 million states (over 14 minutes, 3 GB). With the faults fixed and each column kept in a
canonical form (D=0, a change of D swapping the bitlines) it covers 9298 states in 3 s.

**RD 1.1 ns after the bitline crossed Vr.** One skewed detector with a weak long PMOS drove
the data mux, the NOR and the wire. The detector is now two stages, with the mux on the
active-low side and RD = NAND of the two: 0.22 ns at tt.

**C-element reset of 6.6 ns at ss 0.75 V.** The keepers (L = 1 um) fought the deep PMOS
stacks of the four-input C-elements. Keepers of L = 2 um bring it to 2.2 ns, for about 0.1
ns more read time at tt. PMOS stacks of four and five (PQ set, PRE reset, WLEN reset) remain
slow at 0.75 V.

**Stacks of four and five, and a wordline held by the client.** The first controller had
PMOS stacks of four and five devices (PQ set, PRE reset, WLEN reset), whose inner nodes were
driven out of the rails at 0.75 V, and a read wordline that stayed up until the client
lowered RR. The controller was rebuilt from new graphs (doc/ctrl.md): every access ends its
wordline on its own completion (RA+, RE-, WLEN-), the return precharge follows the far-end
WLDN, and no stack is deeper than three devices. Terms of four literals come from small gates
(CLOSEDB, WLUB, WGO, DRV, RBX and their complements), which the exhaustive check takes to
settle before the array moves; with each gate given its own unbounded delay the check found
stale-gate hazards (PRE rising on a stale CLOSEDB over a wordline that had just opened), so
the assumption is stated in doc/ctrl.md.

**Static completion trees read stale across a phase.** The four-input C-element tree became
static NAND and NOR trees (ALLB, NONE into QUIET, WOK, WBADB), three levels with stacks of
at most three. With PQ set by PDONE and QUIET alone, the check found QUIET falling through
WOK+ while NONE stayed stale high, so that PQ rose with a column's detector still set and the
next read completed early. PQ now waits for QUIET and ALLB in both directions (set
PDONE QUIET ALLB, reset their complements), and the check passes (44 checks, 9102 states).

**Controller awake before INIT.** The read bench at tt read word 0 as 0x0000 (8 bit errors):
as the supply came up, INIT stayed low until the sequencer's first clock edge, the new
controller woke with WLEN and WE high, and a stray wordline pulse wrote word 0 while the
preload was fading. Verilator starts every register at 0, which made INIT low. The sequencer
now stores INIT inverted, so that an all-zero register file holds the controller reset; the
read bench then read all its bits right (tt, 1.2 and 1.08 V, schematic).

## Sequencer and co-simulation

**Co-simulation library with no name.** ngspice's `vlnggen` names its output after the first
argument ending in `.v`, so a `.sv` source gave a hidden file `.so`. The make rules link the
top source into the build folder under a `.v` name; Verilator still reads it as
SystemVerilog.

**Header on before the wake.** With PD high from the start, HW_EN and HS_EN rose at the first
clock edge and charged VDDP before the measured wake. Verilator starts every register at 0,
and a PD synchroniser flop at 0 meant PD low. The flop now stores the inverse of PD, so an
all-zero start is OFF.

**Every XSPICE path 1 ns late.** The weak header step started 1.2 ns after PD fell, and a
bench client reacted 2 ns late. The adc bridge, the dac bridge and d_cosim each default to
1 ns of delay. Every bridge and d_cosim model now states its delay.

**A request racing PD could be judged idle.** A request that rose just before PD could miss
the first PD sample, be judged idle at the drain's first edge, and see INIT in the middle of
its access (found by reasoning). The drain now counts idle only from its second edge;
power-down reaches OFF one period later (edge 6).

**Sequencer silent when not irreversible.** Declared with `irreversible=0`, the sequencer's
model never changed an output: d_cosim advances its model only in the extra call that
ngspice gives irreversible models. It keeps `irreversible=1`.

**Two co-simulations crash ngspice.** A bench client written as a second d_cosim model
beside the sequencer's stopped ngspice with a segmentation fault right after the operating
point; so did any two d_cosim instances, even of a two-gate model, while both asked for the
same place among the irreversible models. With distinct places the second model fell out
of step (its outputs never moved, or it reported "XSPICE time is behind vtime" and the run
stopped with a timestep too small), and a client in Icarus reported time reversal whenever
ngspice rejected a timestep. The client is now the deck's own control section
(`build/programs/NAME/client.ctl`, written by `benches/program.tcl`): it sets DC sources
with `alter` and resumes the transient until the macro answers, and bridges give every
setting its edge and delay.

**Timestep too small at every wake and at the first read.** The whole-macro transient
stopped with "timestep too small, cause unrecorded" a few nanoseconds after PD fell, as the
periphery powered up, whenever the largest step was 1 ns or more, and at the first read even
with 0.5 ns steps. With chgtol at 1e-15 C the steps followed the edges and the runs went
through, at 280 accepted time points a read. Part of the trouble was the start itself (next
note); with a clean start the typical corner runs at the default chgtol (1e-14 C) with about
105 points a read (the read deck at tt, schematic). At ss 0.75 V 0 C the first read still
stops with the same message (the read deck at ss, schematic): the step before it was 0.7 ns
long, across the fall of the controller's PRE, and left a node of the controller 0.14 V
above VDD, from which no step converged. With chgtol 1e-15 C throughout, the same two-read
deck ran through at ss and read both words right. Every run at 0.75 V still stops so in the
sign-off (listed with the rows at 0.75 V): 1e-15 C throughout would take about 2.7 times
the time points, which the CI budget cannot take yet.

**Controller metastable at the operating point.** The deck's operating point had WLEN at
0.57 V, WE high and INIT low: before its first evaluation d_cosim drives every output bit
low, and low INIT is "run", so the controller's C-elements and latches settled in the
middle. The transient then began with a wordline half up and the write drivers on. The
wrapper (`rtl/seq_cosim.sv`) now hands out ISO and INIT inverted and `cells/seq.sp` inverts
them back, so that all-zero outputs hold the controller reset.

**Operating point lost on a floating VDDP.** With the header off at the operating point,
VDDP hung on a single `.ic` and the operating point failed in one run in five or so (gmin
stepping, source stepping and the transient operating point all gave up), more often cold:
the read deck at tt 1.08 V 0 C, the march at sf 1.32 V, and a copy with one driver changed.
The final state of one such failure had VDDP at 0.43 V and the periphery in between. The
wrapper now inverts the header enables too, so that all-zero outputs are a state of the
sequencer's wake: header on, ISO and INIT high, Ready low. The periphery is then powered
at the operating point, with no `.ic` on VDDP, and the model takes over from its own off
state at the first time point and wakes. One case still failed, the read deck at tt 1.08 V
0 C; `rshunt=1e12` (1 pS from every node to ground, about 10 nA in all at most) gave the
floating nodes of off stacks a path and it converged. But in the next sign-off run the
operating points of the march at ss, 0.75 and 1.32 V, were still in gmin stepping after 17
minutes. Every bench now ramps VDD up from 0 V in 5 ns: the operating point is that of an
unpowered circuit and converges at once, and the macro powers on and wakes in the
transient. The ramp and the wake from an empty VDDP need chgtol 1e-15 C (with 1e-14 C from
20 ns on, the read deck at tt 1.08 V 0 C stopped at 65 ns); the client keeps 1e-15 C up to
Ready and then returns to the default, about 80 CPU-s more a run than a converging
operating point. Tried at tt 1.08 V 0 C (read) and ss 1.32 V 0 C (march), where the
operating point had failed or hung, and in the pd deck at ff: all power on, wake and read.

**Preload by .ic dearer than the run.** With the 512 cell nodes in `.ic`, the operating
point alone ran for more than four minutes: at every Newton iteration of the operating
point ngspice clears each `.ic` node's matrix row by looking up every other node in it
(`ZeroNoncurRow`), 512 x 10,631 look-ups, and profiling showed 60 to 70 % of the time
there. `uic` is no way out: it skips the operating point, and the kit's MOS devices (OSDI)
take no initial condition from `.ic`, so every cell started balanced near 0.14 V. A 10 uA
current source on each cell's low node set the cells, but from the operating point's
all-zero start such sources drive unloaded nodes far off, and the march's, read's and
write's operating points all failed at tt (gmin and source stepping alike). The benches now
preload with a 10 kohm conductance to ground on each cell's low node (a behavioural source,
linear in the node voltage), held through the operating point and the first nanosecond and
faded out by 2 ns (`build/programs/NAME/preload.sp`). The operating point takes about 500
iterations (20 s) and a read about 30 CPU-s at tt.

**KLU no faster, then a third faster.** On the first netlists the sparse solver took under 15 %
of a run and KLU changed nothing that mattered. On the drawn core's extraction the circuit has
10,927 equations (66,297 non-zeros and 32,904 fill-ins in Sparse 1.3), and factoring took
30 % of a run: the pd deck at ff (3,641 transient iterations, 825 accepted and 173 rejected
time points) took 162.5 s, of which 99.1 s loading the devices, 48.5 s factoring and 10.0 s
solving. With `.option klu` the same deck took the same iterations and time points, 96.7 s,
with 84.0 s loading, 7.4 s factoring and 1.0 s solving (both with four other runs beside it,
2026-12-20). The read bench at ss and the write bench at tt gave the same figures to the last
digit (194.72 mV, 3.354 ns, 4.38289 pJ). The read bench at tt, two copies started side by
side, took 133.9 s with KLU and 196.8 s without, for the same 4,511 iterations (load 115.4
against 123.1 s, factoring 10.4 against 56.9 s, solving 1.4 against 9.6 s). Every
whole-macro deck now solves with KLU.

**Libraries binding to each other's code.** Two Verilator libraries in one process share
class names (vlnggen fixes the prefix), and with global symbols one library's calls bound
to the other's code. Every d_cosim library is linked again with `rtl/cosim.map`, which
exports its entry point alone.

**PD to HW_EN 11 ns late in the flow.** The first constraints gave every output a fifth of
the period as its output budget, HW_EN too, so the 2 ns bound on PD to HW_EN (the weak header
step starts at once) came out at -11 ns of setup slack at the slow corner. HW_EN now has no
output budget of its own; the bound holds with 0.92 ns to spare (flow run, 2026-12-20).

**Synthesis mapped against a zero clock period.** The platform reads the clock period for
ABC from a `set clk_period` line or a numeric `-period` in the SDC; the first SDC named its
period otherwise, and the flow took 0 ps. The SDC now sets `clk_period`.

**Timing script stopped with signal 11.** OpenSTA frees the path ends of one search when the
next search runs, so reading the setup path's figures after the hold search crashed
openroad. `flow/sta.tcl` reads every figure of a path before it searches again.

**Q taken for a leak under ISO at power-on.** The logic bench's isolation monitor ran in the
same time step as ISO's rise from unknown, before the isolation gates had followed it, and
counted one leak. The monitor now judges 1 ps after each change.

**Bounded waits aborted Icarus 13.** A wait written with `fork`, `join_any` and `disable
fork` ran in Icarus 12 but aborted Icarus 13 with an assertion at the end of the run, and
Icarus 12 rejects `continue`. The bench waits by polling every 10 ps and uses neither.

## Benches

**Whole-macro transient with 7 times finer steps.** With any XSPICE device in the circuit,
ngspice lowers the truncation tolerance for the whole circuit from 7 to 1. The benches set
`xtrtol=7` in their control section, which keeps the analog default.

**Idle time as dear as activity.** A whole-macro Newton iteration costs about 45 ms alone and
60 to 80 ms with other runs beside it (3,000 PSP devices), and the benches first ran with 0.5 ns steps at most, so every
nanosecond of idle time cost about half a second, and 40 CLK periods of power-on took 17
minutes. The client now holds PD high for 4 periods (the sequencer's model starts off), the
clock is digital and gated off wherever the sequencer has nothing to do, and the largest
step is 5 ns.

**Figures empty in control scripts.** Vectors made with `let` are lost when a new analysis
plot starts, `>` inside `let` is read as output redirection, and nested `max()` in `let` hung
ngspice. Block benches carry values in `set` variables and compare with `gt`; the
whole-macro benches write waveforms and leave every figure to `benches/figures.tcl`.

**March writes stopped at a truncation tolerance of 15.** With `xtrtol=15` a two-read deck
ran at tt with 68 time points a read against 105, but the march at tt stopped at its first
write with a timestep too small (tt run of `march`, 2026-12-20). The march, read and write
benches keep 7; the wake bench, which only reads and powers down, runs at 15 and went
through at tt. `method=trap` and `reltol=2e-3` stopped at the first read; `abstol=1e-10
vntol=1e-5` and `newtrunc` changed nothing.

**A run with no end.** A macro that stops answering, or a write that retries without end,
kept a run going until the deck's stop time, at about a minute of CPU for every ten
nanoseconds of activity. Each step of a bench's client now carries a bound on its simulated
time (250 ns for a handshake phase, room for a retried write at ss 0.75 V; 2 us for a
sequencer step), and
a step without its answer ends the program; the figures then count the unanswered reads.

**Whole-macro runs dear.** A read costs about 30 CPU-s at tt alone and about 40 with seven
other runs beside it, a write about 2.4 times a read, and every run about a minute for its
operating point and the sequencer's wake. The tt runs of 2026-12-20 took 144 s (read, two
reads), about 16 min (wake) and about 15 min (write) with five runs side by side, against
the plan's 1.5 to 4 CPU-min. The march (48 operations) is the dearest run.

**Power-on two thirds of a read run.** Counted with `rusage` at each step of the read
bench at tt (drawn core, 0.25 ns steps, 1e-15 C, 2026-12-20): power-on up to Ready took
2,952 transient iterations and 958 accepted time points, the first read 341 iterations up to
RA+ and 442 more up to RA-, the second 347 and 429: 4,511 in all, of which the two reads
are 1,559. The write bench at tt 1.2 V (same settings, 2026-12-21): power-on 2,971
iterations, the first write 1,042 iterations and 143 accepted time points up to WA+ and 395
and 51 more up to WA-, the second 998 and 394 (186 points in all); a write costs 1.8 times a
read. The 313 ns from the supply's ramp to Ready are mostly quiet, but every step of
them is at most 0.25 ns. A 64-operation march pays the power-on once; the read, write and
pd benches pay it in every one of their some 70 runs.

**Power-on with the step bound lifted stops.** ngspice sets the largest step again at every
resume: from the `.tran` step, or from a fiftieth of the stop time under `set
nostepsizelimit`, so a client can lift the bound between accesses (the wake bench does,
below). Lifted from 10 ns to Ready in the read bench (40 ns at its 2 us stop), the read runs
at ss took 136 and 117 CPU-s against 165 and 131, and the run at ss 1.08 V 70 C stopped with
a timestep too small at 14.5 ns, as the weak header charged VDDP (2026-12-20). Power-on keeps
the 0.25 ns bound.

**A microsecond of power-down dearer than a read.** The pd deck (1 us, twelve CLK periods
with PD high, 5 ns steps) took 3,641 transient iterations and 998 time points at ff: each of
the clock's 24 edges, 200 ps through 2 kohm into the sequencer's input, cost some thirty
time points at 1e-15 C. With four periods and 0.5 us it takes 1,481 iterations and 438 time points
(43.7 s against 96.7 s, KLU), and the mean over its last 200 ns gives 0.474 uA against
0.477 uA (`signoff sim signoff/wattsi.toml pd --corner ff --samples 0`, drawn core, 2026-12-20).
The sequencer still sees eight edges with PD high.

**Write energy over its limit.** The write bench at tt 1.2 V gave 4.12 pJ per write that
flips all 16 bits against 4 pJ (tt run of `write`, 2026-12-20; the plan budgeted 3 pJ), and
4.50 pJ once every access ended its wordline on its own completion. The energy is taken over
the whole handshake, WR+ to WA-, which holds two precharges, the drive, two wordline pulses
and the read-back of all 16 columns. It is broken down by block and phase under Write
energy (below), and now stands at 4.38 pJ. Open.

**The retry's second drive stops the run.** On a copy whose column-15 write foot is drawn
0.15/1.30 um (`make review-retry`, tt 1.2 V 27 C), the first write drove at 189.2 ns, read
back wrong and drove again at 204.5 ns, as the controller's equations say, and the run
then stopped with a timestep too small at 206.5 ns, inside the second drive. Not yet
looked into; the same message as at 0.75 V (above). That was before the controller's
rebuild.

**The retry copy no longer retries.** On the rebuilt controller, the same copy
(`make review-retry`, tt 1.2 V 27 C, extracted core, 2026-12-20) ran to its end at 226.7
ns with 2 drive pulses for 2 writes, WA up after each (198.5 and 212.0 ns), 0 bit errors of
32, and a write time of 10.37 ns (7.42 ns without the fault in the write-energy runs,
schematic core). The drive now lasts until every column's detector sees its driven bitline
low, so a weak write foot only stretches the drive (6.2 ns at column 0) and the cell is
written on the first pulse: the controller waits for the slow column, as it should. The
copy therefore shows no retry. Open: the retry needs a fault that leaves a cell unflipped
after a complete drive and wordline pulse, so that its read-back is wrong.

**The retry on transistors.** A copy whose write bench flips word 0's column-15 cell back
once, just after its first drive and wordline pulse (`tests/faults/column15_flipped_back.patch`,
`make review-retry`, extracted core, 2026-12-21), retries as the equations say: the
read-back is wrong in column 15, the controller drives again, the second read-back is right
and WA rises, with 0 bit errors. The retry costs a precharge, a drive, a wordline pulse and
a read-back: 11.4 ns at tt 1.2 V (19.9 against 8.5 ns) and 89.2 ns at ss 0.75 V 0 C (154.0
against 64.8 ns).

**A retried write outruns the client's bound at ss 0.75 V.** In the first run of that copy
at ss 0.75 V 0 C, the client gave up on the retried write 100 ns after WR rose, when the
second drive had just started (at 93.3 ns), and reported it unanswered. The bound on one
handshake (`benches/program.tcl`) is sized for one attempt, and a write that retries once
takes 154 ns there. The bound is now 250 ns for every bench, which leaves room for one
retry at the slowest corner; it only sets how long a client waits for an answer, and costs
nothing while the macro answers. The read figures at tt came out the same to the last digit;
the wake times moved by up to 0.2 ns (310.6 to 311.9 ns against 310.7 to 311.7 ns, CI of
commit 4880402), the deadlines of its reads being the only change to the wake's deck.

**A Ready glitch in the supply ramp voids the read at ss 0.75 V.** In the read bench at ss
0.75 V 0 C (extracted core, 2026-12-20), Ready crossed half the supply at 3.90 ns and fell
at 4.02 ns while VDD was still ramping, and RA did the same at 4.27 ns. `benches/figures.tcl`
cuts the waveforms at the first rise of Ready, so it took the glitch of RA for the first
acknowledge and failed with "ra rises before rr"; signoff then has no figure for the run.
Read from Ready's lasting rise (313.2 ns), the same waveforms give 0 bit errors, a 194.7 mV
margin (column 15) and a 15.19 ns access. The cut now starts at the first rise of Ready at
or after 10 ns, when the supply has settled and the client starts to watch Ready.

**Every wake run stopped at 1.08 V.** With the client loosening the truncation tolerance to
15 once Ready had risen, all ten runs of the wake bench at 1.08 V stopped with a timestep
too small, at a read after a power-down or after the 2 us idle (CI of 2026-12-20, commit
438c5b9), although the same reads ran through in the read bench at 7 at every corner. The
wake bench then kept 7 throughout. Since the accesses of every bench step at most 0.25 ns at
1e-15 C, every client sets 30 once Ready has risen, the wake bench's too, and its runs go
through (below).

**A wait that ended on time and was taken for a miss.** A wake run at ff 1.08 V 0 C ended its
program after the 250 ns wait that follows Ready's fall: the stop was set with the bound as
ngspice prints it, to six digits (1.62521e-06), and the transient stopped there, a few
picoseconds short of the full-precision bound that the client then tested, so the client
read the wait as unanswered. A time wait is now tested against its bound less 1 ns.

**The wake run at tt 1.08 V 0 C stopped at its first read after the idle.** In the sign-off
of 2026-12-20 (default solver, 5 ns steps at most) it stopped at 5.00226 us with a timestep
too small, cause unrecorded. Rerun with every node saved, it stopped at the same time, at the
first step of RR's rising edge: the request's bridge event at 5.002261 us, reached after
5 ns steps through the idle and steps of 0.32, 0.50, 1.00 and 0.30 ns. From a first step of
30 ps every attempt failed, down to 6.25e-21 s (1,212 iterations at that point). At the last
accepted point no node stood more than 35 mV above the supply (the controller's j3, 1.115 V)
or 74 mV below ground (a C-element tree stack node, -0.059 V); these are stack nodes
bootstrapped by the last accesses and relaxing slowly at 0 C, and no node floats. With KLU,
from the same state (within 50 uV) and the same steps, the run went on and met all three
rows (311.47 ns, 0 bit errors, 256 bits). With KLU and the bound lifted in the dwells but
5 ns elsewhere, it stopped again at the first step of the first request after the idle
(5.02157 us, after steps of 16, 5 and 0.30 ns). There, `show` after the stop gave NaN
voltages and currents at 3,184 of the 3,198 PSP devices for the last Newton iterate, and a
rerun with the floating-point invalid-operation trap on caught the transient's first invalid
operation inside the PSP model's evaluation (psp103.osdi), in that step. So the numerics are
at fault, not the circuit: the model returns NaN at some iterate of that step, and every
shorter step starts again from the NaN. The device and its bias are not found. Both stops
came at a request's first edge after steps of 1 to 16 ns; none of the runs recorded here of
the read, write and march decks, whose steps never exceed 0.25 ns (at 1e-15 C), stopped at a
request's first edge. The wake bench now bounds its steps as they do, 0.25 ns, through the
power-on, every access and a 2 ns settle before every request, and lifts the bound to 160 ns
between accesses (benches/program.tcl). It ran through
at tt 1.08 V 0 C: 311.38 ns, 0 bit errors, 256 bits (`signoff sim signoff/wattsi.toml wake
--corner tt --samples 0`, schematic periphery, extracted core).

| tt 1.08 V 0 C, KLU | stop | time points (rejected) | transient iterations | CPU-s |
|---|---|---|---|---|
| 5 ns bound throughout | runs through | 5,106 (943) | 22,642 | 682 |
| 0.25 ns in accesses, 160 ns between | runs through | 5,095 (934) | 22,690 | 583 |

The CPU times were taken with six to eight other runs on the machine; the iterations are the
fair measure, and they are the same within 0.2 %. The power-on, at 0.25 ns, now takes 947 time
points against 316, and the idle, dwells and wakes together about 630 fewer. All ten runs
of the rows then met them (`signoff sim signoff/wattsi.toml wake --corner C --samples 0`
for each corner, two runs at a time, schematic periphery, extracted core, 2026-12-21):

| corner, 1.08 V | wake time (ns) | bit errors | bits read | time points | transient iterations | CPU-s |
|---|---|---|---|---|---|---|
| tt 0 C | 311.38 | 0 | 256 | 5,095 | 22,690 | 583 |
| tt 70 C | 311.67 | 0 | 256 | 4,997 | 21,860 | 564 |
| ss 0 C | 311.15 | 0 | 256 | 5,336 | 24,142 | 606 |
| ss 70 C | 310.73 | 0 | 256 | 5,196 | 23,252 | 582 |
| ff 0 C | 311.01 | 0 | 256 | 4,989 | 21,761 | 504 |
| ff 70 C | 311.72 | 0 | 256 | 4,823 | 20,963 | 484 |
| sf 0 C | 311.60 | 0 | 256 | 5,049 | 22,579 | 531 |
| sf 70 C | 311.43 | 0 | 256 | 4,981 | 21,865 | 518 |
| fs 0 C | 311.14 | 0 | 256 | 5,181 | 23,003 | 542 |
| fs 70 C | 311.45 | 0 | 256 | 5,025 | 22,091 | 519 |

One run a corner: the NaN in the model has no known cause, so a later stop at a request that
follows the settle would say that the 0.25 ns bound does not remove it either.

**PD late with the bound lifted.** The first run with the bound lifted gave a wake time of
310.10 ns against 311.47 ns. A setting reaches its bridge only at the next time point, which
with the bound lifted came later, so PD fell about 1.4 ns later after its CLK edge (by the
difference in wake time; 1.3 to 1.4 ns after the edge before), and the wake was counted
from a later fall. The client now waits 0.2 ns after
each PD setting, which lands a time point there.

**Second SNM curve a copy of the first.** The first SNM deck wrote the same half cell twice:
the sweep limits, made with `let` in the plot of an operating point, were not in the first
sweep's plot, so the second `dc` was refused and `wrdata` wrote the first sweep again. The
limits now come from `.csparam` (VDD and VDD/1000), which every plot sees, and the
post-processor refuses a response that rises with its sweep, which no half cell gives.

**Both halves of the SNM cell from one instance.** Two bitcell instances, one a half,
would take two mismatch draws, and the butterfly would pair halves of different cells. The
deck breaks the loop of one instance from outside: a 1 mohm path forces q while qb is read,
then the paths are swapped with `alter` (the open one is 1 Tohm) and qb is forced. A run
keeps its draw across both sweeps.

**Read SNM at 1.08 V.** The read_snm row gives 166.0 mV, mean less three sigma of 50
samples at tt 1.08 V (nominal 199.9 mV, sigma 8.8 mV; `signoff sim signoff/wattsi.toml snm
--corner tt --at vdd=1.08 --samples 50`, schematic, 2026-12-20). The row is held at tt
alone. The same 50 samples give 113.3 mV at ff and 122.6 mV at fs, at 1.08 V and 70 C.
Nominal at each corner's own supply, the least is 129.1 mV, at fs 0.75 V 70 C.

**Sine slot times lost with every node saved.** Rerun with `.save all` to find a failing
node, the sine bench stopped placing its operations: the second slot's wait failed with
"Syntax error parsing breakpoint specification" and the transient ran on to its stop time.
The client's vector for the sine's start and the node that carries it to the supply source
had the same name, `sinestart`, and with every node saved the node's waveform took the
vector's place. The client's vector is now `sineorigin`.

**Sine bench stops in its fourth write.** At tt (`signoff sim signoff/wattsi.toml sine
--corner tt --samples 0`, schematic, 2026-12-20) the run stops with a timestep too small at
1.5338 us, 21 ns into the fourth write (word 12, 0xCC33, requested at 0.927 V on the rising
side of the sine, 0.950 V at the stop). WR had fallen and WA was high; in the last 0.25 ns
step WLEN fell from 0.86 to 0.34 V and the controller's RBB rose from 0.02 to 0.57 V, with
row 12's wordline still up. The six operations before it completed and read back 48 bits
with no error; the write at 0.771 V took 35.6 ns. At the stop, nodes that float between
events stood up to 0.24 V above the 0.95 V supply: internal nodes of the controller's PMOS
stacks (q1, q2, f3, up to 1.19 V), its keeper-held PRE node (1.09 V), the C-element tree's
stacks (1.16 to 1.19 V), the decoder's stacks (1.05 V, and -0.15 V in NMOS stacks) and
bitline 15 (1.01 V). They keep the charge of the 1.2 to 1.32 V half of the period while the
supply falls at up to 1.25 mV/ns. With chgtol at 1e-15 C through the sine, the run stopped
earlier, at 621.6 ns, in the first read (1.30 V). The macro left idle on the sine (a run
whose client stalled after its first write) ran 2.5 periods to 4 us without stopping. Open,
with the controller.

**The sequencer's bridges at the corner's VDD.** The sequencer's input bridges switch at
half the corner's VDD and its output bridges drive the output buffers at that VDD (1.2 V
at tt), whatever the supply is at the moment (`cells/seq.sp`). On the sine the kit buffers
on either side restore the levels, so the sequencer still works, but its buffer inputs sit
up to 0.45 V above their supply near 0.75 V, and its thresholds do not follow the supply.

**Cost of the two benches.** The SNM run is two DC sweeps of 1001 points: about 0.3 s and
4,142 Newton iterations a sample, 10 s for the 50 samples on two cores. The sine run, up
to its stop at 1.53 us, took 401 CPU-s alone, with 2,153 accepted and 733 rejected time
points and 16,613 transient Newton iterations (`rusage all`), for six operations, power-on
and wake.

**Timestep too small at 0.75 V, again with the three-deep controller.** The read deck at
ss 0.75 V 0 C still stopped in its first read, as the return precharge began (PRE's node and
PREN moving 0.3 to 0.45 V in the last accepted step of 0.46 to 0.7 ns). The step that
failed was cut by 8 from the least step (5e-20 s, one eighth of it is the 6.25e-21 s that
ngspice prints), so Newton failed at every step size: a failure to converge, with no node
recorded by the kit's compiled model. At the last accepted point the inner nodes of idle
NAND3 and NOR3 stacks of the completion trees sat at -0.35 and +1.06 V against a 0.75 V
supply, and a few controller stack nodes at -0.27 V. Tried on the same deck (schematic
periphery, extracted core, one run each):

| setting after Ready | ss | sf | fs | tt | ff | transient iterations a read |
|---|---|---|---|---|---|---|
| chgtol 1e-14 C, trtol 7 (before) | stops (one deck), runs (another) | | | runs | | 724 (tt), 908 (ss) |
| chgtol 1e-14 C, trtol 15 | stops | stops | stops | runs | runs | 576 to 595 |
| chgtol 3e-15 C, trtol 15 | stops | runs | runs | runs | runs | 824 to 900 |
| chgtol 1e-15 C, trtol 15 | runs | runs | runs | runs | | 1118 (tt) to 1303 (ss) |
| chgtol 1e-15 C, trtol 20 | runs | runs | runs | | | 1012 to 1111 |
| chgtol 1e-15 C, trtol 30 | runs | runs | runs | | | 773 to 924 |
| chgtol 1e-16 C, trtol 30 | runs | | | runs | | 1268 (tt), 1516 (ss) |
| chgtol 1e-14 C, trtol 15, rshunt 1e10 | stops | stops | stops | | runs | 576 |
| cshunt 1e-16 F | stops in power-on | | | | | |
| maxord 1 | ngspice crashes | | | | | |
| itl4 100 | stops at the same time | | | | | |
| trap | stops | | | runs | | 574 (tt) |

The d_cosim delay (10 to 100 ps) and a band on the sequencer's input bridges each moved the
stop, but a later try at 300 ps stopped again. At the default charge tolerance a femtofarad
node may carry 10 V of error before the truncation test sees it, so steps of half a
nanosecond cross the fast edges of the controller whole.

With PQ waiting for both trees, the read deck was tried again on all five corners (one run
each), and then with the largest step cut from 5 ns to 0.25 ns:

| largest step, setting after Ready | tt | ss | sf | fs | ff | iterations a read |
|---|---|---|---|---|---|---|
| 5 ns, chgtol 1e-15 C, trtol 30 | runs | stops in power-on (41 ns) | stops in the second read | runs | runs | 688 to 808 |
| 0.25 ns, chgtol 1e-14 C, trtol 30 | stops at the first access (write deck) | runs | runs | runs | | 608 to 894 |
| 0.25 ns, chgtol 1e-15 C, trtol 30 | runs (read and write decks) | runs | runs | runs | | 736 to 790 |
| 0.25 ns, chgtol 1e-14 C, trtol 30, reltol 1e-4 | runs (write deck) | | | | | 1668 |

The whole march (64 operations) ran to its end at ss and sf 0.75 V with 0.25 ns steps at
the default charge tolerance: 0 bit errors and 512 bits read at both, 2002 CPU-s at sf
(`signoff sim signoff/wattsi.toml march --corner sf --at vdd=0.75 --samples 0`, extracted
core, 2026-12-20; at ss the figures were taken again after the fix to Ready's glitch in the supply ramp,
as the first pass had started from it). The stop at the first write's drive at tt came
after the same number of iterations with
itl4 at 40, gmin at 1e-10, or abstol and vntol loosened, so it is no Newton iteration limit:
each attempt fails at once, with no node recorded. The 0.25 ns step with the charge
tolerance of 1e-15 C is the only setting that ran every deck tried; power-on then takes
about 3,000 iterations against 1,700. The march, read, write, sine and DR-1 decks take it.
The wake bench keeps 5 ns steps for its microseconds of idle, where 0.25 ns steps would
cost twice the run; its rows are at 1.08 V, where no wake run has stopped early. These
are one run a setting and corner; a later stop at another corner would say that the
failure still has a cause in the circuit or the models that none of these settings
removes.

**The write at ss 1.08 V 0 C stops with KLU.** In the sign-off of 2026-12-21 (commit
3adbb74), the first with KLU, the write bench at ss 1.08 V 0 C wrote both words and read the
first back (RA+), then stopped with a timestep too small at 234.44 ns, before RA fell; in
the sign-off of 2026-12-20, without KLU, the same run went through (14.11 ns). Its only row
is the stretch row write_time, which gates nothing and which the sign-off prints as not
measured there. The solver changes the last digits of every iterate, and with them which
step meets the model's NaN (above): a stop that no setting yet removes.

**The NaN follows a diverging Newton iteration.** The write at ss 1.08 V 0 C, rerun
(`signoff sim signoff/wattsi.toml write --corner ss --at vdd=1.08 --at temp=0 --samples 0`,
drawn core, 2026-12-21), stopped at the same 234.44 ns. A debugging wrapper around the kit's
psp103.osdi, kept outside the project, logged for every Newton iteration the largest
terminal voltage handed to a transistor, and every device that returned NaN from finite
voltages. The failing step (234.44 to 234.60 ns) falls in the return precharge after RR fell,
with the precharge gate already low. Its first five iterations stayed within the rails; then
the largest voltage grew from 2.2 V (column 15's output latch, its pass gates into badb) to
7.3 V (the latch's RD stack), 49 V (isolation), 3,000 V (a completion tree), 1.3e7 V (the
core). At 2.6e8 V the model returned NaN in two PMOS of the wordline sense. So Newton
diverges, and the NaN is its result, not a fault of the model at a real bias. PSP103 bounds
no step of its terminal voltages (no `$limit`), and ngspice starts each shorter retry from
the last iterate. Its built-in devices would restart from a predicted value; the OSDI
devices do not, so every shorter step starts from NaN. With KLU, ngspice factors every
iteration in the pivot order that it chose at the first time point, on the unpowered macro.
The default solver pivots again when a pivot grows small, which may be why the run went
through without KLU. Tried on the same deck:

| setting | result | cost |
|---|---|---|
| itl4 6 or 40 (default 10) | stops at 234.44 ns, the same step | |
| largest step 0.1 ns (0.25 ns before) | runs to its end: write time 14.09 ns (14.11 ns without KLU), 0 bit errors of 32 | read deck at tt: 6,626 Newton iterations against 4,511 (+47 %) |

The sign-off's hour cannot take 47 % more iterations in every bench. The three write runs
known to stop at 0.25 ns (ss 1.08 V 0 C; sample 13 at sf 0.75 V 0 C; tt 1.08 V 27 C) all ran
to their end at 0.1 ns (14.09 ns, 39.46 ns and 10.94 ns of write time, 0 bit errors in each,
2026-12-21). The write bench, where every stop recorded at 0.25 ns came, now steps at most
0.1 ns: 9,495 Newton iterations against 7,338 at tt 1.2 V (+29 %), with the same figures
(8.52 ns, 4.39 pJ against 4.38). The other benches keep 0.25 ns. Counted at every answer
of the same run (`rusage traniter accept rejected` after each resume, tt 1.2 V, 2026-12-21),
the whole increase is the power-on: 5,124 iterations and 2,050 accepted time points up to
Ready, against 2,971 at 0.25 ns. An operation costs what it did: the first write 1,444
iterations and 196 accepted points (WR+ to WA-), the second 1,350 and 185 (1,437 / 194 and
1,392 / 186 at 0.25 ns), and each read back 800 / 108 and 777 / 112.

**A mismatch sample of the write stops.** In the write bench with 20 mismatch samples at sf
0.75 V 0 C (`make review-write-mismatch`, drawn core, 2026-12-21), sample 13 stopped with a
timestep too small at 266.49 ns, in its second write (word 15), as column 15's precharge
turned on after the drive pulse; the nominal run and the other 19 samples ran through with 0
bit errors. The same deck by hand (the kit's mismatch sections, seed 13) stops at the same
266.49 ns; with a largest step of 0.1 ns it runs to its end, 0 bit errors of 32 and 39.46 ns
(2026-12-21). The stop stands with the others on the open list.

**A write at 27 C stops as PQ flips.** The write bench at tt 1.08 V 27 C, run outside the
sign-off for the datasheet's energy curve (its rows run at 0 and 70 C), stopped with a
timestep too small at 190.17 ns, in its first write, with KLU and without it alike (drawn
core, 2026-12-20). Rerun with every node saved: in the last accepted step (155 ps) the
controller's PQ fell from 1.10 to 0.55 V and PQB rose from 0.57 to 0.91 V, as QUIET and
ALLB fell; the inner nodes q1 and q3 of PQ's NMOS set stack, cut off with PDONE low, had
been pulled to -0.40 V by their falling gates, and the inner nodes of the QUIET tree's
NAND and NOR stacks stood at -0.28 and +1.33 V against a 1.08 V supply. The next step then
failed to converge at every size. The same picture as at 0.75 V: a regenerative node in
the middle of its flip while stack nodes sit outside the rails. Not mended; the locked
corners' write runs go through.

**A power-down current under a nanoamp taken for a wrong unit.** The pd bench at ss 0.75 V
0 C with best-case resistors and capacitors gave 0.00092 uA (`make crossed-macro`, schematic
periphery, extracted core, 2026-12-21), and signoff left pd_current unmeasured there: it
takes a figure a thousand times under its limit for one printed without its prefix. The
figure is in microamperes like the others: the other cold 0.75 V corners give 0.0037 (fs)
and 0.0046 uA (sf). `benches/crossed.toml` now lists i_pd_ua as printed, and
`benches/crossed_table.tcl` judges it against 1 uA in any case. The sign-off runs pd at
1.32 V and 70 C only, where the least is 0.015 uA (ss, CI of 2026-12-21).

**Controller deck hung at 0.75 V.** The controller's block deck gave no figures at ss, sf
and fs 0.75 V: its client changed D at a fixed 55 ns, while the first write (37.8 ns at ss)
was still in its read-back, so the read-back disagreed, the write retried with the new D
and the next request found WR still high. The client now spaces its schedule five times
wider below 1 V, and the deck fails when a handshake outlasts its slot.

**Decoder deck loaded with the old cell.** The decoder's wordline load still had the first
cell's 0.30 um pass gates and 47 um of wire. It now has the 0.40 um pass gates and the
wordline wire of the wordline sense's deck (56 um, 40 ohm): WLEN to the far end takes
245 ps at tt 1.2 V.

**A node named like a parameter.** In the isolation deck, `let half = vdd / 2` in the
control section took the node `vdd`, a whole waveform, for the supply parameter, and every
`meas` with `val=$&half` failed. Decks with a node called `vdd` pass the supply to the
control section under another name (`.csparam supply={vdd}`).

**The march does not fit the sign-off.** In the sign-off run of 2026-12-20 (0.25 ns steps,
1e-15 C), the eleven march runs started first, eight side by side; after 15 minutes they had
done 7 to 12 of their 64 operations each (ss 0.75 V the fewest, all of them writes, which
come first). A Newton iteration of the whole macro takes about 21 ms alone and 40 to 45 ms
with seven other runs beside it, and an operation takes 700 to 1,800 iterations. The
sign-off stops the march after 5 minutes and its rows stand open; `make march` runs it in
full. Three attempts to make it fit, each recorded above:
1. Bench costs (first cut): the clock gated off while the sequencer waits, 5 ns steps in
   idle, power-on from an unpowered start: 38 to 41 CPU-min a run for 48 operations, with
   the 0.75 V runs stopping early.
2. Step and tolerance settings (the tables under "Timestep too small at 0.75 V"): every
   setting cheaper than 0.25 ns steps at 1e-15 C stopped some deck, and that setting costs
   about twice the time points of the default.
3. The solver and the dearest overheads: KLU (a third less CPU for the same iterations), the
   pd deck cut to 41 % of its iterations. The whole march at tt 1.2 V then took 2,305
   CPU-s (38 CPU-min) for 64 operations with seven to nine runs beside it, 0 bit errors
   and 512 bits (`signoff sim benches/review.toml march --corner tt --at vdd=1.2 --samples
   0`, drawn core, 2026-12-20); at sf and ss 0.75 V it took 2,002 and 2,799 CPU-s before
   KLU. With KLU, two or three such runs beside other work: fs 0.75 V 2,149 CPU-s, ff 1.32 V
   1,977, ss 1.32 V 1,868, tt 1.32 V 1,831 and fs 1.32 V 1,901, each with 0 bit errors and
   512 bits read (2026-12-20 and 21); with three side by side, tt 0.75 V 2,194 s of
   analysis, ff 0.75 V 1,986 and sf 1.32 V 2,120, each with 0 bit errors and 512 bits read
   (2026-12-21). All eleven runs of the march rows have now run in full outside CI.
Analysis: eleven runs at 30 to 45 CPU-min come to 330 to 500 CPU-min, the other rows to
about 250, against 480 CPU-min of 8 cores in 60 minutes; the longest run alone would take
most of the hour. The march fits only with the cost of an operation cut by more than half
again: fewer devices evaluated per iteration (the periphery holds half of the 3,044), or
fewer iterations per time point (4 to 5 in the accesses, against 2 to 3 that a quiet
circuit takes).

## Power header and isolation

**Strong header step dropped 7 to 11 % at 0.75 V.** The header bench's strong step (a
470 ohm peak load on VDDP) dropped 3.9 to 4.5 % at 1.2 and 1.32 V, but 7.0 % at sf, 9.8 % at
ss and 10.8 % at fs, all 0.75 V, and 11.3 % at fs 0.75 V 0 C (first run of `make crossed`,
schematic). The 96/0.15 um PMOS had been sized at tt 1.2 V, where it has 0.8 V of
overdrive; at 0.75 V with the slow PMOS it has about 0.3 V. It is now 320/0.2 um: 3.9 % at
fs 0.75 V 0 C, the worst of the 13 corners, and 1.4 to 1.9 % at 1.2 and 1.32 V. L = 0.2 um
holds its off current to 0.45 nA/um at ff 1.32 V 70 C, so the header leaks 143 nA there
against 101 nA before, inside its 0.3 uA share of the power-down limit. With it the pd
bench gives 0.486 uA at ff 1.32 V 70 C (0.449 uA before), and the wake bench at ss 1.08 V
0 C gives 311.4 ns, 0 bit errors in 256 and 0.26 mA at the strong step (`signoff sim
signoff/wattsi.toml pd --corner ff --samples 0` and `signoff sim signoff/wattsi.toml wake
--corner ss --samples 0 --at vdd=1.08 --at temp=0`, schematic, 2026-12-20). The other
corners of pd and wake were not rerun.

## Write energy

`make energy` breaks a write that flips all 16 bits into blocks and phases at tt 1.2 V 27 C.
It runs the write bench's harness and client on a copy of the macro that
`benches/energy.tcl` makes from `cells/wattsi.sp` and `cells/core.sp`, in which every
instance's VDD and VDDP pins are fed through a 0 V source of their own; the program is the
write bench's last directed write (word 3) and its two flipping writes (words 4 and 5) from
the same preload, both read back. The table is that of the dearer flipping write. The phases
run from WR+ to the first WLEN+ (drive), to PRE+ (wordline pulse), to PRE- (precharge), to
the next PRE+ (read-back) and to WA- (return precharge). The header's row is what the header
passes to VDDP less what the VDDP blocks draw, that is the decap's exchange with them and
the header's drivers. The floor is the part of a block's current that lasts 0.5 ns or more
(the current opened and then closed over a 0.5 ns window), against edges of 0.1 to 0.3 ns at
tt. The script refuses a write with a retry, and a netlist whose sources do not carry the
whole supply charge. A run takes about 3.5 CPU-min.

After the changes below (`make energy`, schematic, 2026-12-20), in pJ:

| block | drive | wordline pulse | precharge | read-back | return precharge | total | floor |
|---|---:|---:|---:|---:|---:|---:|---:|
| precharge row | 0.076 | 0.004 | 0.697 | 0.076 | 0.636 | 1.490 | 0.176 |
| output latches and detectors | 0.402 | 0.004 | 0.076 | 0.400 | 0.074 | 0.957 | 0.169 |
| completion trees | 0.110 | 0.000 | 0.193 | 0.114 | 0.191 | 0.608 | 0.072 |
| controller | 0.119 | 0.157 | 0.049 | 0.220 | 0.050 | 0.595 | 0.332 |
| decoder | -0.004 | 0.120 | -0.001 | 0.116 | 0.000 | 0.232 | -0.012 |
| wordline sense | 0.000 | 0.097 | 0.000 | 0.098 | 0.000 | 0.194 | 0.003 |
| write drivers | 0.146 | 0.016 | -0.049 | 0.049 | -0.048 | 0.113 | 0.000 |
| array | 0.000 | 0.060 | 0.000 | 0.000 | 0.000 | 0.060 | -0.004 |
| sequencer | 0.013 | 0.000 | 0.004 | 0.020 | 0.005 | 0.043 | -0.006 |
| isolation | 0.005 | 0.000 | 0.007 | 0.017 | 0.011 | 0.040 | -0.002 |
| header and decap | 0.011 | 0.017 | -0.028 | 0.034 | 0.003 | 0.037 | n/a |
| all | 0.879 | 0.475 | 0.949 | 1.146 | 0.922 | 4.370 | 0.728 |
| floor of the blocks | 0.054 | 0.099 | 0.172 | 0.239 | 0.165 | 0.728 | |
| floor at the VDD pin | 0.790 | 0.400 | 0.788 | 1.035 | 0.780 | 3.793 | |
| length (ns) | 1.766 | 2.353 | 1.263 | 3.042 | 1.455 | 9.879 | |

Before them, with the output latches of the first cut (same bench and day):

| block | drive | wordline pulse | precharge | read-back | return precharge | total | floor |
|---|---:|---:|---:|---:|---:|---:|---:|
| precharge row | 0.075 | 0.004 | 0.702 | 0.077 | 0.630 | 1.489 | 0.164 |
| output latches and detectors | 0.417 | 0.004 | 0.105 | 0.425 | 0.107 | 1.058 | 0.185 |
| completion trees | 0.113 | 0.000 | 0.191 | 0.111 | 0.197 | 0.612 | 0.072 |
| controller | 0.118 | 0.158 | 0.050 | 0.221 | 0.049 | 0.596 | 0.346 |
| decoder | 0.004 | 0.121 | -0.001 | 0.117 | 0.000 | 0.241 | -0.006 |
| wordline sense | 0.000 | 0.100 | 0.000 | 0.099 | 0.000 | 0.199 | 0.001 |
| write drivers | 0.144 | 0.015 | -0.049 | 0.050 | -0.048 | 0.113 | -0.002 |
| array | 0.000 | 0.061 | 0.000 | 0.000 | 0.000 | 0.061 | -0.004 |
| header and decap | 0.016 | 0.017 | -0.027 | 0.040 | 0.006 | 0.052 | n/a |
| isolation | 0.005 | 0.000 | 0.007 | 0.018 | 0.011 | 0.040 | -0.001 |
| sequencer | 0.012 | 0.000 | 0.004 | 0.019 | 0.005 | 0.040 | -0.009 |
| all | 0.906 | 0.480 | 0.981 | 1.176 | 0.957 | 4.500 | 0.746 |
| floor of the blocks | 0.044 | 0.100 | 0.180 | 0.249 | 0.172 | 0.746 | |
| floor at the VDD pin | 0.806 | 0.408 | 0.841 | 1.055 | 0.835 | 3.947 | |
| length (ns) | 1.780 | 2.372 | 1.284 | 3.049 | 1.457 | 9.942 | |

The blocks' totals agree with the write bench's figure to 0.01 pJ (4.504 and 4.379 pJ,
`signoff sim signoff/wattsi.toml write --corner tt --samples 0`, schematic, 2026-12-20).

**Floor at the supply pin from the decap.** At the VDD pin the current never fell below 0.11
mA through a write, which looked like a static current. Measured at each block's own pin,
the floor is 0.73 of the 4.37 pJ, against 3.79 pJ at the VDD pin: the header and the 10 pF
decap spread every edge's charge over about 0.5 ns, so the pin shows the switching charge as
a floor. The blocks' own floor is mostly the controller's (0.33 pJ): its WLEN, PQ and PRE
nodes move through edges of 0.4 to 0.7 ns (WLEN's node rises over 0.7 ns at the end of the
wordline pulse) while their output stages draw current, and the decoder draws 0.1 mA through
WLEN's slow fall. The output latches draw 2 uA between edges (median over a write, all 16
columns): the crowbar suspected in their skewed inverters is small at tt, 2.4 fJ more a
column for a bitline that falls in 1.5 ns than for one that falls in 0.1 ns, though 13 fJ at
ff 1.32 V (`benches/blocks/outlatch_column.sp`). No change; the controller's nodes are the
place to look.

**Output latches 24 % of a write.** Every column's GOOD and RD rise in the drive and again
in the read-back and fall in both precharges: 34 fJ a column for each such cycle at tt, of
which 15 fJ charges the trees' first gates and the wires, and the rest the column's own
nodes. The output stages and pass gates were sized above their loads. They are now sized to
them (GOOD and BAD 0.4/0.2 um, RD 0.4/0.3 um, pass gates 0.2/0.15 um), which gives 30 fJ a
column and 14 ps less from the bitline to GOOD at tt; the trip devices are as they were, so
the latch and detector trips are unchanged at every corner and RD's moved by less than 0.1
mV (trip deck at the five corners). A smaller set and clear stack and foot (0.3 and 0.4 um)
saved another 0.25 fJ, but at ss 0.75 V the latch then took 2.3 ns to set and did not clear
before RE closed, 1.5 ns after BL reached 0 V, so they stay. The 38 devices of a column
stay: each node of the chain from the bitline to the trees is needed for a trip, a polarity
or the D selection. The column bench, `make -f benches/review.mk
build/review/outlatch_column/CORNER/ok`, gives:

| corner | energy, bitline falls (fJ) | energy, bitline rises (fJ) | BL to GOOD (ps) | BLB to QI set (ps) |
|---|---:|---:|---:|---:|
| tt 1.2 V 27 C | 28.0 to 26.2 | 6.1 to 4.3 | 241 to 227 | 256 |
| ss 0.75 V 0 C | 10.6 to 9.9 | 2.5 to 1.8 | 1599 to 1435 | 1656 |
| ff 1.32 V 70 C | 35.2 to 32.7 | 8.8 to 6.2 | 180 to 171 | 156 |
| sf 0.75 V 0 C | 10.8 to 10.1 | 3.1 to 2.4 | 936 to 818 | 1117 |
| fs 0.75 V 70 C | 11.0 to 10.3 | 3.1 to 2.5 | 860 to 804 | 1035 |

The write energy fell from 4.50 to 4.38 pJ and the write time from 7.45 to 7.42 ns (write
bench at tt 1.2 V, 0 bit errors in 64); read access is 1.91, 2.45 and 2.44 ns and the read
margin 501, 430 and 457 mV at tt 1.2 V, 1.08 V 0 C and 1.08 V 70 C (read bench, schematic,
2026-12-20), against 1.92, 2.43 and 2.47 ns and 502, 434 and 457 mV before.

**What is left above 4 pJ.** The other 3.41 pJ lie outside the output latches. The precharge
row's 1.49 pJ is two full swings of the 16 driven bitlines: in the read-back the bitlines
are near 0 V by the time ALLB falls, and the wordline is down at the far end 1.3 ns later,
so the return precharge restores the whole swing (0.64 pJ). The completion trees' gates load
GOOD and RD more than the wires do (9 against 6 fJ a column): a trial copy with every tree
gate at half its width gave 4.01 pJ (trees 0.61 to 0.36 pJ, output latches 0.96 to 0.82 pJ)
and a write window 0.17 ns longer (`make energy` on the copy, schematic). A copy with the
wordline sense's first stage at half width gave the same 0.19 pJ for the sense, so its
energy is not drawn there. The controller's 0.60 pJ is discussed above.

**Latch slow to set at 0.75 V.** QI rises only through the latch's 0.15/0.26 um pull-up, so
at ss 0.75 V 0 C the latch sets 1.7 ns after BLB passes half the supply and clears in 0.8 ns
(column bench). RE must stay high that long after the column's sense inverter trips. The
whole-macro reads at ss 0.75 V 0 C now run through and read every column right: the
sign-off's read run (194.7 mV of margin, 0 bit errors), the 20 mismatch samples with D at
the complement (least margin 175.6 mV, 0 bit errors; `make review-mismatch-ss`) and the
crossed corners' read (`make crossed-macro`), 2026-12-20 and 21. The latch sets before RE
closes.

## Layout

**Four-high stacks in the far-end wordline sense.** WLUP came from four NOR4 gates (four
1.5 um PMOS in series) joined by a NAND4, and WLDN from two NAND4 joins, deeper than the
three devices that the architecture allows: such stacks are slow at 0.75 V and their inner
nodes can be driven out of the rails. The sense is now NOR2 per row pair, then NAND3, NAND3
and NAND2, then NOR3 (and an inverter for WLUP). The first-stage ratios are kept, and the
trips lie within 0.01 VDD of the former gates' in the same bench. The block bench
(`benches/blocks/wlsense.sp`, rows 0, 7 and 15 each driven by the decoder's wordline
inverter through the wordline's wire and pass gates, 20 fF on each output) gives, from the
far-end wordline at half the supply to the output at half, the slowest of the three rows:

| corner | WLUP trip (VDD) | WLDN trip (VDD) | wordline up to WLUP+ | wordline up to WLDN- | wordline down to WLDN+ | wordline down to WLUP- |
|---|---|---|---|---|---|---|
| tt 1.2 V 27 C | 0.556 | 0.446 | 267 ps | 311 ps | 371 ps | 300 ps |
| ss 0.75 V 0 C | 0.545 | 0.447 | 1.75 ns | 2.20 ns | 2.87 ns | 2.05 ns |
| ff 1.32 V 70 C | 0.574 | 0.421 | 187 ps | 211 ps | 253 ps | 206 ps |
| sf 0.75 V 0 C | 0.594 | 0.523 | 1.11 ns | 1.38 ns | 1.43 ns | 1.27 ns |
| fs 0.75 V 70 C | 0.510 | 0.405 | 0.92 ns | 1.08 ns | 1.54 ns | 1.10 ns |

The former sense, in the same bench, gave 288 ps and 447 ps (WLUP+, WLDN+) at tt and
1.73 ns and 3.44 ns at ss. Figures are from the schematic, run as
`make -f benches/review.mk build/review/wlsense/CORNER/ok`.

**Vias with no cut.** The first bitcell's VSS and bitline vias, drawn 0.19 um square, wrote
no cut to the GDS: the kit's Magic output places a 0.19 um cut only where the via tile
leaves a 0.005 um border. Every via is now a 0.21 x 0.29 um tile, which also gives the
metal its end enclosure.

**Cuts doubled where wires crossed device cells.** With the generated devices kept as
cells, the kit's DRC found contacts and vias 0.01 um apart (Cnt.b, V1.b, CntB) wherever a
wire of the parent cell overlapped a device's contact. Magic recomputes the cuts of such an
overlap in the parent, on its own grid. The core is now flattened before the GDS is
written.

**Ties below the kit's minimum areas.** The first ties, 0.3 um squares, broke the minimum
area of active (0.122 um2) and of pSD (0.25 um2), and the outer columns' n-well ties sat
0.225 um inside the well edge (0.24 um needed). The ties are now 0.35 um squares, or 0.34 x
0.60 um under pSD, and the wells run 0.1 um past the outer ties.

**Bitlines coupled to the next column.** In the first extraction, BL15 carried 14.2 fF of
wiring, 7.4 fF of it to BLB14, 0.31 um away over the whole array. A falling BLB14 would pull
a floating BL15 down by an estimated third of its own swing, towards the output latch's trip,
which crowds into about 0.4 to 0.6 VDD at 0.75 V. The bitlines are now jogged in the cell to 0.6 um either side of
the VSS line: BL15 carries 12.8 fF, 2.75 fF of it to BLB14.

**Wordlines heavy with their lines to the sense.** The far-end sense sits in the logic row
above the array, so each wordline runs on past column 15 to a metal-2 line up to it. In the
first extraction WL1 carried 54 fF of wiring, 30 fF of it to WL0 and WL2 (lines 0.5 um
apart, tracks 0.44 um). With the lines 1 um apart and tracks 0.6 um it is 39 fF (WL15, the
shortest, 23.6 fF), against the 11.2 fF that the schematic assumed. A sense placed beside
column 15 would remove most of it; not done.

**Preload lost on the extracted core.** A read at tt 1.2 V 27 C with the core extracted
(the read bench through a copy of `signoff/wattsi.toml` that gives core its layout) read
16 bits wrong. The preload names the cell nodes as in the schematic
(`xw.xcore.xarray.xr0c0.q`); in the extracted core they are `xw.xcore.xarray_xr0c0_q`, and
signoff renames such names only where a deck instantiates the extracted cell itself, not
through `cells/wattsi.sp`. The same run with the preload renamed by hand read every bit
right (2.47 ns access, 508 mV margin). Open: the bench programs must name the extracted
nodes once the core is drawn.

## Model

**Block benches dearer than the whole-macro reads.** The first array bench (decoder, core,
write drivers, output latches and trees; a write pulse, a precharge and a read at one
supply a run) took 1,695 Newton iterations, about 40 CPU-s, a supply: five supplies cost
more than the three whole-macro reads of the model bench. About 430 of the iterations went
into the power-on ramp alone, and an operating point at full supply needed gmin stepping
for as many. Row 15 is now preloaded as the whole-macro benches preload the array, so the
bench needs no write pulse, and one run steps its supply through the five plateaus of the
fit: 6,300 to 7,400 iterations for all five on the drawn core (model bench, every corner).

**Model bench over its CPU budget.** On the drawn core, with the machine's eight cores busy,
a corner's model bench took about 12.5 CPU-min at fs (70 C): 3.7 for the array bench, 0.5
for the controller and detector benches, and 2.5 to 2.8 for each of the three whole-macro
reads, against the 1.5 that the plan counted for a read. The budget was about 8.

**Array bench stopped at its power-on.** With the supply ramped to 1.32 V at the default
charge tolerance, the array bench stopped with a timestep too small at 1.6 ns ("trouble with
node pren"). The benches now power on at 1e-15 C and return to the default at 7 ns, as the
whole-macro benches do.

**Capacitance sink too slow at 1.32 V.** The first sink, 20 uA per volt half a phase after
the drive, had not taken BLB15 to the detector trip by the end of the 1.32 V phase. It now
starts at 0.3 of the phase with 30 uA per volt.

**Write pulse timed from the wrong sense.** The model's first write pulse ran from WLUP's
rise, but WLEN falls only on WLUP high and WLDN low, and WLDN falls after WLUP rises (the
figure extraction's test showed the 0.1 ns). The wordline is now up at the far end at the
later of WLUP rising and WLDN falling, and down at the later of WLDN rising and WLUP falling,
in the array and controller benches alike.

**Wordline close slower on the extracted core.** On the drawn core the wordline fell at the
far end (WLDN up) about 1 ns after WLEN at tt 1.32 V, against 0.47 ns on the schematic, and
the array bench's close phase, half a phase long, ended first. Every phase is now a whole
one, and phases are 4 ns at 1.08 V, scaled with the supply.

**Model 4 to 5 % fast on the drawn core.** With the controller's outputs from two plain
inverters, the model's read at tt was 4.4 % (1.08 V) and 5.3 % (1.32 V) under the
whole-macro read on the extracted core. Taken apart at 1.08 V, every segment was short:
WLEN to BL15 at the trip 0.708 ns against 0.756 ns, BL15 to ALLB 0.697 against 0.741 ns,
ALLB to RA 0.545 against 0.567 ns. The macro's WLEN rose in 133 ps (20 to 80 %) against the
stand-in's 68 ps, and its periphery runs through the header. Each controller output in the
array bench now comes from the controller's own output stage (gcstage_high) behind a node
pulled as hard as its access-path stacks, with the controller's gates on it. The header
under both benches took another 1.5 % off the difference at tt, but with it the array bench
stopped with a timestep too small at ss, in the 0.75 V plateau's idle precharge and, with a
shorter largest step, in the power-on ("trouble with node xheader.weak_gate"); the benches
keep an ideal periphery supply, and the header's drop stays out of the model.

**Stacked stand-in stopped the array bench.** The first stand-in of the controller's output
stage pulled its node through the access path's own stacks (three 1 um NMOS, two 1.2 um PMOS)
driven straight from the stimulus, and the array bench stopped with a timestep too small at
146 ns. Single devices of the stacks' strength leave no stack node to float.

**String cases in Icarus.** A `case` on a string compiled, then failed at run time with
"%cmp/u operand width mismatch", and `string::getc` does not exist there. The model maps
names to terms through an integer `case` and an `if` chain, and reads a fit line with
`$sscanf`.

**Include path.** Icarus looks for an included file from its working folder and the `-I`
folders, not from the including file's folder. The model includes `model/wattsi_fit.svh`
from the project's root, where signoff and the benches run, and every script passes the
root with `-I`.

**Faults that no row catches.** Two slips that the model sees were tried first as the
circuit fault. The read detectors' first stages with their sizes swapped (pull-up 1/0.3 um,
pull-down 0.15/0.2 um) move the detector trip from about 0.34 to 0.50 of the supply (detector
bench, tt, schematic): still below the latch's trip, and the read margin at RA+ is set by the
bitline's fall during the tree and the acknowledge, which takes the bitline near ground, so
`read_margin` would hold. Every wordline driver at a tenth of its width adds 0.6 ns to the
array bench's WLEN-to-trip time at ss 1.08 V on the schematic (0.85 to 1.46 ns), and drawn
1.3 um long 1.15 ns, against a read access of 3.2 ns there: neither comes near the 6 ns of
`read_access`. Neither was run on the whole macro.

**Faulted whole-macro reads stop.** The RD wire typed in picofarads (a candidate fault,
tried on copies and not entered as one) slows the tree twentyfold: the array bench, its phases stretched to hold it, gives 11.2 ns
from BL15 at the trip to ALLB at tt 1.2 V against about 0.55 ns (schematic core, one
plateau), so the model's read there would take about 12 ns. But every faulted read bench
run tried at 1.08 V (tt 0 and 70 C and ss 0 C with the former read deck; tt 0 C, ff
70 C and fs 70 C with the present one) stopped with a timestep too small 2 to 14 ns into
the first read, so `read_access` gets no figure to fail. So did the wordline drivers drawn as
thick-oxide PMOS (tt 1.08 V 0 C, 2 ns into the read; in its last step the pass gates' gate
nodes moved from 0.30 to 0.55 V and three stack nodes of the controller stood 0.1 to 0.2 V
outside the rails); those runs took 5 ns steps. With the whole-macro decks' steps of at most
0.25 ns at 1e-15 C, the faulted read runs to its end at nine of the ten runs of `read_access`,
with read access from 17.15 ns (ff 70 C) to 34.84 ns (ss 0 C): 24.25 and 24.38 ns at tt 0 and
70 C, 34.84 and 34.38 at ss, 22.78 and 23.13 at sf, 25.38 and 25.61 at fs, 17.15 at ff 70 C.
At ff 0 C it stops with a timestep too small at 204.6 ns, in the first read (`signoff sim
signoff/wattsi.toml read --corner C --samples 0 --at vdd=1.08 --at temp=0,70` on a patched
copy, 2026-12-20). The ten faulted runs took 23.3 CPU-min, and the sign-off reruns a fault's row on two
cores after every other row. Entered as a fault once CI took 37 minutes without it (CI of
2026-12-21, commit 3adbb74), it was not counted as caught (CI of 2026-12-21, commit
541b952): the faulted run at ff 1.08 V 0 C stopped again at 204.6 ns, so read_access had no
figure there, an error rather than a failure, and the sign-off takes a fault as caught only
where an item goes from pass to fail. The fault adds about 10 minutes to CI all the same. It
is out of the sign-off again, and the circuit fault that the model sees stays open. In the
model it is TREE: the array bench on
the drawn core at tt, on a patched copy with its phases eight times as long, gives 8.75 ns at
1.08 V and 38.7 ns at 0.75 V from BL15 at the trip to ALLB, against 0.80 and 2.77 ns without
the fault (the bench's figures then failed at the 1.32 V return precharge, where QUIET did
not rise within the phase).

**Swapped detector sizes leave the read margin.** Run on the whole macro (read bench, ss
0.75 V 0 C, extracted core), the detectors' first stages with their sizes swapped give a
read margin of 195.57 mV at column 7, against 194.7 mV without the swap: at RA+ the
bitline's level does not follow the detector's trip, and `read_margin` holds, as argued
above.

**Model bench cut for the sign-off.** With the whole-macro decks at 0.25 ns steps every read
of the model bench ran to its end (ss 0.75 V too), but a corner cost about 10 CPU-min. The
array and controller benches now step through four supply plateaus (1.32, 1.08, 0.90 and
0.75 V), the three of the agreement and one more that leaves each three-parameter law a
residual, in place of five; their points and iterations go with the count of plateaus, not
with the phases' length (about 230 points a plateau at 1.32 V and at 0.75 V alike). The
whole-macro read is cut to the first of the read bench's two reads, word 0 with column 15
on BL15 as in the array bench; the second read cost a fifth of the run. What is left is
mostly the wake: power-on to Ready takes five CLK edges at 16 MHz (about 190 ns at tt) in
steps of at most 0.25 ns, 979 of a run's 1,115 points and 2,765 of its 3,501 iterations at
tt 0.75 V, three times a corner. The bench stays above its budget of about 6 CPU-min.

| part, tt 27 C | before: points, iterations, CPU-s | after: points, iterations, CPU-s |
|---|---|---|
| detector bench (DC) | five sweeps, not counted | four sweeps: -, 2,624, 10 |
| array bench | 1,429, 6,731, 177 | 1,154, 5,492, 129 |
| controller bench | 2,252, 9,766, 23 | 1,823, 7,948, 13 |
| whole-macro read, 0.75 V | about 1,250, about 4,240, 138 | 1,115, 3,501, 92 |
| whole-macro read, 1.08 V | not counted, 134 | 1,177, 3,655, 91 |
| whole-macro read, 1.32 V | not counted, 144 | 1,221, 3,804, 96 |
| corner | over 616 CPU-s, 10.3 CPU-min | 431 CPU-s, 7.2 CPU-min |
| read_error_pct | 4.27 % | 3.97 % |

Both columns are `signoff sim signoff/wattsi.toml model --corner tt --samples 0` with the
0.25 ns steps and the machine's cores busy, before and after the cut (2026-12-20); the
whole-macro decks reported only their CPU time before. The 0.75 V deck of "before" was run
again by hand with `rusage` after the wake and after each read: 979 points and 2,765
iterations to Ready, 136 points and 736 iterations for the first read, 128 CPU-s in all. At ss the bench after the cut cost 523 CPU-s: 13 for the detector
bench, 157 for the array bench (1,189 points, 5,965 iterations), 16 for the controller
bench and 136, 98 and 103 for the reads at 0.75, 1.08 and 1.32 V (5,112, 3,871 and 3,827
iterations). Three plateaus (1.32, 1.08 and 0.75 V) were tried at tt on a copy: the array
bench took 895 points, 4,235 iterations and 103 CPU-s, the controller bench 12 CPU-s, and
the model read 2.9, 3.2 and 3.8 % fast, but every delay's law then passes through its three
figures and shows no residual, for 29 CPU-s a corner; the bench keeps the fourth plateau.

**Detector and sense slips leave the read margin.** Five slips in the output latch were tried
as the circuit fault against `read_margin`, each on a patched copy with the read bench at ss
0.75 V 0 C (`signoff sim signoff/wattsi.toml read --corner ss --at vdd=0.75 --at temp=0
--samples 0`, extracted core, 2026-12-21), against 194.72 mV without a fault:

| slip | detector trip VR at ss 0.75 V (detector bench) | read margin at ss 0.75 V |
|---|---|---|
| BL's detector NMOS drawn 3 um long in place of 0.3 um | 0.291 to 0.264 V | 192.85 mV |
| BL's detector pull-up gate wired to VSS | 0.289 to 0.455 V (`trips.sp`) | 191.20 mV |
| BL's detector pull-up drawn 15 um wide in place of 0.15 um | 0.289 to 0.373 V (`trips.sp`) | 192.11 mV |
| both detector pull-ups drawn 15 um wide | 0.291 to 0.373 V | 240.32 mV (fs 0.75 V 70 C: 288.14 mV) |
| BL's sense NMOS drawn 2 um wide in place of 0.2 um | latch trip 405.7 to 351.9 mV (`trips.sp`) | 166.25 mV |

The model sees the detector slips in `VR` (at tt 1.08 V, for example, 0.386 V becomes 0.429 V
with the long NMOS and 0.597 V with both wide pull-ups), but no row fails. The waveform of the
read at ss 0.75 V shows why: BL15 passes the detector trip at 320.3 ns and reaches ground
within 2 ns, while the tree and the acknowledge take until RA+ at 329.05 ns. At RA+ every
falling bitline is at 0 V, so the margin is the level at which the sense inverter's output
crosses its falling bitline, about 195 mV against its DC trip of 406 mV, and a detector that
fires earlier or later does not move it. A slip on one side does not even move RA+: the
checkerboard puts half of the columns on each side in every read, and the tree waits for
the last. Only the sense inverter itself moves the margin, and it gives the model no
parameter.

**Decoder slips stop a faulted read at 0 C.** Three slips that slow the read of word 15
were tried against `read_access`, each on a patched copy with the read bench at 1.08 V
(`signoff sim signoff/wattsi.toml read --corner C --at vdd=1.08 --at temp=0,70 --samples 0`,
extracted core, 2026-12-21), against 2.07 to 3.35 ns without a fault. Each slip is a length
of 0.13 um typed as 13 um, in the path from WLEN to wordline 15, the row that the model's
array bench reads, so the model would take it into `WORDLINE`; the array bench was not run
with any of them:

| slip | read access at 1.08 V, 0 / 70 C | runs that stopped |
|---|---|---|
| row 15's wordline driver PMOS | tt 16.97 / 17.72, ss 20.63 / 21.81, ff 14.01 / 14.60, sf - / 18.56, fs 16.28 / 17.06 ns | sf 0 C, at 210.7 ns |
| the WLEN NMOS of the predecoder gate of rows 3, 7, 11 and 15 | tt 5.24 / 5.96, ss 6.62 / 7.37, ff 4.31 / 4.93, sf 5.10 / 5.67, fs - / 6.39 ns | fs 0 C, at 199.8 ns |
| the A0 NMOS of the same gate | ss 6.29 ns, sf 5.21 ns (0 C only) | none of the two runs |

Both stops are timesteps too small with no cause recorded, in the read of word 15, 15 and
4 ns after RR rose, as the bitlines began to fall (BLB15 and BL0 at about 0.6 V with the
driver slip, 1.02 V with the WLEN slip). Without a fault the same reads ran to their end at
every corner in CI. The cause was not traced (no run with every node saved was made); the
RD wire in picofarads also stopped at 0 C, at ff. A stopped run is an error, not a caught
fault, so none of the three was entered. The ten runs of the WLEN slip cost 971 CPU-s in
all. The A0 slip misses the limit by 5 % at ss 0 C alone and was not run at the other eight
points.

**The WLEN slip, entered at the 0.1 ns bound.** With the read bench stepping at most
0.1 ns, as the write bench does (the stops above are diverging Newton iterations; see
"The NaN follows a diverging Newton iteration"), the WLEN slip's stopped run at fs 1.08 V
0 C ran to its end, and so did all ten of its runs (`signoff sim signoff/wattsi.toml read
--samples 0 -j 2` on a patched copy, extracted core, 2026-12-21). Read access: tt 5.44 /
6.13, ss 6.73 / 7.46, ff 4.48 / 5.14, sf 5.22 / 5.81, fs 5.71 / 6.49 ns at 0 / 70 C; four
of the ten miss 6 ns, and the ten took 1,666 s of analysis with eight or nine runs on the
machine. The model sees it: the array bench on a copy with eight-times phases (the slow
wordline does not fit the bench's own) fits WORDLINE as K = 1.302, VT = 0.505 V, alpha = 1.41
against 0.144, 0.467 V and 2.01 without the slip, 3.07 against 0.42 ns at tt 1.08 V
(`signoff sim benches/review.toml model --corner tt --samples 0`, 2026-12-21). Without it
the ten runs at 0.1 ns give 2.05 to 3.36 ns (3.35 ns worst at 0.25 ns), and the read margin
at ss 0.75 V 182.7 mV against 194.7 mV at 0.25 ns, the finer steps placing the sense
inverter's crossing more closely.

It was entered as the second circuit fault and withdrawn after one CI run (commit 4374c37,
2026-12-21, with two review runs beside it for its first 25 minutes). The rows took 3,023 s:
the read bench's 35 runs 8,557 s of analysis against about 4,500 at 0.25 ns, and the model
bench's reads 2,423 against 1,939. Faults run after the rows, and the slip's ten reads,
about 160 to 210 s each, were still running 15 minutes later; the CI passed 65 minutes and
was stopped. Each row's runs were to their end, and eight of the fault's ten had ended, none
stopped. A fault aimed at read_access costs ten whole-macro reads after the rows, and the
0.1 ns bound that its runs need costs the read's own runs as much again: together more than
the hour leaves. The read bench steps at 0.25 ns again, and the fault is not entered.
