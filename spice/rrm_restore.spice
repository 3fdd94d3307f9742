.subckt rrm_restore sns ro_en ibias pd_n clk_ro snsb vdd vss

* FIRST INVERTER
* sns falls slowly through the sensing stage's long NMOS, so this stage squares it up.
* Its output is also snsb, which ends the wordline in the driver's enable gate, so the
* NMOS is sized for that gate's 3 um PMOS as well as the latch
XM1P snsb sns vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XM1N snsb sns vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PRECHARGE LATCH
* p = !(snsb & ro_en & q): the trip sets the precharge at once, and ro_en low holds it
* q = !(r & p), r = !(a3 & snsb): it ends when the timer has run out and sns has fallen,
* so the pulse starts at the trip and no longer waits for rbl to recover from its dip
XMSP1 p snsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSP2 p ro_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSP3 p q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSN1 p snsb ns1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMSN2 ns1 ro_en ns2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMSN3 ns2 q vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMQP1 q r vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQP2 q p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQN1 q r nq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQN2 nq p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRP1 r a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRP2 r snsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRN1 r a3 nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRN2 nr snsb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PRECHARGE TIMER
* a2 is held at vdd through the discharge and runs down from there at the set of the latch,
* through six leg units on the mirror's gate line: 3.6 uA that follows the bias, not the corner.
* The units conduct all the time and stay saturated from vdd down to the trip of a3, so their
* channel charge never moves and neither a2 nor the gate line is kicked.
XM5P a2 p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* six units rather than three halve the pulse's spread from the units' own mismatch
XM5S a2 ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=16 nf=6 ad=0.435 as=0.87 pd=3.58 ps=7.16
* twice the gate area of the first cut: it holds the threshold spread down and doubles a2's
* capacitance against the doubled current, so the pulse keeps its length
XM6P a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.9 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM6N a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.9 ad=0.174 as=0.174 pd=2.18 ps=2.18

* PRECHARGE DRIVER
* drives the 2 um precharge gate
XM3P pd_n p vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XM3N pd_n p vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86

* CLOCK OUTPUT
* own buffer, so the divider does not load the loop
XM4P clk_ro p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4N clk_ro p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* START-UP KICK
* The host's 6 uA alone slews the gate line through most of the 24-cycle wait, so XMK adds
* 11 to 37 uA from the rise of ro_en until the detector trips. The latch then holds the kick
* and the detector's load off until ro_en falls, and nothing is left on the line while the ring runs.
* 0.5 um length: a 1.98 V corner slews the line slowly enough for the detector to catch it
XMK ibias kickb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* a quarter-length unit, so the channel charge drawn on the ramp is small against its trip current
XMKD detect ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 295 kOhm of 2 kOhm/sq poly: detect falls a PMOS threshold below vdd at 1.8 to 3.2 uA,
* 0.74 to 1.36 times the detector's current at the operating point
* ngspice drops this resistor model's temperature coefficient, so it is simulated at its 25 C value
XMKS load done vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRK load detect vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
* detect is pulled up while idle, so every rise of ro_en starts a new kick
XMKR detect ro_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* KICK LATCH
* done = !(detect & doneb): the wide PMOS against the long NMOS puts the trip a threshold below
* vdd, so the trip current hardly moves with the supply
XMDP1 done detect vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP2 done doneb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN1 done detect ndone vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN2 ndone doneb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* doneb = !(ro_en & done)
XMBP1 doneb ro_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBP2 doneb done vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBN1 doneb ro_en ndoneb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBN2 ndoneb done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* kickb = !(ro_en & doneb)
XMKP1 kickb ro_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKP2 kickb doneb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKN1 kickb ro_en nkick vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKN2 nkick doneb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends rrm_restore
