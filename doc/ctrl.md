# Controller

The controller sequences precharge, wordline, write drivers and output latches from sensed
events only. Its inputs are the two client requests and the sensed signals of the array;
its outputs are the precharge, wordline, write and latch enables and the two acknowledges.
It is a set of generalised C-elements (one per output and two state signals), each set by
one function of its inputs and reset by another, and held by a keeper in between. INIT
resets it to idle. No stack in it is deeper than three devices.

## Signals

| signal | kind | meaning |
|---|---|---|
| RR, WR | input | read and write requests (four-phase) |
| PDONE | input | column 15 precharged (both bitlines above the PDONE trip) |
| ALLB | input | low once every column has one bitline below its read-detector trip |
| QUIET | input | no column has a bitline below its trip, and WOK and WBAD are low |
| WOK | input | every column has its D-side bitline low |
| WBAD | input | some column has its other bitline low (the tree gives WBADB, its complement) |
| WLUP, WLDN | input | a wordline is up at the far end; every wordline is down at the far end |
| PRE | output (PREN = not PRE) | precharge on; high in idle |
| WLEN | output | wordline enable |
| RE | output | output latches open (reads only) |
| WE | output | write drivers on |
| RA, WA | output | read and write acknowledges |
| PQ | state | the array is precharged and quiet |
| RB | state | a write has had its wordline pulse and is in read-back |

In idle the precharge is on, so the bitlines are held high however long the macro waits,
PDONE is high, ALLB and QUIET are high, and WOK and WBAD are low. A request releases the
precharge only while PQ is high.

Every access ends its wordline on its own completion, and the return precharge follows the
wordline's end at the far end (WLDN high, WLUP low). The energy of an access therefore does
not depend on how long the client holds its request, and no bitline floats while it does.
An acknowledge falls once the request has fallen and PQ is high again.

PQ is a C-element rather than a gate. It rises when PDONE, QUIET and ALLB are high and falls
when all three are low, that is once column 15 has left its precharged level and every
column has resolved. It waits for QUIET and ALLB in both directions, so that neither tree
output can be read stale in the next phase.

## Read

```
RR+ -> PRE- -> WLEN+, RE+ -> (WLDN-, WLUP+) (PDONE-, QUIET-, ALLB-) -> PQ- -> RA+
    -> RE- -> WLEN- -> WLUP-, WLDN+ -> PRE+ -> PDONE+, QUIET+, ALLB+ -> PQ+
RR- and PQ+ -> RA-
```

Read access (RR+ to RA+) holds no precharge. WOK and WBAD take any value during a read (D
need not match the cell, and D may change); the controller sees them only through QUIET,
which waits for both to fall in the return precharge. The latches close (RE-) before the
wordline does, and the precharge starts with them closed.

## Write

The write drives first and opens the wordline second, then precharges and reads back every
column against D. A wrong read-back in any column starts a retry from a fresh precharge.

```
WR+ -> PRE- -> WE+ -> (PDONE-, ALLB-, WOK+) -> PQ- -> WLEN+ -> WLUP+ -> RB+ -> WLEN-
    -> WLUP-, WLDN+ -> WE- -> PRE+ -> PDONE+, ALLB+, WOK-, QUIET+ -> PQ+ -> PRE- -> WLEN+
    -> (PDONE-, ALLB-) -> PQ- and one of:
  WOK+ -> WA+ -> RB-, WLEN- -> WLDN+ -> PRE+ -> PQ+ ; WR- and PQ+ -> WA-
  WBAD+ -> RB- -> WLEN- -> WLDN+ -> PRE+ -> PQ+ -> PRE- -> WE+ (retry)
```

WOK during the drive means that every column's driven bitline has fallen. During the
read-back the same signal means that every column reads back its D bit. A write that never
reads back right retries until the sequencer's drain bound ends it.

## Set and reset functions

`x` is set (rises) when S is true and reset (falls) when R is true; S and R are never true
together in a reachable state. Terms that would need a stack of four are taken from the
small gates of the first table. They are fast against the paths that race them (each of
those runs through the decoder or a bitline swing), and the exhaustive check below takes
them, and the completion trees, to settle before the array moves.

| shorthand | function |
|---|---|
| ACKN | ¬RA·¬WA |
| WLUB | ¬WLUP + WLDN |
| CLOSEDB | WLUP + ¬WLDN + WLEN |
| WGO | WR·¬RB |
| WGOB | ¬WR + RB |
| DRV | WE·¬PQ·¬RB |
| RBX | RB·¬WE·¬PQ |
| RBXB | ¬RB + WE + PQ |

| output | S (set) | R (reset) | INIT |
|---|---|---|---|
| PQ | PDONE·QUIET·ALLB | ¬PDONE·¬ALLB·¬QUIET | none |
| PRE | ¬CLOSEDB·¬PQ·¬WE | PQ·ACKN·(RR + WR) | 1 |
| RE | RR·¬PRE·¬RA | RA | 0 |
| WLEN | RR·¬PRE·¬RA + DRV·WOK + RB·PQ·¬PRE | ¬WLUB·(RA·¬RE + WA + RB·WE + ¬WGOB·¬WE) | 0 |
| WE | WGO·¬PRE·PQ | RB·¬CLOSEDB | 0 |
| RB | WE·WLUP | WA + WBAD·WLEN·¬RBXB | 0 |
| RA | RE·¬PQ | ¬RR·PQ | 0 |
| WA | RBX·WOK·WLEN | ¬WR·PQ·¬RB | 0 |

PQ has no INIT input: with the precharge held on by INIT it sets by itself once the array
is precharged, before the sequencer raises Ready.

| term | transition |
|---|---|
| PQ S, PQ R | the array is precharged and quiet; every column has resolved |
| PRE R: PQ·ACKN·(RR + WR) | read starts, write starts, read-back starts, retry starts |
| PRE S: ¬CLOSEDB·¬PQ·¬WE | the wordline is down after a completion, a write pulse or a wrong read-back |
| RE S, RE R | latches open at a read's start, close on its completion |
| WLEN S: RR·¬PRE·¬RA | read wordline |
| WLEN S: DRV·WOK | write pulse, once every driven bitline is low |
| WLEN S: RB·PQ·¬PRE | read-back wordline |
| WLEN R: RA·¬RE | end of a read, on its completion |
| WLEN R: WA | end of a good read-back |
| WLEN R: RB·WE | end of the write pulse (WLUP+ -> RB+ -> WLEN-) |
| WLEN R: ¬WGOB·¬WE | end of a wrong read-back (RB- -> WLEN-) |
| WE S, WE R | drive, first or retried; drivers off once the pulse is down |
| RB R: WA | good read-back |
| RB R: WBAD·WLEN·¬RBXB | wrong read-back, once every column has resolved: back to the drive |
| RA S, WA S | completion, once PQ has fallen |
| RA R, WA R | return, once the request has fallen and PQ has risen again |

The functions are checked by `tests/ctrl_explore.tcl`, which explores every interleaving of
the controller, a client and an array model with unbounded delays on the controller's
elements, the wordline, the bitlines, the column detectors and the sensed signals (two
columns, three bitline levels, wrong read-backs on any attempt, D changing during reads).
Like the architecture, the model lets column 15 pass the PDONE trip last in a precharge.
The shorthand gates and the completion trees settle at once in that model. WOK and WBAD may
still be withdrawn there, and their safety rests on relative timing: in a read they follow
D and are withdrawn by the return precharge, and in a write the undriven bitline of a cell
that flips late can dip below the detector trip during the wordline pulse and raise WBAD,
which the read-back precharge withdraws before QUIET is read.
