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

============  ==============  =============================================
Step          Cycles          Phases
============  ==============  =============================================
Reset         0 to 9          scan, pre, cbpre, reg, ref, park
Regulate      11 to 42        reg, ref, park, pre; cbpre until 18
Hold          43 to 45        reg and ref open, then byp closes and park
                              opens, then sense closes
Balance       46 to 89        bal; gm_m until 69, then gm_f
Program       92 to 91 + P    scan, prog, trim, DAC bits; gm_c for the
                              first 20 cycles, then for codes below 128 gm_c
                              to the end, else gm_m and gm_f for the last 20;
                              codes below 128 drive the DAC with eight times
                              the code for the first 40 cycles
Tail          92 + P to 97 + P  scan low, Gm and the DAC still connected
Release       98 + P to 101 + P  prog off, sense off, park and byp, then idle
============  ==============  =============================================

The scan is high for 10 + P cycles, which is the address time. The program step
opens at the coarse Gm level whatever the code, because the DAC puts up to 0.2 V
on ns at that moment and the least-degenerated level steers Gm's whole slew
current into the data line.

A code below 128 puts too little on ns for Gm to lift the data line from vpre
to the pixel's threshold in time: 10 nA makes 2 mV on R_ns, and Gm then drives
about 90 nA into the 6.5 pF line, 14 mV/us. For the first 40 cycles of the
program step the DAC bits therefore carry the code shifted left by three bits
(code 10 runs as 80 nA), which lifts the line at about 0.12 V/us and brings a
low-mobility pixel to its 10 nA gate voltage by the end of the window. The loop
then settles to the true code for the rest of the line. The shifted code always
fits the DAC, because the code is below 128, and code 0 stays at zero.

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
moves by those 60 cycles. At power-up Cst2 leaves Mreg's gate at vdda, and Reg
slews its 20 pF down by about 1.5 V at about 10 uA, which takes about 3 us before
the usual 1.6 us of settling can start. Cb stays on its replica meanwhile,
because ``cbpre`` is still closed at cycle 11.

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
