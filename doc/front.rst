Column front
============

The cell ``front`` holds the analog core of one column: Mreg and its held gate,
the sense transistor Msens with A1 that holds NC, the transconductor Gm, the
balancing sink on Cb, and the programming reference on Cst1 with its trim. It is
drawn as one top sheet (``xschem/front.sch``) over five sub-sheets, and sign-off
still sees it as a single leaf cell. ``make build`` writes
``build/netlist/front.spice`` with ``.subckt front`` and, in the same file, one
subcircuit for each sub-sheet.

Every sheet reads from left to right, with vdda at the top and vss at the bottom.
Local nets are wires, and a label only names a net that leaves the sheet, such as
a phase, a bias input or a supply. The reason for each size stands beside the
device, under its name and size.

Top sheet
---------

.. image:: front.png
   :alt: front top sheet

The port list on the left is in the order of the subcircuit. The upper row is the
column path. A1 drives Msens's gate ``sg`` through ``a1o`` and a series switch in
the sense sheet, and while Msens is parked as a diode A1 follows ``sg``. The lower row is the loop that balances
and programs. The trim sheet makes ``rf`` on Cst1, Gm compares ``gmin`` with it,
and its output ``gmo`` is steered by the switches drawn on the top sheet. The
balance pair (SWBALN and SWBALP on bal and bal_b) puts Gm onto Cb, the program
pair (SWPGN and SWPGP on prog and prog_b) puts it onto the data line, and SWPRE
precharges the data line to vpre. Each switch has its half-size dummy beside it.

The nets between sheets are drawn on the top sheet, so each keeps the path
``xfront.NAME``. The benches probe ``cb``, ``g`` and ``rf``, and hold ``mbg`` and
``kcg`` in their AC and noise runs, where no reset samples them.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Net
     - Between
   * - ``cb``
     - the balance switch and the sink's Cb
   * - ``g``
     - Mreg's gate, brought out of the sense sheet for the benches
   * - ``rf``
     - the trim sheet (Cst1) and Gm
   * - ``gmo``
     - Gm and the balance and program switches
   * - ``a1o``
     - A1's output and Msens's gate
   * - ``sg``
     - Msens's gate and A1's park input
   * - ``mbg``
     - Mb1's held gate, brought out of the sense sheet for the benches
   * - ``kcg``
     - the sink cascode's held gate, brought out for the benches

A device inside a sub-sheet is named through its instance, for example
``xfront.xsense.xrs`` for Mreg's degeneration or ``xfront.xgm.xmg1`` for Gm's
input device. The ports gm_c, gm_m, gm_f and gm_f_b reach no device. The level
switches are PMOS and use only gm_c_b and gm_m_b, and the fine level is the one
with both of them open.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Sheet
     - Instance
     - Contents
   * - ``front_a1``
     - ``xa1``
     - A1 with its input switches and bias mirror
   * - ``front_sense``
     - ``xsense``
     - Mreg, RS, Rz, Cst2, hold and bypass switches, Msens with its series and park switches, Mb1 with its held bias, R_ns in two halves with SWNS
   * - ``front_gm``
     - ``xgm``
     - Gm, the two switches that set its three levels, and its bias
   * - ``front_sink``
     - ``xsink``
     - Cb, the balancing sink, its cascode with its held bias, the switched mid-range replica, Cb's recentring switch
   * - ``front_trim``
     - ``xtrim``
     - the reference current and resistors, Cst1, the reference switch, the trim plates, six ``front_trim_bit`` cells

A1
--

.. image:: front_a1.png
   :alt: A1 sheet

A1 is a two-stage Miller OTA. The PMOS pair MA1 and MA2 runs on a 10 uA tail
copied from ib_a1, and MA1 and MA2 are to be laid out in common centroid because
A1's offset sets the handover step of NC. MNA3 is the 16 uA second stage. CC
(1.6 pF) puts the unity-gain frequency near 3e7 rad/s, which is 0.4 of the NC
pole, and RC (12.5 kOhm, above 1/gm of MNA3) moves the zero into the left half
plane.

The switches on the left choose the inputs. While sensing, the non-inverting input
sits on vcol and the inverting input on ncs, so A1 holds NC at Vcol through Msens.
While parked, the non-inverting input takes ``sg`` and SWAFN closes A1 around
itself, so A1's output follows Msens's gate, which the sense sheet holds as a
diode. When sensing starts, the series switch rejoins A1 to the gate with no
step.

Sense and hold
--------------

.. image:: front_sense.png
   :alt: sense and hold sheet

The column path runs down the middle: RS and Mreg from vdda into NC, then Msens
into NS, then Mb1 and RB to vss. Mreg carries the whole column current (226 uA at
about 0.3 V of overdrive), and RS (3 kOhm) sets its gm near 0.3 mS and its noise
near 4kT/RS. Msens carries about 44 uA, and its gm of about 0.5 mS puts the NC
pole near 8e7 rad/s. Mb1 sinks 40 uA, eight times MB0, and RB (15 kOhm) degenerates
it as far as NS allows. R_ns is rppd, because rhigh moved NS by 0.35 V over the
corners.

R_ns is drawn as two equal halves, RNS and RNS2, and SWNS shorts RNS2 while
``upper`` is high. The sequencer sets ``upper`` at the start of every line with a
code from 512 and clears it for lower codes, so R_ns is about 165 kOhm (tt, as
the model bench reads it through the sense path) from code 512 up and doubled
below. The program loop's crossover is Gm times R_ns times the pixel's gm over the
data line's 6.5 pF, and the pixel's gm falls with the square root of its current.
With a single R_ns the loop was too slow to settle a low-mobility pixel at code
128 in the 3.5 us program step of a short line. With R_ns doubled and Gm at its
coarse level, a copy of the program_loop deck set to code 128 reads a crossover
of 0.24 MHz at tt and 3 cm2/Vs (schematic), about the 0.29 MHz of code 1000 at
the settling level. The upper codes keep the levels and R_ns that their noise and
the 1 uA rows were sized for (see the sequencer's table).

Mb1's gate ``mbg`` is sampled from MB0 through SWHB during cbpre, at the start
of every line, and held on CHB (6 pF) to the end of the line. Its sampled value
and the noise of its bias chain are then the same in balance and program, so
balance takes them out. CHB is large because Mb1's Cgd couples the swing of NS
into the held gate during the program step, which showed as a static error at
low mobility.

Msens's gate ``sg`` is reached from A1 through SWSER, which closes with sense.
While regulating, SWDIO ties the gate to NS and Msens is parked as a diode, so it
carries the current that Mb1 and R_ns leave it, whatever the offsets of Reg and
A1. A replica voltage here would have put gm_sens times those offsets, several
uA, into the balance. The trim bench prints the parked current less the
balanced one for every sample.

Mreg's gate ``g`` is drawn to the right. SWREG samples Reg's output ``rego`` while
regulating, and the gate is then held on Cst2 (20 pF, about 40 times Mreg's gate
capacitance) through Rz. Rz (20 kOhm) places the zero that gives the regulating
loop 60 degrees at Icol 10 and 183 uA. In the hold, SWBYP bypasses Rz with about
200 Ohm. Each of the two switches is a PMOS with an NMOS beside it (SWREGN,
SWBYPN), so the gate is passed at any level, and DREG, DREGN, DBYP and DBYPN are
their dummies.

The wiring on NC, NS and the gate is that of the drawn layout (see Layout).

Gm
--

.. image:: front_gm.png
   :alt: Gm sheet

Gm is a folded cascode with a PMOS pair, MG1 on gmin and MG2 on rf. The two
tails are split, and the degeneration between the sources sets the level. With
SWGC closed only RGA (6 kOhm) is left and Gm is near 60 uS, with SWGM closed RGA
and RGM give about 45 uS, and with both open the whole string gives about 20 uS.
The drains fold into MNG1 and MNG2 (10 uA each), the NMOS cascodes MNG3 and MNG4
lift the signal to the PMOS cascode mirror MPG5 to MPG8, and side 2 drives
``gmo``.

The bias on the right makes the PMOS cascode gate (MPG9 and MNG6), high enough
for a 1.9 V data line at vdda 3.0 V, the NMOS cascode gate (MPG4 and MNG5) and the
folding reference (MPG3 and MNG0), all from ib_gm. The bias lines cross the side 2
column on their way to the gates between the two columns.

Sink
----

.. image:: front_sink.png
   :alt: sink sheet

Cb (8 pF) holds the gate of MSK, a long device in strong inversion with RDK
(100 kOhm) in its source, so the sink's gm stays near 5 uS from 0.5 to 4.5 uA and
kT/C on Cb times that gm stays near 0.13 nA. Cb is 8 pF rather than 4 pF, because
the balancing loop's crossover is Gm times R_ns times the sink's gm over Cb, and
with the coarse level and the doubled R_ns of the codes below 256 a 4 pF Cb left it
25 degrees of margin. MKC, biased near 2.1 V by the two
weak diodes MKD1 and MKD2, isolates the sink from NC. Its gate ``kcg`` is sampled
through SWHK in cbpre and held on CHK (0.5 pF), so the diodes' noise does not
reach NC in balance and program. SWHK and its dummy are PMOS, because the bias
sits within 0.8 V of vdda. An NMOS there could not close at ss_cold and vdda
3.0 V, which left ``kcg`` floating (see the design failures).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Idle operating point, schematic
     - tt
     - ss_cold
     - ff_hot
   * - ``kcg``
     - 2.12 V
     - 2.28 V
     - 1.96 V
   * - MKC's source (MSK's drain)
     - 1.15 V
     - 1.22 V
     - 1.08 V

These values come from the operating point of the trim bench's program deck
(``signoff sim signoff/balcor.toml trim --corner tt,ss_cold,ff_hot --samples 0``)
with one core, at each corner's supply and temperature. At the start of every
line SWCBP recentres Cb onto the gate voltage of the replica MSKR and RDKR.
MSKR is ten times as wide as MSK, RDKR has a tenth of RDK's resistance, and MPS4
copies five times ib_s into them, about 25 uA, so the sink recentres near the
middle of its range. MPS4 feeds the replica only while cbpre is on, so the stiff
replica costs power for about 1 us of each line. Its switch SWRP sits in MPS4's
drain, because in the source its drop would come off MPS4's gate drive and
leave the replica well short of 25 uA (see the design failures). The balance
switch that drives Cb from Gm is on the top sheet.

The sink cannot go below zero, so its reach down is the current it is recentred
to. The sink bench drives the whole front from the bias block, recentres Cb,
then opens cbpre, holds kcg where it was sampled and sweeps Cb 1 V either side.
Its rows (sink_reach_down, sink_reach_up and sink_gm) ask for at least 2 uA each
way and at most 10 uS within 2 uA of the recentred current. The figures below
come from ``signoff sim signoff/balcor.toml sink --corner tt,ss_cold,ff_hot``,
on the schematic and, with ``-D front_layout=build/gds/front.gds``, on the
extracted front.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Sink about its recentred level
     - tt
     - ss_cold
     - ff_hot
   * - Cb recentred, schematic
     - 1.41 V
     - 1.50 V
     - 1.33 V
   * - Reach down (recentred current), schematic
     - 2.39 uA
     - 2.39 uA
     - 2.40 uA
   * - Reach up, schematic
     - 4.50 uA
     - 4.53 uA
     - 4.45 uA
   * - Largest gm within 2 uA, schematic
     - 4.94 uS
     - 4.82 uS
     - 5.04 uS
   * - Reach down, extracted
     - 2.42 uA
     - 2.42 uA
     - 2.43 uA
   * - Reach up, extracted
     - 4.46 uA
     - 4.51 uA
     - 4.38 uA
   * - Largest gm within 2 uA, extracted
     - 4.91 uS
     - 4.79 uS
     - 5.01 uS

Trim and reference
------------------

.. image:: front_trim.png
   :alt: trim and reference sheet

MPS2 drives 4.5 uA of ib_s into RR (226 kOhm, the same rppd as R_ns) and into
the tap RT (1.9 kOhm). The top of RR is the programming reference near 1.0 V,
clear of Mb1's source, and SWREF
samples it onto ``rf`` and Cst1 (2 pF) while regulating. The bottom of RR, ``vtr``,
stands 8.6 mV above vss.

The trim plates hang from rf. CT0 is the unit of 21 fF and CT5 is 32 units. While
idle every plate sits on vtr. When the program step starts (trm high), the plates
of the bits that are set drop to vss and the offset plate CTO (32 units) rises
from vss to vtr. The reference therefore steps by the difference of the two, so a
higher code lowers the reference and raises the programmed current. One code
moves the current by 150 to 170 pA with the doubled R_ns of codes below 512, where
the trim is searched, so the codes reach about 5 nA either side of code 32 (trim
bench, schematic, three corners); from code 512 a code moves it about twice as
far. The unit is large beside the 1.2 to 3.8 fF that the extraction of the drawn
front adds from each plate's wiring towards rf. Summed by bit, the extracted
capacitances leave the smallest step, from code 31 to 32, at 0.58 of the average
step; with a 5 fF unit it was negative. No bench reads every code. Each plate is
switched by its own bit cell:

.. image:: front_trim_bit.png
   :alt: trim bit cell

MTC holds the plate on vtr while idle. In the program step MTD keeps it there when
the bit is clear, and MTB with MTA pulls it to vss when the bit is set.

Layout
------

.. image:: front_layout.png
   :alt: front layout

The layout is drawn by ``layout/front.py``, a KLayout Python script that places
the kit's PCells (sg13_hv_nmos, sg13_hv_pmos, rppd and cap_cmim) and draws every
wire from its own coordinates. ``make layout`` writes ``build/gds/front.gds``, and
``make build`` includes it. The picture above is made by ``layout/picture.py``.

The devices stand in six rows, from the bottom:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Row
     - Contents
   * - Gm NMOS
     - MNG0 to MNG6 in fingers of 8 um (MNG1 and MNG2 as two halves each), then A1's MNA1 to MNA3
   * - PMOS, first
     - the first half of A1's quad, the bias mirrors of ib_a1, ib_s and ib_gm, Gm's pair and cascode mirror
   * - PMOS, second
     - the second half of A1's quad, Mreg in ten interdigitated fingers, Msens in its own well on nc, the PMOS halves of SWBYP and SWREG, then past Cst2's edge the other PMOS switches
   * - NMOS, sink
     - Mb1, MB0 and the sink (MSKR, MKD1, MKD2, MSK, MKC)
   * - NMOS switches
     - every NMOS switch and dummy, the held ones first, then those of the data line and gmo, then the trim bit cells and SWNS, inside a substrate ring on vss
   * - Resistors
     - every rppd, cut into pieces of 15 to 24 um joined head to head

A1's input pair is a common-centroid quad. Each of MA1 and MA2 is split into two
halves of 10 um, the first PMOS row holds MA1 then MA2 and the second row MA2 then
MA1, at the same x, with a shorted dummy at each end of both rows. In the two
switch rows a device shorter than the row sits at the row's top, so its source and
drain stubs to the tracks above are short.

The capacitors lie over the rows, on Metal5 and TopMetal1. Each is an array of
unit cap_cmim whose bottom plates share one Metal5 sheet and whose top plates are
strapped on TopMetal1. LVS adds parallel units by area, so an array matches its
single schematic device.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Capacitor
     - Units
     - Place
   * - Cst2
     - 6 x 6 of 19.165 um
     - lower left, over the Gm and PMOS rows
   * - Cb
     - 4 x 4 of 18.25 um
     - lower right
   * - Cst1
     - 2 x 2 of 18.25 um
     - above the left half of Cb
   * - CHK
     - one unit of 18 um
     - right, beside Cst1
   * - CHB
     - 4 x 4 of 16 um
     - upper left, over the switches and resistors
   * - trim plates
     - one plate each, unit 3.66 um
     - upper middle
   * - CC
     - 2 x 2 of 16.5 um
     - upper right, over the resistors

Each row has a channel of Metal3 tracks above it for sources and drains and one
below it for gates and well ties, one track for each net, reached by Metal2 stubs.
A net that leaves its row runs on a Metal4 spine that crosses the channels, and
each capacitor terminal comes down on a spine of its own. The held and
high-impedance nets (Mreg's gate g, Cst2's plate, cb, rf, nc, ns, Msens's gate
sg, mbg, kcg, the middle of R_ns, A1's inputs and Reg's output rego) keep an empty slot on each side
of their tracks and spines, and that slot holds a vss line. No spine of a held net
passes under CC or the trim plates, whose bottom plates move.

Between the end of balance and the end of the program step the data line, gmo,
rego and the phases pre, prog and trm (with their complements) move, by up to
1.5 V on the data line and the full 3.3 V on a phase. Mreg's gate and Cst2's
plate (20 pF) and Mb1's gate on CHB (6 pF) turn any charge they pick up then into
pixel current. At low mobility, where the data line rises by 1.5 V, a tenth of a
fF from the gate to the data line moves a 1 uA line by about 0.15 %, and a stub
crossing under a track already gives a few hundredths of a fF. So these three nets
and the swinging ones are kept apart in x. The switches on g, Cst2's plate and mbg
come first in the NMOS switch row, under the spines of those nets, the PMOS halves
of SWBYP and SWREG follow Msens, and the switches of the data line and gmo come
after them. The script gives a swinging net no spine that crosses a track of g,
Cst2's plate or mbg or runs within 4 um of Cst2 or CHB, and it gives those three
no spine that crosses a swinging track. SWREG and SWBAL join a held net to a
swinging one inside one device, so the two stubs of each step 0.8 um apart before
they rise. What is left between Mreg's gate and rego, 0.3 fF, lies inside SWREG's
own strips.

The layout is checked by ``signoff run signoff/balcor_front.toml``, which runs
DRC, LVS and one static row on the extracted front, and plants one layout fault
(one half of MA1 gated from MA2's input), which LVS must catch. The models
configuration ``signoff/balcor.toml`` names the same GDS through its variable
``front_layout``, which is empty in CI, so the rows simulate the schematic.
``make extracted`` runs the program, column and trim benches on the extracted
front at the three corners, and the trim bench's 12 mismatch samples at tt. The wire-load estimates CPG, CPN, CPC and CPB were
removed from the sheets once the drawing gave the real wiring.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure, extracted front
     - tt
     - ss_cold
     - ff_hot
     - Run
   * - DRC errors, LVS
     - 0, match
     -
     -
     - balcor_front
   * - Area (bounding box)
     - 66,276 um2
     -
     -
     - balcor_front
   * - rf with SWREF closed
     - 1.025 V
     - 1.118 V
     - 0.932 V
     - balcor_front (front_static)
   * - Error at code 1000, Icol 183 uA, 3 and 30 cm2/Vs
     - +0.17 %, +0.75 %
     - +0.74 %, +0.59 %
     - -0.77 %, +0.88 %
     - program
   * - Zero-data residual before trim (code 32)
     - +1.9 to +2.3 nA
     - not run
     - +2.5 to +3.1 nA
     - trim
   * - Trim code found, residual after
     - 18, -0.05 to +0.01 nA
     - not run
     - 13, -0.05 to +0.01 nA
     - trim
   * - Error at 10 nA after that trim (error_10n)
     - +2.3 to +2.7 nA
     - not run
     - +3.4 to +4.0 nA
     - trim
   * - Column bench lines failing of eight, untrimmed, 3 and 30 cm2/Vs
     - 2, 5
     - 2, 1
     - 5, 5
     - column

The extracted core meets the 1 % of error_1u_typical at tt and the 2 % of
error_1u at the three corners. The trim rows come from the drawing above; the
program and column rows from the drawing before the trim plates were enlarged,
which differs only in the plates and RT. The trim now reaches the zero-data
residual and leaves it within 0.05 nA, but the 10 nA line of 16 us after trim
still reads 2.3 to 4.0 nA high at tt and ff_hot: the zero-data slope of the 4 us
search line does not show all of the error in the 16 us line. In the mismatch
run at tt the nominal part and samples 1 to 4 finished (the rest did not within
this run): the residual after trim is within 0.083 nA on each, and the 10 nA line
reads from -0.87 to +3.04 nA, beyond error_10n_mismatch on sample 1 at
30 cm2/Vs. Untrimmed (code 32), the column bench's 10 nA line reads 12.3 to 17.8
nA, and the mid-code lines read 1.0 to 4.7 nA high, which fails lines from code 30
to 128 at tt and ff_hot. The 1 uA lines pass. On the schematic the residual is
+0.16 to +0.31 nA. The likely cause, found on an earlier drawing, is Reg's output
rego, which runs open loop once its hold switch opens and slews through the
program step, and couples into Mreg's held gate. It is listed in
``signoff/pending`` (extracted_in_loop). The figures come from ``make extracted``,
and the rf row from the CI run of ``signoff/balcor_front.toml``.

The drawing is 253 um by 260 um, larger than the 200 um by 150 um planned,
because the channels take about two thirds of each row's height and the
resistor row carries R_ns in two halves. The PMOS switches have no ring of their
own beyond their well and its ties.

Editing the sheets
------------------

Open the sheets from the project root, for example
``xschem --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc xschem/front.sch``.
The top sheet names its sub-sheets as ``xschem/front_a1.sym`` and so on, and
xschem looks up such paths from the working directory. The Makefile rebuilds
``front.spice`` whenever a ``front_*`` sheet or symbol changes.

The netlist lists the devices in the order of the lines in each file, not in their
place on the drawing, and the files keep the order of the former flat sheet. The
order matters for run time, not for results. With the devices grouped by sheet
in another order, the a1_loop deck at tt and Icol 183 uA took 13.9 s of ngspice
analysis against 3.2 s, for the same loop gain. A new device is best written next
to its neighbours in the file.
