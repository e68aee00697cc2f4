Deserializer
============

The deserializer turns the retimed 10 Gb/s data into a 32-bit bus and its 312.5 MHz
half-word clock. The CML 1:8 (``spice/cml_demux8.sp``) is a binary tree of three
``cml_div2`` and seven ``cml_demux2`` cells on vcc. Nine ``cml_to_cmos`` converters,
one ``cmos_div4`` and eight ``cmos_demux4`` cells form the CMOS 1:4 bank
(``spice/cmos_demux32.sp``). Every figure below comes from the schematic with estimated
wire loads.

Cells
-----

===========  =====================================================================
cell         circuit
===========  =====================================================================
cml_div2     master-slave npn13G2 divider, 0.35 mA a latch into 860 ohm, clock
             shifted by two resistor-biased followers (about 0.18 mA each)
cml_demux2   five npn13G2 latches, 0.25 mA each into 1.2 kohm: two for the bit taken
             on the rising edge, three for the bit taken on the falling edge and
             retimed, followers as in the divider (about 0.12 mA each)
cml_to_cmos  follower and npn pair with a 0.8 V swing, a second pair of followers
             driving 3.2 kohm into nmos diodes, a mirror comparator, an inverter and
             a NOR with ``pd`` that drives ``out`` (``pd`` forces ``out`` low)
cmos_div4    two-bit Johnson counter in dynamic transmission-gate flops on the rising
             ``clk`` edge, a hold node set by ``pd``, and four AOI decoders that give
             the capture window of each count state in both polarities
cmos_demux4  four capture latches, one a bit, two latches that move ``q0`` and ``q1``
             to the bus, and two inverters that give the latches ``d_n`` and ``d_p``
===========  =====================================================================

The tail devices are units of ``sg13_lv_nmos w=10u l=0.5u ng=2`` on ``vbn``. At the drain
voltage of a CML tail (0.6 to 0.9 V) a unit carries about 120 uA rather than 100 uA,
so the load resistors are sized for the measured current. The ports of every cell are
those of the interface list, except that ``cmos_div4`` also drives the eight window
lines (``window0`` to ``window3`` and ``window0_n`` to ``window3_n``) and ``cmos_demux4``
takes them in place of ``clk`` and ``clk4``.

Every latch of the bank is a transmission gate into the gate of an inverter, and the
counter's flops are two such latches, so no node fights a keeper and the transistor
count stays low. The bank holds 410 MOSFETs against 1349 in the first lane, whose
flops were static.

===========  =========  ===============  ===============
cell         instances  MOSFETs, first   MOSFETs, now
                        bank             
===========  =========  ===============  ===============
cml_to_cmos  9          153 (17 each)    117 (13 each)
cmos_div4    1          108              69
cmos_demux4  8          1088 (136 each)  224 (28 each)
bank                    1349             410
===========  =========  ===============  ===============

The converters keep their six npn13G2 each, 54 in the bank.

Every input expects a cml driver. The capacitance of one side of an input, from an AC
run at 5 GHz at tt with the clock held, is below.

======================  ========
input                   per side
======================  ========
cml_demux2 d            10 fF
cml_demux2 clk          2.2 fF
cml_div2 clk            2.0 fF
cml_to_cmos in          2.1 fF
======================  ========

Clock phases
------------

Each ``cml_div2`` gives ``i`` (master) toggling on the falling edge of its clock and
``q`` (slave) toggling on the rising edge. Every stage of the tree is clocked by the
``i`` phase of the divider before it, so each ``cml_demux2`` samples a little after the
centre of its bits. At the first stage ``q`` would sample 50 ps earlier and an inverted
phase moves the sample by a whole bit, so ``i`` is the phase closest to the centre over
a clock-to-q of 15 to 25 ps.

The 1.25 GHz converter takes ``c`` without inversion, so ``clk`` rises as the converted
bits change. ``cmos_div4`` counts on that edge, and the counter and its decoder close
each capture window 410 to 435 ps later at tt (``deser_tt`` below), near the middle of the
bit.

Capture windows
---------------

The counter state (a, b) steps 00, 10, 11, 01 on each rising ``clk`` edge. Window j is
open for one ``clk`` period in count state j and closes on the edge that ends it, so the
four windows capture four successive bits of each stream.

======  ===========  =========================  ===================================
window  open while   captures                   also
======  ===========  =========================  ===================================
0       a, not b     ``q0`` from ``d_p``
1       a, b         ``q1`` from ``d_p``
2       not a, b     ``q2`` from ``d_n``        moves ``q0`` and ``q1`` to the bus
3       not a and    ``q3`` from ``d_n``
        not b
======  ===========  =========================  ===================================

A latch holds its bit on the gate of its inverter for three ``clk`` periods (2.4 ns at
1.25 GHz) and is open for the fourth. In a hold run of two ``cmos_demux4`` cells at the
slow corner (105 °C), with every window closed after 1 ns, the held nodes moved by less
than 1 mV between 2.4 ns and 100 ns of hold (high at 1.148 V, low at -31 mV from the
gate's charge as it closes). That run (``build/work/bank/hold/slow``) is a block run
whose deck is not kept in the repository. The data reach the capture latches through one
inverter (``d_n``) or two (``d_p``). Their delay follows the corner as the divider's
delay does, which keeps the capture near the middle of the bit from fast to slow.

The bus lines of ``q0``, ``q1`` and ``q2`` change in window 2 and those of ``q3`` in
window 3, while the latch of ``q3`` is open. ``clk4`` is not b. It falls one ``clk``
period after window 3 closes and rises as window 3 opens, so the bus should be
sampled on the falling ``clk4`` edge. ``gray0`` is a and ``gray1`` is b, so
(``gray1``, ``gray0``) counts 00, 01, 11, 10 in Gray code.

Bit order
---------

Within each 32-bit word, ``bus n`` carries the nth received bit, ``bus0`` first. Stream
``bk`` of the 1:8 carries bits k, k + 8, k + 16 and k + 24 of the word, and ``qj`` of the
1:4 on stream k drives ``bus 8j+k``. The path of ``bk`` through the tree follows the bits
of k.

======  ==============================  ==============
stream  path (stage 1, 2, 3)            bus lines
======  ==============================  ==============
b0      o, o, o                         0, 8, 16, 24
b1      e, o, o                         1, 9, 17, 25
b2      o, e, o                         2, 10, 18, 26
b3      e, e, o                         3, 11, 19, 27
b4      o, o, e                         4, 12, 20, 28
b5      e, o, e                         5, 13, 21, 29
b6      o, e, e                         6, 14, 22, 30
b7      e, e, e                         7, 15, 23, 31
======  ==============================  ==============

The dividers start in either state, so the word boundary falls on an arbitrary bit
after each start. The order inside the word does not depend on it. The logic aligns the
word.

Start-up and power-down
-----------------------

``pd`` high pulls the divider's hold node up at once. The counter's output NOR gates
then force a and b to 0, and every decoder opens its window, so every latch of the 1:4
cells is transparent and every bus line follows its converter, which ``pd`` forces low.
While ``pd`` is high the bus is low, ``gray0`` and ``gray1`` are low, ``clk4`` is high and
``clk`` is held low. Only the counter's two slave nodes float then, and they reach no
output while the hold node is high. After ``pd`` falls the hold node is
discharged only while ``clk`` is high, so the counter leaves 00 inside a ``clk`` high
phase and never near a counting edge. Every state of a two-bit Johnson counter belongs
to the count, so no state needs correcting. In the testbench (``pd`` falling at 4.16 ns,
tt) the first ``clk`` edge came at 4.30 ns and moved the count to 10 at 4.69 ns, as any
other edge does.

``vbn`` carries 115 tail units of this group (about 6 pF of gate, estimated). The bias cell
feeds it from ``iref`` through 3 kohm, so ``vbn`` takes tens of nanoseconds to settle
after power-up or wake. With ``vbn`` starting from zero the testbench dividers did not
toggle for about 20 ns. The testbench precharges ``vbn`` to 0.45 V for the first 1.5 ns.

The full operating point of the testbench does not converge, so the run starts from
zero with the supplies ramped over 0.5 ns (``uic``) and every source rides on vcc. The
dividers leave the balanced state by themselves once ``vbn`` is up. No ``.ic`` is needed
on the divider nodes.

Power-down leaves every tail off while the followers stay biased, so the tail nodes
float up. The highest lv drain voltage then seen in a DC check of the first bank is
1.19 V (fast corner), below the 1.32 V limit. The converter's tail device is the only
sg13_lv device of the bank that meets a node above vdd, and the testbench prints the
highest voltage on it over the whole run, supply ramp and ``pd`` included
(``lv_tail_max_v``). Every other lv device of the bank sits between vdd and ground. In
the testbench ``pd`` reaches the bank only and ``vbn`` stays up, so the tails-off state of
the bank is covered by the DC check alone. The CML 1:8 is not checked with its tails off
here, and there a tail device of the first 1:2 stage exceeds 1.32 V at the slow corner
with both supplies high (``supply_crossings``).

Results
-------

The testbench (``benches/deser.sp``) drives a 10 Gb/s PRBS7 with 20 ps edges from
50 ohm, changing 20 ps after each rising edge of the 10 GHz clock, loads the bus with one
lv inverter per line and runs 30 ns. ``rxlane.deser_check`` samples the bus on each
falling ``clk4`` edge after 12 ns and aligns the bits with the PRBS7 that was sent. A
30 ns run proves that the order and the timing are right, not a low error rate. The
figures below come from the runs ``build/work/bank/deser_tt``, ``deser_slow``, ``deser_fast``
and ``deser_cold`` (ngspice 45, KLU, one thread).

=======  =============  ============  ==========  ===========  ==========  ==========  ==========  =======
corner   bit errors in  latency (UI)  capture     bus setup,   vcc, 1:8    vcc, 1:4    vdd, 1:4    lv tail
         compared bits  bus0, bus31   after,      hold (ps)    (mA)        bank (mA)   bank (mA)   max (V)
                                      before (ps)
=======  =============  ============  ==========  ===========  ==========  ==========  ==========  =======
tt       0 in 160       35.0, 4.0     310, 388    1085, 872    12.97       9.05        2.68        0.894
slow     0 in 192       38.5, 7.5     453, 190    1200, 908    11.78       7.74        2.04        0.900
fast     0 in 160       32.7, 1.7     221, 505    1005, 854    14.62       10.80       3.53        0.938
cold     0 in 192       37.7, 6.7     449, 239    1190, 908    10.88       7.16        1.94        0.682
=======  =============  ============  ==========  ===========  ==========  ==========  ==========  =======

Latency runs from the crossing of a bit at the 1:8 input to the rising ``clk4`` edge
before the falling edge on which its word is sampled, and that of ``bus31`` is the
latency of ``bus0`` less 31 UI. Capture margin is the least
time, over every window closing after 12 ns and every stream, from the last change of
the latch input to the closing (after) and from the closing to its next change
(before). Bus setup and hold are the least times from the last change of any bus line
to a falling ``clk4`` edge and from that edge to the next change. The 1:4 bank currents
hold the nine converters, the divider and the eight 1:4 cells.

CPU time is ngspice user time for the 300 bits of a run, one thread, with a second run
on another core and other work on the machine. At tt the deck with the first bank and
the deck with this bank were run side by side (``base_klu_tt2`` and ``deser_final_tt``,
both with KLU): 2.51 against 1.21 CPU s a bit. The first bank took 3.31 CPU s a bit with
ngspice's default solver (``base_sparse_tt``). ``deser_final_tt`` is the deck as kept,
whose figures equal those of ``deser_tt``. The other runs used the deck before its tail
maximum was made to start from the first measurement, which changes no circuit.

=======  ===========  ===============
corner   CPU s/bit    run beside it
=======  ===========  ===============
tt       1.21         first bank, tt
slow     1.30         tt
fast     1.58         cold
cold     1.58         fast
=======  ===========  ===============

The 1:8 margins below come from testbench runs with the first bank. The 1:8 and its
loads are unchanged, and they were not measured again.

=======  =================  ===========  ===========
corner   stage 1 (ps),      stage 2      stage 3
         after, before      least (ps)   least (ps)
=======  =================  ===========  ===========
tt       64.1, 35.5         98.6         197.7
slow     76.4, 22.9         95.6         195.5
fast     55.6, 44.0         99.1         198.4
cold     69.9, 29.4         95.9         197.8
=======  =================  ===========  ===========

Sampling margin is the time between the sampling clock crossing inside a cell and the
data crossings at its input, after the last one and before the next, as the least over
every bit in the run (stage 1: ``xdm1``, stage 2: ``xdm2e``, stage 3: ``xdm3ee``). The
first stage moves 1 ps for each ps of decision flip-flop clock-to-q.

Highest toggle rates
--------------------

The clock converter and ``cmos_div4`` are run by ``benches/clock_rate.sp``. It drives the
whole bank's ``c_p`` and ``c_n`` from 860 ohm (the load resistors of ``cml_div2``) with a
0.3 V swing below vcc and edges of 20 % of the period, holds the eight data streams at
one level, so the divider carries the eight 1:4 cells and their window wires, and
releases ``pd`` at 3 ns. From 10 ns on it prints the ratio of the ``clk4`` period to the
input period (``div_ratio``, with the least and largest single period), the least time
from the change of either flop's data input to the next rising ``clk`` edge
(``period_margin_ps``) and the shortest ``clk`` high and low times. A rate passes when
every ``clk4`` period is exactly four input periods.

=======  =========  ===============  ============  ==========  ==========
corner   div_ratio  single periods   period        ``clk``     ``clk``
                    (least, largest) margin (ps)   high (ps)   low (ps)
=======  =========  ===============  ============  ==========  ==========
tt       4          3.9998, 4.0000   396           301         411
slow     4          3.9996, 4.0000   235           271         442
fast     4          3.9998, 4.0000   486           318         395
cold     4          3.9997, 4.0000   256           304         409
=======  =========  ===============  ============  ==========  ==========

These come from the runs ``clock_rate_tt``, ``clock_rate_slow``, ``clock_rate_fast`` and
``clock_rate_cold`` under ``build/work/bank`` at 1.4 GHz. The single-period
ratios differ from 4 by the interpolation of crossing times between time points, under
0.05 %.

At 1.6 GHz the clock converter's high time falls to 216 ps (slow) and 256 ps (cold), a
flop's data input settles 127 ps (slow) and 216 ps (cold) after the next edge, and the
divider divides by 5.

===========================  ======  ==============  ==============
block run                    corner  passes at       fails at
===========================  ======  ==============  ==============
cml_to_cmos and cmos_div4    tt      1.4 GHz         not run
cml_to_cmos and cmos_div4    slow    1.4 GHz         1.6 GHz
cml_to_cmos and cmos_div4    fast    1.4 GHz         not run
cml_to_cmos and cmos_div4    cold    1.4 GHz         1.6 GHz
cml_div2                     tt      10 GHz          not run
cml_div2                     slow    15.3 GHz        25 GHz
cml_div2                     fast    30 GHz          40 GHz
===========================  ======  ==============  ==============

The 1.6 GHz rows come from the runs ``clock_rate_1g6_slow`` and ``clock_rate_1g6_cold``,
the same testbench with ``rate`` set to 1.6 GHz. The ``cml_div2`` rows come from block
runs whose decks are not kept in the repository. The divider run drives ``cml_div2``
from 50 ohm with edges of 20 % of the period and loads it with a ``cml_demux2`` and a
``cml_div2``. At the slow corner ``cml_div2`` still divides at 20 GHz with a swing of
0.2 V.

Crossings
---------

``benches/clock_rate.sp`` and ``benches/deser.sp`` ran once at each crossing of
``benches/crossings.toml`` by ``make crossings`` (run xc-1, schematic). Both pass with
fast devices at 105 °C and the low supplies, with cold fast passives and with fast
devices and slow passives. With slow devices and fast passives at 105 °C the clock
converter gives a runt ``clk``, 0.95 V at its peak and above half of vdd for 142 ps at
1.4 GHz (run sfp0). Fast resistors lower the pair's swing and the follower resistors
together, so the off side still carries about 85 uA, and the comparator's 4 um pmos
mirror runs out of headroom (``x`` at 0.20 V). The divider then skips edges, with
``clk4`` rising edges 5.7 to 6.3 ns apart, and the deser testbench has 47 errors in 128
bits at the lane's 1.25 GHz.

A comparator that mirrors 7/8 of each side current (1.75 um nmos) into a 7 um pmos
mirror passed both decks at every corner and crossing (runs clock_rate_after_C and
deser_after_slow_fast_passives). In the whole lane, together with new V/I sinks, the
fast lane then did not settle (run CI-17), so both were taken back and the cause was not
separated. The item stands in ``signoff/pending``.

Not run
-------

Mismatch samples, the supply crossings of the slow and cold corners, a decision
flip-flop clock-to-q other than 20 ps, PRBS31, ``pd`` asserted during a run, the real
``decision_ff`` and ``clock_buffer`` as drivers, the bank inside the whole lane, and
clock rates above 1.4 GHz at tt and fast were not run. The CPU time of the whole lane
with this bank was not measured.
