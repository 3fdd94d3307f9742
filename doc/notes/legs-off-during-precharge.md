# Legs kept on during the precharge

The plan switches the legs off while pd_n precharges rbl, through their drain switches, so that the leg current is not wasted against the precharge PMOS. We built it as one NMOS gated by pd_n between rbl and the legs' common drain node, and measured it in the ring deck with each block on its own supply (tt, code 14, asserted window).

| Legs during the precharge | f_on (MHz) | Drive supply (uW) | Total (uW) |
|---|---|---|---|
| on | 318 | 134 | 262 |
| off | 357 | 190 | 334 |

## Cause

A 0.5/16 unit whose drain switch opens falls into deep triode, and its long channel fills with charge (about 17 fC a unit at tt). When the switch closes, rbl must first refill the channel and drain junctions of every enabled unit before the legs carry their saturated current again. That charge is taken from rbl at the start of every discharge and put back by the precharge, so it costs more than the leg current that the switch saves, and it acts as a fast, code-dependent step in Q.

## Decision

The legs conduct for the whole cycle, and the wasted current is bounded instead by the leg current itself (VDD times about 14 uA, 25 uW at tt). The switches stay in the legs' drains and change state only with the code. The same channel charge gives the gate line a kick at every code change (note "Gate-line kick at a code change").
