Sequencer
=========

The sequencer makes every switch phase of a line from the 20 MHz clock. A rising
edge of ``line``, seen on a clock edge while the sequencer is idle, latches
``data`` and ``addr_long`` and starts a counter. Every phase is a comparison on
that count and leaves a flop in true and complement, so the level shifters see
glitch-free edges. The complement of each phase drives the shifter's second input
and, after shifting, the dummy of each switch.

A line pulse that arrives while a line is running is ignored. While ``rst_n`` is
low every output sits in the idle state, which is also the safe state of the
switches: Reg regulates NC, A1 is parked, Cst1 tracks its reference, Cb is held at
the sink's mid-range, the data line is precharged to vpre, the scan is low and the
DAC dumps its whole current. Before vddl is up, each level shifter holds its switch
open (out low, outb high), so the switches are safe in either supply order.

Timing
------

Times are clock cycles of 50 ns from the edge that starts the line. P is 70 for a
4 us address time and 310 for 16 us.

============  =================  =============================================
Step          Cycles             Phases
============  =================  =============================================
Reset         0 to 9             scan, pre, cbpre, reg, ref, park
Regulate      11 to 42           reg, ref, park, pre; cbpre until 18
Hold          43 to 45           reg and ref open, then byp closes and park
                                 opens, then sense closes
Balance       46 to 89           bal; gm_c and gm_m by code range (below)
Program       92 to 91 + P       scan, prog, trim, DAC bits (codes below 128
                                 at eight times their value for the first 12
                                 cycles of a short line, 40 of a long one);
                                 gm_c for the first 20 cycles, then the
                                 code range's levels (below)
Tail          92 + P to 97 + P   scan low, Gm and the DAC still connected
Release       98 + P to 101 + P  prog off, sense off, park and byp, then idle
============  =================  =============================================

The code also sets Gm's levels and the range of R_ns for the whole line. A
pixel's transconductance falls with the square root of its current, so the
program loop slows down toward low codes, most of all at low mobility. Lower
codes therefore take a stronger level and a doubled R_ns. The balance step
always ends at the level that the program step ends at.

==========  ===================  ===========================  =====
Codes       Balance, 46 to 89    Program, from cycle 112      upper
==========  ===================  ===========================  =====
0 to 255    gm_c                 gm_c                         low
256 to 511  gm_c, then gm_m      gm_m                         low
            from 70
512 up      gm_m, then gm_f      gm_m, gm_f for the last 20   high
            from 70              cycles and the tail
==========  ===================  ===========================  =====

``upper`` is set at the edge that starts a line and keeps its value until the
next line starts, so R_ns changes only in the reset step, while Reg has the
whole regulate step to take up the change in the parked current.

The scan is high for 10 + P cycles, which is the address time. The program step
opens at the coarse Gm level whatever the code, because the DAC puts up to 0.2 V
on ns at that moment and the least-degenerated level steers Gm's whole slew
current into the data line.

A code below 128 puts too little on ns for Gm to lift the data line from vpre
to the pixel's threshold in time: 10 nA makes about 3 mV on the doubled R_ns.
For the first cycles of the program step the DAC bits therefore carry the code
shifted left by three bits (code 10 runs as 80 nA), and a code from 128 to 255
shifted left by two bits. The loop then settles to the true code for the rest
of the line. In a long line the window is 40 cycles, which brings a
low-mobility pixel to its 10 nA gate voltage by the end of the window. A short
line has only 3.5 us, so its window is 12 cycles, because a longer one carried a
low-mobility pixel at codes 30 to 127 well past its code and the loop could not
bring it back before the scan fell. Without the boost of codes 128 to 255, code
128 ended 1.75 % low at ff_hot and 3 cm2/Vs (column bench, schematic). The
shifted code always fits the DAC, and code 0 stays at zero.

Gm and the DAC stay
connected for six cycles after the scan falls, because the panel's gate driver
takes 200 ns to turn the scan TFT off, and the data line precharge returns only
after that. The minimum line period is therefore 172 cycles (8.6 us) for a short
line and 412 cycles (20.6 us) for a long one, and the column bench runs its lines
at exactly that period, its first line with the extension below.

First line after reset
----------------------

The first line after ``rst_n`` rises regulates for 3 us longer. Its count stays
at cycle 11, the first regulate cycle, for 60 more cycles, and every later step
moves by those 60 cycles. Cb stays on its replica meanwhile, because ``cbpre``
is still closed at cycle 11.

At power-up Cst2 leaves Mreg's gate at vdda. Reg can pull it down only with its
own tail current (8 uA) into the 20 pF, well under 0.5 V/us, and at Icol 183 uA
the gate has to fall most of the way to mid-supply. The idle state regulates
while ``rst_n`` is low, so most of that slew happens during reset. The longer
regulate step covers the first line only together with a reset that holds
``rst_n`` low for at least 5 us after vdda and vddl are both up, as the start-up
bench does. With a shorter reset the gate can still be above its level when the
hold opens, and the first line at Icol 183 uA leaves the pixel dark, because the
sink cannot give the difference back. Every later line is right.

==========  ==========  ===============  ================
Line        Regulate    Period, short    Period, long
==========  ==========  ===============  ================
First       92 cycles   232 (11.6 us)    472 (23.6 us)
Any other   32 cycles   172 (8.6 us)     412 (20.6 us)
==========  ==========  ===============  ================

The scan time does not change. A reset during a line makes the next line a
first line again, so the panel controller must allow the longer period for the
first line after every reset.

``reg`` and ``ref`` are SystemVerilog keywords, so the ports are named
``reg_switch`` and ``ref_switch``. The analog nodes keep the short names.

Co-simulation
-------------

In the transistor benches Icarus runs the sequencer inside ngspice through
d_cosim. The co-simulation top (``rtl/sequencer_cosim.sv``) wraps the product
module unchanged and makes the 20 MHz clock itself, rising on every multiple of
50 ns. No clock edge reaches the analog solver, because d_cosim cuts an analog
step only when one of its outputs changes, which happens a few times per line.
The bench drives ``rst_n``, ``line``, ``addr_long`` and ``data`` through
adc_bridge at vddl/2. A line pulse should change between clock edges, and the
line starts on the next rising edge (a pulse rising at 9975 ns starts a line at
10 us).

d_cosim holds every output low until Icarus has run, and ngspice solves the
operating point in that state. The top therefore passes out only the member of
each pair that is low at idle, and the bench fragment
(``benches/sequencer_cosim.spice``) makes the pair from it with a digital
buffer and an inverter of equal delay, one dac_bridge with 1 ns edges at vddl,
and 100 Ohm per phase. The operating point then sees every switch in its idle
state.

======================================================  =========================
Outputs of the top                                      Analog pair (each ``x``)
======================================================  =========================
``scan``, ``byp``, ``sense``, ``bal``, ``prog``,         p_x and p_x_b
``trim``, ``gm_c``, ``gm_m``, ``gm_f``, ``upper``,
``bits[9:0]``
``pre_b``, ``cbpre_b``, ``reg_switch_b``,                p_x_b and p_x
``ref_switch_b``, ``park_b``
======================================================  =========================

A phase starts to move 12 ns after its clock edge: 10 ns of d_cosim delay and
2 ns in the digital buffers. The delay equals the benches' largest time step
(10 ns), so d_cosim never has to shorten a step that has already been taken. A
marker bridge, driven straight from d_cosim, puts breakpoints 2 ns and 1 ns
ahead of every phase edge, so the solver reaches each edge in a short step. The
program bench reads the pixel 5 ns before the prog phase falls on the
waveform, so the latency does not enter its figures.

Any XSPICE device makes ngspice lower trtol from 7 to 1 for the whole circuit,
and the benches with the sequencer keep that. Their figures therefore differ
slightly from a run with PWL phases at the default trtol of 7.

The figures below come from ``signoff sim`` runs of the schematic at the typical
corner (ngspice analysis time, one thread), before and after the clock moved
into the Verilog. Before, the column bench took the clock from an analog pulse
source and the program and power benches took their phases from PWL sources.

=======================  ==========  ================  =================
Bench                    Simulated   CPU before        CPU after
=======================  ==========  ================  =================
column (one macro)       48.2 us     5.4 s/us (260 s)  2.4 s/us (114 s)
program (one line)       9.7 us      2.3 to 2.9 s/us   3.4 to 3.7 s/us
power (two lines)        18.3 us     2.3 to 2.5 s/us   3.3 to 3.4 s/us
=======================  ==========  ================  =================

The column bench costs 2.2 to 2.3 s/us at ss_cold and ff_hot. The program and
power benches are slower than with PWL phases only because of trtol: the program
bench with PWL phases at trtol 1 takes the same time, and its four figures
(codes 1000 and 10 at both mobilities) agree with the sequencer's within 0.01 nA.

Place and route
---------------

``flow/sequencer.sh`` (``make flow``) takes ``rtl/sequencer.sv`` through the
stock OpenROAD-flow-scripts in ``FLOW_HOME`` on the ihp-sg13g2 platform with
the kit's sg13g2 cells at vddl: Yosys with the flow's default reader,
floorplan at 40 % utilization, placement, clock tree, global and detailed
routing, fillers and the final report and GDS. It rebuilds ``build/flow`` from
scratch on every call, runs make from there so that nothing lands in
``FLOW_HOME``, and gives the flow two threads. The flow's own LVS target is
not run. The ``sequencer_flow`` bench runs the script during sign-off and
prints the three figures that the sequencer's timing and routing rows judge.

The flow repairs and times both corners of the kit's Liberty at once
(``CORNERS = slow fast``). The slow corner is sg13g2 at 1.08 V and 125 C, the
fast one at 1.32 V and -40 C, so they bracket the logic's 1.08 to 1.32 V and
-20 to 70 C. Every delay carries a 5 % derate (0.95 early, 1.05 late) from the
SDC. One extraction with the platform's OpenRCX rules serves both corners.

=====================  ==========================================================
Constraint             Value
=====================  ==========================================================
clk                    50 ns (20 MHz), uncertainty 0.5 ns for setup, 0.1 ns for hold
line, addr_long, data  10 ns late and 1 ns early after clk
Every input            driven by an sg13g2_buf_2
Every output           10 ns late and 0 ns early before clk, 15 fF load (a kit
                       buffer on vddl and its wire to the level shifter)
rst_n                  asynchronous, a 10 ns bound to every reset pin, no removal check
=====================  ==========================================================

A release of ``rst_n`` needs no recovery timing against clk, because at the
first edge after it every register but ``line_last`` loads its reset value again
(``line_last`` still holds 1, so no line can start). The SDC therefore only
bounds the reset net.

Three settings work around the platform on this kit:

- The cells' fanout limit of 8 binds the clock tree too, so clock leaves take
  at most 8 sinks (``CTS_CLUSTER_SIZE``) and the tree has a buffer every 50 um
  (``CTS_BUF_DISTANCE``). At 100 um the root buffer drove 16 leaves.
- Routing tracks lie on the cells' grid, 0.48 um in x and 0.42 um in y on
  Metal1 to Metal5, and global routing keeps 30 % of each layer's capacity
  back (``flow/tracks.tcl``, ``flow/fastroute.tcl``).
- The fillers are placed after detailed routing, which never sees them, so
  the kit's decap cells are left out of ``FILL_CELLS``.

Repair aims for 0.1 ns of hold and 0.5 ns of setup margin at both corners.

``flow/timing.tcl`` then loads the final database with one corner's Liberty
at a time, the extracted SPEF and the SDC, and writes OpenSTA's units, the worst
slack of the max checks (setup, recovery and the reset bound) and of the min
checks (hold), and the number of markers that detailed routing left in the
database. ``balcor/flow_report.py`` reads both reports, converts the slack to
ns and prints the worst of the two corners.

The figures below come from the ``sequencer_flow`` bench of the CI run of
``signoff run signoff/balcor.toml`` on the routed sequencer with the range phase
``upper``.

=================================  ============  ===========
Figure                             Slow corner   Fast corner
=================================  ============  ===========
Worst slack of the max checks      8.383 ns      9.032 ns
Worst slack of the min checks      0.372 ns      0.098 ns
Detailed routing violations        0             0
=================================  ============  ===========

The max checks include the 10 ns bound on the reset net. The hold figure at the
fast corner includes the 0.1 ns hold uncertainty. Synthesis gives 411 cells with 72 flip-flops. The die
is 160 um square, with a 17.5 um margin around the core for the power rings.
