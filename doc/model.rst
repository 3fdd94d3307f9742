Model of the read ring
======================

The model in ``model/`` describes the ring with the period equation of the
design and replays the logic's calibration on it. Its parameters are fitted at
every corner by the ``model`` bench from transistor runs of that corner, so
the model never carries typed-in corner figures.

Equations
---------

The deasserted ring discharges rbl through the leg current alone, and the
asserted ring through the legs and the cell, after the wordline start:

::

   I_leg(code) = i_unit (12 + code)
   T_off = T_loop + Q / I_leg
   T_on  = T_loop + t_WL0 + Q / (I_leg + I_cell)
   S     = 1 - T_on / T_off

div_clk runs at half the ring frequency. A window of ``8 * 2^window``
reference cycles counts the divider's rising edges inside it, so a count is
the floor or the ceiling of ``f_div * length``, set by the divider's phase at
the opening. The search, the choice of the nearer of codes c and c + 1 and
the status are those of the logic (``readring/search.py``, tested against
``rtl/rrm_ctrl.sv``). A run from start to done takes ``27 + n (length + 4)``
reference cycles for n windows, the asserted one included.

Fit at each corner
------------------

The ``model`` bench runs three decks through the corner's header and
netlist:

- the whole monitor in a quiet fixture (reltol 1e-4). It first runs the trim
  search, which gives the transistors' own code, f_off, f_on and
  sensitivity, and deasserted points around that code. Then it runs
  deasserted windows at codes 0, 8 and 31, so that the table spans the whole
  range, and asserted windows at codes 10, 14 and 18. The reference unit
  current is the host current less its 50 MOhm, over the ten reference units;
- the lone cell, read with bl, blb and wl at VDD, as VCELL falls from 1.8 to
  0.5 V in 25 mV steps. The sweep carries each point's state into the next,
  so a cell that read disturb flips stays flipped;
- the sensing inverter at its DC trip, loaded by the restore block, in a
  ``.noise`` run.

T_loop and Q come from a straight-line fit of T_off against 1 / I_leg over
every deasserted window, those of the trim search included. I_cell and
t_WL0 (not below 0) come from a least-squares fit of the asserted windows at
that T_loop and Q. The bench prints the largest residual of each fit.

The model then uses the cell's DC read current against VCELL, scaled to the
fitted I_cell at 1.8 V, for the sensitivity at a lower VCELL. It holds the
code that it calibrated at 1.8 V. That code comes from a replay at the
longest window.

Jitter
------

ngspice's devices are silent in a transient run, so the jitter is an
estimate. The ``.noise`` run gives the sensing stage's integrated output
noise at its trip. Divided by the stage's DC gain there, it is an input
noise, and over the slope of rbl at the trip (I_leg times the droop over Q)
it is the time error of one trip. We take one trip a period and leave out the
other stages. The bench prints it as ``jitter_estimate_ps``. The replay adds
three times its effect over one window to every frequency, in both
directions.

Figures
-------

The bench prints, at each corner:

- ``count_error_pct``, the worst calibrated deasserted count from target at
  the default window over 16 divider phases and the jitter corners, and the
  same at each window (``count_error_wN_pct``);
- ``calibration_us``, the longest run from start to done at the default
  window, and the same at each window;
- ``sensitivity_error``, the model's sensitivity at the transistors' trim
  code against the transistors' own;
- ``sensitivity_0v9``, the model's sensitivity at VCELL 0.9 V, and
  ``critical_vcell_v`` with ``critical_found``, the highest VCELL where S
  falls below 0.15 (1 mV steps down to 0.5 V).

``make vcell`` runs the bench at the five corners and writes the critical
VCELL table (report "Critical cell voltage").

Limits of the model
-------------------

- The legs are taken as binary. A leg with the wrong unit count, or code bits
  in the wrong order, leaves a residual in the deasserted fit and moves the
  model's sensitivity away from the transistors'. The planted fault with the
  two top code bits swapped gave 0.081 at tt, against 0.03, with a residual
  of 24.5% in the deasserted fit (``signoff sim`` of the bench at tt on a
  patched copy of commit e3fd39e).
- I_cell is a mean over the asserted discharge, not the cell's DC read
  current. The fit gave 107 uA at tt against the lone cell's 144 uA
  (``signoff sim`` of the bench at tt, commit e3fd39e).
- The mirror is taken as settled. Its start-up is checked by the
  ``mirror_start`` bench and by the whole-circuit benches.
