# Controller

The controller sequences precharge, wordline, write drivers and output latches from sensed
events only. Its inputs are the two client requests and six sensed signals from the array;
its outputs are the precharge, wordline, write and latch enables and the two acknowledges.
It is a set of generalised C-elements (one per output and two state signals), each set by
one function of its inputs and reset by another, and held by a keeper in between. INIT
resets it to idle.

## Signals

| signal | kind | meaning |
|---|---|---|
| RR, WR | input | read and write requests (four-phase) |
| PDONE | input | column 15 precharged (both bitlines above the PDONE trip) |
| RDONE | input | every column has one bitline below its read-detector trip |
| WOK | input | every column has its D-side bitline low |
| WBAD | input | some column has its other bitline low |
| WLUP, WLDN | input | a wordline is up at the far end; every wordline is down at the far end |
| PRE | output (PREN = not PRE) | precharge on; high in idle |
| WLEN | output | wordline enable |
| RE | output | output latches open (reads only) |
| WE | output | write drivers on |
| RA, WA | output | read and write acknowledges |
| PQ | state | the array is precharged and quiet |
| RB | state | a write has had its wordline pulse and is in read-back |

In idle the precharge is on, so the bitlines are held high however long the macro waits,
PDONE is high, and RDONE, WOK and WBAD are low. Every handshake ends by precharging again,
and its acknowledge falls only once PQ is high. A new request therefore always starts from
a precharged array, with no stale completion signal.

PQ is a C-element of its own rather than a gate. It rises when PDONE is high and RDONE, WOK
and WBAD are low, and falls only when PDONE is low and RDONE is high, that is once column 15
has left its precharged level and every column has resolved. Every phase that starts the
array waits for PQ to fall before it moves on, so a slow PDONE or RDONE gate can never be
read late as a completion of the next phase.

The two wordline senses are used as a pair. WLEN falls only once the wordline is up at the
far end (WLUP high and WLDN low, written WLU), and PRE rises and WE falls only once it is
down (WLDN high and WLUP low, written WLD). A slow WLDN or WLUP therefore delays the
controller and never lets the precharge open over a wordline that is still up.

## Read

```
RR+ -> PRE- -> WLEN+, RE+ -> (WLDN-, WLUP+) (PDONE-, RDONE+) -> PQ- -> RA+
RR- (WLUP+, WLDN-) -> WLEN-, RE- -> WLUP-, WLDN+ -> PRE+ -> PDONE+, RDONE-, WOK-, WBAD- -> PQ+ -> RA-
```

Read access (RR+ to RA+) holds no precharge: the precharge happens in the return phase.
WOK and WBAD take any value during a read (D need not match the cell, and D may change).
The controller sees them only through PQ, which waits for both to fall in the return
precharge.

## Write

The write drives first and opens the wordline second, then precharges and reads back every
column against D. A wrong read-back in any column starts a retry from a fresh precharge.

```
WR+ -> PRE- -> WE+ -> (PDONE-, RDONE+, WOK+) -> PQ- -> WLEN+ -> WLUP+ -> RB+ -> (WLDN-) WLEN-
    -> WLUP-, WLDN+ -> WE- -> PRE+ -> PDONE+, RDONE-, WOK- -> PQ+ -> PRE- -> WLEN+
    -> (PDONE-, RDONE+) -> PQ- and one of:
  WOK+ -> WA+ ; WR- -> WLEN-, RB- -> WLDN+ -> PRE+ -> PDONE+, RDONE-, WOK- -> PQ+ -> WA-
  WBAD+ -> RB- -> WLEN- -> WLDN+ -> PRE+ -> PDONE+, RDONE-, WBAD- -> PQ+ -> PRE- -> WE+ (retry)
```

WOK during the drive means that every column's driven bitline has fallen. During the
read-back the same signal means that every column reads back its D bit.

## Set and reset functions

`x` is set (rises) when S is true and reset (falls) when R is true; S and R are never true
together in a reachable state. The two shorthands are:

| shorthand | function |
|---|---|
| WLU | WLUP·¬WLDN |
| WLD | WLDN·¬WLUP |

| output | S (set) | R (reset) | INIT |
|---|---|---|---|
| PQ | PDONE·¬RDONE·¬WOK·¬WBAD | ¬PDONE·RDONE | none |
| PRE | WLD·¬WLEN·(¬RR·¬WR·¬RE·(RA + WA) + WR·¬WE·¬PQ·(RB + WBAD)) | PQ·¬RA·¬WA·(RR + WR) | 1 |
| RE | RR·¬PRE·¬RA | ¬RR·RA | 0 |
| WLEN | ¬PRE·(RR·¬RA + WE·WOK·¬PQ·¬RB + RB·PQ) | WLU·(RA·¬RR + WA·¬WR + WE·RB + WR·¬WE·¬RB) | 0 |
| WE | WR·¬PRE·¬RB·PQ | RB·WLD | 0 |
| RB | WE·WLUP | WA·¬WR + WLEN·¬WE·WBAD·¬PQ | 0 |
| RA | RE·¬PQ | ¬RR·PRE·PQ | 0 |
| WA | RB·WLEN·¬WE·WOK·¬PQ | ¬WR·PRE·PQ·¬RB | 0 |

PQ has no INIT input: with the precharge held on by INIT it sets by itself once the array
is precharged, before the sequencer raises Ready.

Each term names the transition it implements:

| term | transition |
|---|---|
| PQ S | the array is precharged and every completion has fallen |
| PQ R | column 15 has left its precharge level and every column has resolved |
| PRE R: PQ·¬RA·¬WA·(RR + WR) | read starts, write starts, read-back starts, retry starts |
| PRE S: ¬RR·¬WR·¬RE·(RA + WA) | handshake return (WLDN+ -> PRE+) |
| PRE S: WR·¬WE·¬PQ·RB | precharge before the read-back (WE- -> PRE+) |
| PRE S: WR·¬WE·¬PQ·WBAD | precharge before a retry (RB-, WLEN-, WLDN+ -> PRE+) |
| WLEN S: RR·¬RA | read wordline |
| WLEN S: WE·WOK·¬PQ·¬RB | write pulse, once every driven bitline is low |
| WLEN S: RB·PQ | read-back wordline |
| WLEN R: RA·¬RR, WA·¬WR | return phases |
| WLEN R: WE·RB | end of the write pulse (WLUP+ -> RB+ -> WLEN-) |
| WLEN R: WR·¬WE·¬RB | wrong read-back (RB- -> WLEN-) |
| RB R: WA·¬WR | write return |
| RB R: WLEN·¬WE·WBAD·¬PQ | wrong read-back: back to the drive |
| RA S, WA S | completion, once PQ has fallen |
| RA R, WA R | return, once PQ has risen again with the precharge on |

The functions were checked by `tests/ctrl_explore.tcl`, which explores every interleaving of
the controller, a client and an array model with unbounded gate and wire delays (two
columns, three bitline levels, wrong read-backs on any attempt, D changing during reads).
Like the architecture, the model lets column 15 pass the PDONE trip last in a precharge.
Two detector outputs may still be withdrawn in that model, and their safety rests on
relative timing. In a read, WOK and WBAD follow D and may be withdrawn by the return
precharge; the controller does not read them until PQ sets. In a write, the undriven
bitline of a cell that flips late can dip below the detector trip during the wordline pulse
and raise WBAD, which the read-back precharge then withdraws; the glitch happens as that
column recovers through the read-detector trip, while PQ still waits for column 15 to pass
the higher PDONE trip.
