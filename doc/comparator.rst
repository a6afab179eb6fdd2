Comparator
==========

The comparator tells the sequencer whether the data line stands more than about
1 V above vpre at the end of the program step's slew. A high-mobility pixel needs
little gate overdrive, so its line stays below the threshold and the comparator
reads low. A low-mobility pixel pulls the line higher and the comparator reads
high. It is a continuous two-stage comparator on sg13_hv with about 20 mV of
hysteresis, and its output reaches the vddl domain through a kit sg13g2 buffer.

.. image:: comparator.png
   :alt: comparator schematic

Design
------

The threshold is made inside the cell. Mbias is the diode of the ib pin, and the
bias block draws 1 uA out of it. Mref copies twice that current into the series
rppd resistors R1 (490 kOhm) and R2 (10 kOhm), whose bottom end is the vpre pin,
so the node ref stands 1.0 V above vpre at the typical corner. We use rppd because
its sheet resistance moves by 10 % over the corners, against 25 % for rhigh. The
threshold follows that spread directly, and the bias current is taken as fixed.

The PMOS pair M1 and M2 compares ref with dl. It runs in weak inversion on a 1 uA
tail, and its wells sit on the tail, which keeps the tail 0.7 V below vdda at the
trip point at ss_cold. M3 and M4 fold the pair into the node b, and M5 against the
1 uA pull-up M6 makes the second gain stage with output c. When dl rises above
ref, M4 pulls b down, M5 turns off and M6 lifts c. The inverter Mi1 on vdda, the
inverter Mi2 (sg13_hv devices on vddl) and the kit's sg13g2_buf_1 then drive out
high.

Mhys shorts R2 while c is high, so the threshold drops by 20 mV once out is high.
The falling trip point therefore sits below the rising one. The switch has under
1 kOhm of resistance at every corner, a tenth of R2.

While en is low, Mbias_off pulls the mirror gates to vdda, Mib opens the ib pin,
and Mc_off holds c low. Out is then low, and the cell draws only leakage. Mc_off
sits on the hysteresis feedback wire, near Mhys, and C1 stands for that wire.

Ports
-----

====  =========  =====  ===============================================
Pin   Direction  Level  Function
====  =========  =====  ===============================================
inp   input      vdda   data line, 0.4 to 2.3 V
vpre  input      vdda   precharge level, gets 2 uA from the cell while enabled
out   output     vddl   high while inp is above the threshold
en    input      vdda   enable, from a level shifter
ib    input      vdda   bias, 1 uA sunk by the bias block
vdda  supply            3.0 to 3.6 V
vddl  supply            1.08 to 1.32 V
vss   supply            ground
====  =========  =====  ===============================================

Figures
-------

The figures below come from the schematic netlist, run through the comparator
bench (``benches/comparator.spice``) at the three corners of the specification.
The bench sinks ib with an NMOS mirror, drives vpre through 100 Ohm and dl
through 1 kOhm, and loads out with one sg13g2_dfrbp_1 input and 10 fF of wire. It
ramps dl at 2.5 mV/us through the threshold for the trip points, then steps dl
from 100 mV on one side of each trip point to 50 mV past it for the delays. Trip
points are given above vpre, and the ramp adds about 1 mV to each.

==============================  ======  =======  ======  ============
Figure                          tt      ss_cold  ff_hot  Limit
==============================  ======  =======  ======  ============
Rising trip point (mV)          1006.9  1094.9   917.7   850 to 1150
Falling trip point (mV)         988.0   1074.2   900.8   850 to 1150
Hysteresis (mV)                 18.9    20.7     16.9    10 to 35
Delay, dl rising (ns)           95.5    92.7     97.4    200
Delay, dl falling (ns)          36.8    35.1     38.1    200
Ready after en (ns)             179     191      161     1000
Supply, out high (uA)           4.05    4.04     4.07    6
Supply, out low (uA)            5.07    5.05     5.10    6
Supply, en low (nA)             0.10    0.004    3.7     10
Out high (V)                    1.20    1.08     1.32    0.9 vddl
Out low and out off (V)         0.00    0.00     0.00    0.1 vddl
==============================  ======  =======  ======  ============

The supply current is the sum of vdda and vddl. It is 1 uA larger with out low,
because M6's current then flows through M5. The rising decision is the slower
one, because b must fall from near the tail voltage with only the pair's
difference current.

To run the bench at one corner, use ``python3 tests/test_comparator.py ss_cold``
(or ``tt``, ``ff_hot``). It netlists the cell into ``build/comparator``, moves the
deck's model sections, supplies and temperature to that corner, and prints the
figures and any limit that fails.

Using it
--------

After en rises, ref charges through R1, and out is valid about 0.2 us later.
For that time out can read high while dl is still below the threshold, so en
must rise at least 0.2 us before the sequencer samples out. Raising en with the
program step leaves the 1 us slew for it. The cell's 2 uA flows into vpre while
it is enabled, which is 0.2 mV across the bench's 100 Ohm.

A step on dl also moves ref by a few millivolts through M1's gate capacitance,
because ref is fed through 500 kOhm. After each decision, the switching of Mhys
kicks ref a further 20 to 40 mV in the direction that holds the new state, and
ref takes a few hundred nanoseconds to settle back.

Not run
-------

Mismatch was not simulated, so the trip points above carry no offset of the pair
or of the mirrors. There is no layout, so no extracted run either, and R1 alone
is about 960 um of 0.5 um rppd. The cell has not yet run inside the macro with
the sequencer, and sign-off does not list it.
