Design failures
===============

Each entry is a fault that a simulation showed while the first cut was built,
with its cause and the fix. Figures are from schematic runs at the typical
corner unless the entry says otherwise.

Bias pins left open in the front and in Reg
  The first operating point of the column regulator collapsed with NC at 0 V.
  The diode-connected PMOS of each bias input was drawn on an internal net
  instead of the ib pin, so no branch had current. The diodes now sit on the
  pins.

Cst1 shorted to a phase line
  The node that holds the programming reference was called ref, the same name
  as the phase pin that samples it, so xschem joined them. The reference node is
  now rf.

Gm folding sinks in triode
  A 1 uA line came out 1.3 % high with ns 3 mV below the reference. The NMOS
  cascode gate sat too low, the folding sinks ran at 0.31 V, and Gm's DC gain
  was about 50 dB, so its offset moved with the output level between balance
  and program. A weaker cascode diode and 4 um devices in the output branches
  raised the output resistance to about 300 MOhm (about 84 dB at the mid
  level).

Gm output could not reach the low data-line levels
  With the folding node near 0.65 V the output could not pull below about
  0.7 V, but a 10 nA pixel at high mobility needs 0.54 V and code 0 needs less.
  Wide folding sinks and a lower cascode bias let the output swing from about
  0.3 V.

Body effect in Msens and its park replica
  With their wells on vdda, Msens and the replica needed 1.35 V of gate drive
  and gave little gm. Both now have the well tied to the source (NC and vcol).

Sink device too long for its range
  A 1 um by 20 um sink device needed 1.15 V of overdrive at 2.5 uA, which left
  no room for the cascode under NC at the top of the range. It is now 1 um by
  5 um, with the 100 kOhm degeneration keeping gm near 5 uS.

Low-mobility pixel not settled
  At 3 cm2/Vs the 1 uA line ended 8 % low: the mid Gm level was 35 uS and the
  loop crossed near 0.25 MHz. A wider input pair at 8 uA per side brought the
  levels to about 85, 50 and 20 uS. Raising the mid level further cost the
  high-mobility phase margin, so it sits where both hold at typical.

Programming loop margin at high mobility
  With the mid level near 70 uS the programming loop crossed at 1.8 MHz, close
  to the ns pole and to A1's own crossover, with 34 degrees of margin. A1's
  Miller capacitor went from 2.4 to 1.6 pF and the mid level down to about
  50 uS, which gives 45 degrees at the worst case (code 10, high mobility).

Bias reference 1 % high in the benches
  The benches first modelled ibias as 10 uA in parallel with 10 MOhm to vdda,
  which delivered 10.1 uA and set the DAC full scale 1.1 % high. The source
  now has 1 GOhm to ground.

Operating point lost with the sequencer in the loop
  At time zero d_cosim holds every output low, so each level shifter sees both
  inputs low and its latch has no defined state, and the operating point
  failed in the column bench. The column bench adds a 1 pS shunt on every node
  (rshunt), and the latches settle once the sequencer's idle state arrives.

Programming loop measured at the wrong operating point
  The first program_loop bench held Cb on the sink's mid-range replica, so the
  balancing sink did not take up the parked Msens's offset and the pixel
  carried about 1.1 uA at code 10. The margins it gave (45 to 47 degrees) were
  those of a 1 uA loop. The bench now balances first, holds Cb where the balance
  left it, and prints the pixel's current at the operating point (10 nA and
  1 uA within 1 %). The true margins are 60 to 88 degrees, and the crossover at
  10 nA and low mobility is only 0.04 MHz, which is why that line does not
  settle in 16 us.

Lines started before the bias had settled
  The column bench read a 10 nA line 2.4 nA high and Cb 100 mV apart from line
  to line. Its operating point fails (see above), so the run starts from a
  transient one, and the bias mirrors need about 6 us to settle, while the
  first line started at 1 us: Cb was recentred on a replica voltage that was
  still moving. The first line now starts at 10 us, and the trim bench waits
  the same 10 us before its first line. The level shifters' state with both
  inputs low is covered by the start-up bench (see below).

d_cosim does not restart
  A second transient after reset found the sequencer dead, since Icarus is not
  restarted. The column bench therefore ran two macros, one per mobility, on
  the same sequencer in one transient. It now runs one macro at the row's
  mobility, and each run is its own ngspice process.

Reg OTA tail twice its folding current
  At ff_hot every loop bench read a loop gain below one. The tail mirror of the
  Reg OTA was drawn at twice the ratio of its folding sources, so the pair took
  all of their current, the folding branches starved, and the OTA only worked
  at typical by a small margin. The tail is now 8 uA against 8 uA sources, so
  each folding branch carries 4 uA.

Sense node moved by 0.35 V over the corners
  R_ns and the reference resistor were rhigh, whose value moves strongly with
  the resistor corner and temperature, and the balanced ns level went from
  0.65 V at ff_hot to 1.32 V at ss_cold. Both are rppd now (0.93 to 0.97 V).

Sequencer clock in the event domain
  Making the 20 MHz clock with an XSPICE oscillator instead of an analog source
  halved the CPU of a line, but ngspice then rejected time steps after digital
  events that Icarus had already taken, and the run stopped with a time
  reversal in the co-simulation. The clock went back to an analog source, and
  is now made inside the co-simulated Verilog (see below).

Trim worked backwards, with steps twice the plan's
  The first trim bench found that a higher code programmed less current: the
  capacitor plates stepped up and raised the reference. The plates now rest at
  the 5 mV tap and step down, so a higher code raises the current, and the tap
  went from 10 to 5 mV for steps near 50 pA.

Gm too weak to slew at the slow corner
  At ss_cold and 3 cm2/Vs the 1 uA line ended 19 % low with the data line
  climbing 0.4 V/us. The NMOS switches that set Gm's levels sit near 2.2 V and
  barely conduct at 3.0 V, and at the mid level the input pair steers only
  about 4 uA of its 16 uA for the 0.2 V step that the DAC puts on ns. The level
  switches are PMOS now, and every program step opens with 20 cycles at the
  coarse level. The line ends +0.45 % at ss_cold.

Parked Msens follows the offsets of Reg and A1
  In the mismatch samples of the trim bench the balancing sink ran out of range
  on most samples. Msens is parked with its gate on a replica voltage and its
  source on NC, so a few mV of Reg offset (NC against vcol) or of A1 offset
  (gate against the replica) moves its current by gm_sens times that, several
  uA, which is more than the sink's +/-2 uA. Not fixed yet. A park that fixes
  Msens's current rather than its gate voltage, or a Reg that regulates the
  sense current, would remove it.

Regulate loop slow while Msens is parked
  The Reg loop has 100 degrees of margin but crosses at only 0.1 MHz, because
  the parked Msens presents 1/gm (about 2 kOhm) at NC instead of the current
  source load the plan assumed. Reg therefore leaves part of a column current
  step to the balancing loop. Not fixed yet.

Low-mobility error at the fast corner
  At ff_hot and 3 cm2/Vs the 1 uA line ends 1.4 % low (schematic, program
  bench), outside the 1 % that the typical row allows though inside the 2 % of
  error_1u. Not fixed yet.

10 nA at low mobility not settled
  The 16 us line at code 10 and 3 cm2/Vs ended 3.7 nA low at typical (trim and
  column benches). The data line has to climb from vpre (0.4 V) to about 0.64 V
  before the pixel carries 10 nA, and Gm only sees the 2 mV that the DAC puts on
  ns (10 nA times R_ns), so it drove about 90 nA into 6.5 pF and the data line
  rose at 14 mV/us for the whole line (6.2 nA at the end, program bench at tt).
  Removing the coarse level's degeneration raised the climb only to 18 mV/us
  (9.0 nA). A larger R_ns below code 128, as the plan has it, would raise the
  balancing loop's gain four times and lower the ns pole four times, and worked
  by hand that leaves the balancing loop with no margin at the present Gm
  levels, so it waits for the revised front. The sequencer now
  drives the DAC with eight times the code for the first 40 cycles of the
  program step of every code below 128. The data line then climbs at about
  0.12 V/us and reaches the pixel's 10 nA gate voltage at the end of that
  window, and the loop settles to the true code over the rest of the line. The
  trim search reads its slopes from cycle 134, after the boost. The 10 nA line
  now ends within 0.25 nA after trim at the three corners and both mobilities
  (trim bench, schematic).

Comparator reference slow to settle
  The first comparator drew its 1 V offset from 1 uA through 1 MOhm of rppd.
  The reference node charged through the resistor's own capacitance (about
  0.2 pF spread along it) and needed about 0.8 us after en, and for about 150 ns
  the output read high while the data line was still below the threshold. The
  offset is now 2 uA through 500 kOhm, which settles in 160 to 190 ns at the
  three corners for 1 uA more current (comparator bench, schematic).

Comparator bench stopped at ss_cold
  The bench's ib node sat between its NMOS sink and the cell's ib switch with only
  junction capacitance, and ngspice stopped with "timestep too small" where the
  ramp crosses the threshold. The bench now puts 20 fF of wire on the ib line and
  limits the ramp run to a 100 ns step.

Level shifters undefined with both inputs low
  With vdda up before vddl, both latch nodes of every level shifter rose with
  vdda, so out and outb both stayed low. Each PMOS switch, driven by outb, then
  closed: Reg drove Mreg's gate with Rz bypassed, Gm drove Cb and the data line,
  and every DAC bit split its current between NC and the dump. In the start-up
  bench at typical this lifted NC to 1.90 V before the sequencer's reset state
  arrived. Two series NMOS now hold h low while hb and outb are both high, and
  2 fF from hb to vdda makes hb lead on the ramp, so every shifter powers up
  with out low and outb high and every switch stays open. A keeper gated by hb
  alone left a half-way state with 28 uA through the output inverter, and one
  gated by outb alone fought Mp2 on every rising edge and moved the crossing of
  out and outb to as much as 85 % of vdda.

Start-up bench stopped where the level shifters switch
  The start-up bench stopped with a time step too small at 16.8 us at typical
  and 18.1 us at ss_cold, where the vddl ramp takes the five shifters whose idle
  state is high through their switching point together. With 50 ns steps, Gear
  and trapezoidal integration, with or without a 1 TOhm shunt on every node,
  each failed at one corner or another. The bench now limits the step to 10 ns
  and keeps the shunt, which costs little (218 s against 212 s at typical).

Column bench dominated by the analog clock
  The column bench cost 5.4 s of CPU per simulated microsecond for one macro
  at typical, against 2.3 to 2.9 s for the program bench, because every edge of
  the analog 20 MHz clock set breakpoints and crossed into d_cosim. The
  co-simulation top now makes the clock with a Verilog delay, and the bench
  costs 2.4 s per microsecond.

Inverting output bridge steps
  To let the operating point see the idle state, the first version made the
  partner of each phase with a dac_bridge whose out_high (0) is below its
  out_low (vddl). Such a bridge does not ramp but steps, and the column bench
  stopped with a time step too small at the first of those edges. The pairs are
  now made by a digital buffer and inverter ahead of one ordinary bridge.

Time reversal with the clock inside the Verilog
  With d_cosim's default delay of 1 ns, a phase that changed inside a longer
  analog step made d_cosim shorten that step after Icarus had already passed
  it. When the shortened step then failed to converge, ngspice went back behind
  Icarus, which printed a time reversal at 12.2 us. The delay is now 10 ns, the
  benches' largest step, so every output passes on without shortening a step.

Phase edges stopped the transient
  Without the analog clock the solver reached some phase edges in one long step,
  and the column bench stopped there with a time step too small, at the level
  shifters of reg and ref at typical and 30 cm2/Vs, or at a DAC bit where the
  boost of a low code ends. Every smaller step failed as well, and which edge
  failed changed with the step history. Each phase now passes 100 Ohm, as in
  the benches with PWL phases, and a marker bridge puts breakpoints 2 ns and
  1 ns ahead of every phase edge, as the clock's own edges did before.

XSPICE devices set trtol to 1
  ngspice lowers trtol from 7 to 1 for the whole circuit once any XSPICE
  device is present, so the program bench through d_cosim took about 1.4 times
  the CPU of its PWL version. Setting it back to 7 (xtrtol) brought the CPU
  back, but the program and column benches then stopped with a time step too
  small at the program step's first edge at ff_hot. The benches with the
  sequencer keep trtol at 1, and their figures at 1 uA move by under 0.01 %
  against the PWL runs at 7 (0.08 % at 10 nA).

Column bench started with the pixel on
  d_cosim holds every output low until Icarus runs, so the column bench solved
  its operating point with every phase low and both inputs of each level
  shifter low. The pixel then carried about 7 uA until the first line's reset,
  and that line balanced a different column than later ones. The co-simulation
  top now passes out only the member of each pair that is low at idle, and the
  operating point sees the idle state. The first line now matches the program
  bench within 0.01 nA. Because Cb is not fully recentred (sink_recentred), the
  10 nA line that follows moved by 0.18 nA at 30 cm2/Vs and Cb's spread fell
  from 219 to 121 mV.

Trim search read two codes backwards at ff_hot
  Once the front was drawn as sub-sheets, ngspice met its devices in another
  order, and the trim search at ff_hot read code 35 of the low-mobility core
  9 pA below code 34 and stopped on its own direction check. One trim step moves
  Cst1 by about 12 uV, while reltol=1e-4 allows about 90 uV of error on a 0.9 V
  node, so the readings of adjacent codes were at the simulator's resolution.
  The trim decks now run at reltol=1e-5. The same search then reads steps of 77
  to 89 pA between adjacent codes and ends on code 36 or 37 (trim bench at
  ff_hot, schematic), for about 1.5 times the CPU. The zero-data lines are read
  again from cycle 120, and only the code-1 calibration line from cycle 134.

Start-up bench stopped on the vddl ramp
  Once the co-simulated sequencer put out its idle state from the operating
  point, its high phases stood at 1.2 V at the kit buffers' inputs while their
  vddl was still ramping, which no sequencer on that supply can do, and after
  the front's device order changed the start-up bench stopped with a time step
  too small on a phase net at ff_hot. Each macro in the bench now sees the
  phases scaled to its own vddl, through 100 Ohm and 10 fF of wire. The bench
  then stopped at 18.1 us at ss_cold, where the level shifters of macro a flip
  together, and raising the iteration limit did not help. At reltol=1e-5 the
  bench passes at the three corners and both mobilities.

Internal net names lost in the redrawn leaves
  Drawn with wires instead of labels, the nets inside bias, reg_ota and dac took
  xschem's own names (net1 and so on), because xschem ignores a name set on a
  wire. No bench probes a net inside these cells, and each cell's netlist was
  compared device by device with the old one and its bench gives the same
  figures, so the names were left as xschem writes them. A net that a bench
  must probe is drawn with lab_wire, as on front's top sheet.

Park replica followed the offsets of Reg and A1
  With Msens parked on a replica voltage, the parked current was gm_sens times
  the offsets of Reg and A1, several uA across the mismatch samples, beyond the
  sink's +/-2 uA, and 11 of 12 samples of the trim bench could not be read.
  Msens is now parked as a diode (SWDIO) and A1, cut from its gate by SWSER,
  follows the gate. The trim bench prints the parked current less the balanced
  one: -0.14 to +0.14 uA over the 12 samples at tt, and all 12 are read.

Noise of Mb1's bias chain in both samples
  Mb1's gate came straight from MB0's diode, whose noise reached NS in the
  balance and the program sample, 12.5 to 17 nA in all. Mb1's gate and the
  sink cascode's gate are now sampled in cbpre and held to the end of the line,
  and RB is 15 kOhm. The noise bench gives 4.6 to 6.3 nA at tt, now led by
  Mreg's degeneration and flicker noise and the panel's banks.

Held Mb1 gate coupled the data line's swing
  With a 2 pF hold on Mb1's gate, a low-mobility pixel at ff_hot programmed
  -2.26 % (program bench, code 1000), against about 0 with the gate unheld:
  Cgd of Mb1 couples the move of NS in the program step into the held gate.
  Holding it on 3.1 pF gave -1.87 % and on 6.1 pF (CHB, 64 um square) -1.71 %,
  within the +/-2 % row but not the 1.5 % margin we aimed for. A cascode on Mb1
  would remove the coupling but has no headroom at NS.

Shunt conductance drained the holds in the transient benches
  The program, column and power benches put 1 pS from every node to ground
  (rshunt) so that the operating point would converge. Over a 16 us line this
  drained Cst2 and Mb1's held gate by about 10 uV, which is 2 nA of pixel
  current: the program bench gave 12.45 nA at code 10 where the trim bench,
  which has no shunt, implied about 10.6 nA, and the column bench missed
  function at tt. Without any shunt the line gives 9.85 nA, but the operating
  point at ss_cold fails. The transient benches now use 0.1 pS (rshunt=1e13),
  which converges there in the same CPU and drains a tenth as much; 0.01 pS
  also converged but took three times the CPU.
Programming error of -6 % on the first extracted core
  The first drawing of front ran every net on Metal3 tracks at 0.8 um pitch and
  Metal4 spines at the same pitch, with no regard to what lay beside them. On the
  extracted core the program bench read -6.1 % at low mobility and +1.7 % at
  high mobility (tt, code 1000, Icol 183 uA), against -1.0 % and +0.5 % for the
  schematic without its wire loads. With every coupling capacitor of front moved
  to vss the same run read 0.0 %, and keeping only the couplings of Mreg's gate
  and Cst2's plate brought back -6.6 %. Mreg's gm is near 0.4 mS, so 25 uV on
  the held gate is already 1 % of a 1 uA line, and a few fF to a moving net is
  enough. The held nets now keep an empty slot on each side of their tracks and
  spines, filled with a vss line, and the trim plates share one spine. The same
  bench then read -1.4 % and +1.4 %. Of what was left, the 2.7 fF between the
  gate and rego mattered most, because rego swings once the hold switch opens,
  so the gate now takes the first track over the switches. The bench then read
  -1.2 % and +1.1 %, and still does after CC was moved so that no held net's
  spine passes under its moving bottom plate. That is outside error_1u_typical,
  and it is listed as pending.
Low-mobility line still settling when the scan falls
  The 1 uA line at 3 cm2/Vs was thought to end on a static shortfall. The model
  bench's waveforms show that ns is still 2.1 mV (tt) to 3.5 mV (ff_hot) above
  the reference when the scan falls, 13 to 24 nA of pixel current short, and
  falling with a time constant near 1 us. The sequencer sends every code from
  128 up to Gm's fine level for the last 1 us, and at low mobility the loop is
  then too slow. No fix yet. The comparator's choice of level, once the macro
  uses it, keeps a large-overdrive pixel at the settling level.

Cb hold step four times larger through the level shifters
  With the balance switch driven by ideal 5 ns edges, the Cb hold step is
  0.05 mV. Through the kit buffer and the level shifter, as in the macro, the
  switch and its dummy no longer move together and the step is 0.30 to 0.50 mV,
  1.4 to 2.6 nA through the sink. The model bench now drives that switch pair
  through a buffer and a level shifter.

Extracted front outside +/-1 % at tt from phases and the data line
  After the held nets were shielded on each side, the extracted core still read
  -1.49 % and +0.76 % at tt (program bench, code 1000), against -0.82 % and
  +0.57 % for the schematic. Saving every front net at the end of balance and at
  the end of the program step showed Mreg's gate moving 29 uV and Mb1's held gate
  68 uV at low mobility. The cause was crossings, not side neighbours: the spines
  of Cst2's plate and CHB ran over the data-line and precharge switches at the
  start of the NMOS switch row, the spines of the data line, gmo, prog and rego
  crossed the gate's and the plate's tracks to the PMOS switches, and SWREG and
  SWBAL ran their held and swinging stubs side by side for up to 17 um. The held
  switches now sit apart from the swinging ones, the script keeps swinging spines
  off held tracks and away from Cst2 and CHB, short switches sit at the top of
  their row, the stubs of SWREG and SWBAL step apart, and rego is shielded as a
  quiet net. The bench reads +0.16 % and +0.80 % at tt, +0.79 % and +0.68 % at
  ss_cold and -0.78 % and +0.93 % at ff_hot.

Held nodes drained by the simulator at ss_cold
  The trim bench at ss_cold read the trimmed 10 nA line at +1.42 and +1.64 nA
  (schematic), while tt and ff_hot stayed within 0.42 nA. The line was searched
  at 27 C and read at -20 C, but temperature was not the cause. The program deck
  of that run, rerun at 27 C with the ss models, read +1.33 and +1.56 nA. The
  step that the balance switch leaves on Cb was -65 uV at -20 C and -54 uV at
  27 C, which is 0.04 nA at the sink's 4 uS, and the park step was -181 mV and
  -159 mV. What moved was time. Along the 16 us program step the pixel current
  climbed by about 0.13 nA/us, because every held node sagged linearly. From the
  start to the end of the step Mreg's gate fell 8.3 uV (1.34 nA more from Mreg),
  Cb 12 uV, Mb1's gate 11 uV, kcg 0.18 mV and rf about 60 uV. The search reads
  its slope early in a short line, so it never saw the sag.

  The sag came from ngspice, not from the circuit. At ss_cold the operating
  point failed, and after its transient fallback ngspice kept gmin (1 pS) from
  every node to ground for the whole run. A 1 pF test node at 2 V, added to that
  deck behind a switch, lost 2 pA. With gmin at 1e-15 the held nodes stayed flat,
  and at tt, where the operating point converges, they are flat too. The
  operating point failed because SWHK was an NMOS with its gate at vdda (3.0 V)
  and could not pass the 2.62 V of the cascode's diode stack. kcg was never
  sampled and floated at 2.11 V, wherever the fallback had left it. SWHK and its
  dummy are now PMOS, and MKD1 and MKD2 are 2 um wide, which puts kcg at 2.28 V
  at ss_cold, 2.12 V at tt and 1.96 V at ff_hot and leaves MPS5 0.7 V of
  headroom. The operating point now converges at all three corners. On the
  schematic the trim bench reads error_10n at -0.06 to +0.01 nA at ss_cold
  (code 25, residual 0.48 to 0.57 nA before trim), -0.04 to -0.02 nA at tt and
  -0.42 to -0.34 nA at ff_hot, and the ss_cold run takes 160 s of CPU instead
  of 242 s.

  The extracted core still misses error_10n by far, and it did so before this
  change. With the previous drawing the trim bench at tt stopped on its
  calibration, because the zero-data line already climbed at 18,460 V/s and
  code 1 did not add to it. With this change it reads 10.6 and 23.9 nA before
  trim at tt, the search ends on code 0, and the 10 nA lines read +37 and +42 nA.
  At ss_cold the search also ends on code 0, and the program step of the bench
  stopped on a time step below the print resolution of its data file (the same
  deck run whole reads +11.4 and +9.6 nA). At ff_hot the zero-data line climbs
  at 29,300 V/s and leaves the reading window, so the bench gives no figure
  there. In the ss_cold deck Mreg's gate falls about 65 uV during the program
  step on the extracted core, against 8 uV from the shunt on the schematic.
  Reg's output rego runs open once its hold switch opens, and it slews from
  1.39 V to 0.62 V during the program step. The drawing of that time coupled it
  to Mreg's gate with 1.66 fF and to Cst2's plate with 0.15 fF, which accounts
  for 68 uV on 20 pF. A long line sees more of that slew than the short search
  lines, so the trim cannot null it. These figures predate the redrawn switch
  rows, on which the residual before trim is +3.5 to +5.9 nA at tt. This is
  listed as pending.

Fault build collided in the kit's PCell library
  A fresh-clone CI run failed the circuit fault on the diode switch because its
  rebuild of the drawing stopped in IHP's PCell library, which writes and
  removes one fixed file in /tmp while it loads, while another fault's rebuild
  did the same. The run before it had passed the same faults. The Makefile now
  runs the layout script under a lock file, so the rebuilds take turns.

Sink recentred short of its reach down
  The sink bench found the sink recentred at 2.01 uA at tt, 1.90 uA at ss_cold
  and 2.09 uA at ff_hot on the schematic, and since the sink cannot go below
  zero it could not move 2 uA down at ss_cold. SWRP, the switch that powers the
  replica in cbpre, sat in MPS4's source. The sink bench's operating point with
  the replica probed read 20 to 29 mV across SWRP over the corners, which came
  off MPS4's gate drive and left the replica at 19.4 to 21.7 uA instead of about
  25 uA. SWRP now sits in MPS4's drain, and the sink recentres at 2.39 to 2.40 uA
  on the schematic and 2.42 to 2.43 uA on the extracted front.

Mid codes unsettled in the short line
  A whole-macro run with the drawn front programmed codes 30, 100, 127, 128 and
  300 in the 4 us address time 12 to 137 % off at 3 cm2/Vs, and 24 % off at
  code 30 at 30 cm2/Vs. The column bench now carries these lines and read 69,
  157, 184, 65 and 261 nA on the schematic at tt. Below code 128 the boost ran
  for 40 cycles and carried a low-mobility pixel far past its code, with 1.5 us
  left to come back. From 128 up there was no boost, and Gm times R_ns (about
  11 at the coarse level and 4 at the fine) was too small for a pixel whose gm
  is 0.5 uS at 128 nA, so the loop still slewed when the scan fell. In the model
  a boost of two to eight times the code, timed alone, met the bound over a
  window of two or three cycles at best, and not at every corner. Doubling R_ns
  for every code left the balancing loop 25 degrees at the coarse level and the
  program loop 40 degrees at code 1000 and high mobility. R_ns is now doubled
  below code 512 only (RNS2 and SWNS, on the new phase upper), codes below 256
  end both steps at the coarse level and codes 256 to 511 at the settling level,
  and Cb is 8 pF, which brings the balancing loop back to 55 degrees. The boost
  of a short line lasts 12 cycles. Code 128 still ended 1.75 % low at ff_hot,
  so codes 128 to 255 are boosted four times, which gives +0.12 %. The column
  bench reads the five lines between -0.15 and +2.1 nA of their codes at every
  corner and both mobilities (schematic, CI run), +1.45 nA at code 30. With 8 pF, Cb is recentred less completely in the 19 cycles of
  cbpre, and its spread over the column bench's lines rose from 0.1 mV to about
  4 mV at ss_cold, inside the 20 mV of sink_recentred.

Trim reach halved by the doubled R_ns
  Doubling R_ns below code 512 halved the current that one trim code moves,
  because the trim steps rf and the current moves by that step over R_ns: 37 to
  41 pA a code instead of 68 to 77 pA, so the search reached about 1.25 nA. The
  drawn front's zero-data residual at code 32 is about +1.9 to +3.5 nA at the
  corners. The trim bench on the extracted front with 12 mismatch samples at tt
  (make extracted; nine samples finished, three stopped on the bench's
  30-minute time-out on a loaded machine) ended the nominal part at code 0 with
  +1.03 and +1.26 nA left and its 10 nA line at +3.41 and +3.85 nA, and one
  sample at code 0 with +1.58 nA left and +3.44 nA at 10 nA.

  Quadrupling the tap RT gave about 160 pA a code on the schematic, but the
  extracted search at tt then stopped on its direction check, with code 16
  reading 0.018 nA below code 15. The extraction adds 0.9 to 1.5 fF from each
  plate's wiring towards rf against a 5 fF unit plate, and with the plates'
  perimeter this left code 32 with less charge than code 31. The plates now
  have a 21 fF unit in the same drawing area, where the wiring adds 1.2 to
  3.8 fF a plate, and RT is 1.9 kOhm (tap 8.6 mV). The schematic trim bench reads
  151 to 170 pA a code (about +/-5 nA) and error_10n within 0.21 nA at the three
  corners. On the extracted front the search now ends inside the range: codes
  18 at tt and 13 at ff_hot, residual within 0.05 nA after trim. The 10 nA line
  still reads +2.3 to +2.7 nA at tt and +3.4 to +4.0 nA at ff_hot: the zero-data
  slope of the 4 us search line does not show all of the drawn front's error in
  a 16 us line, and the cause is not found (extracted_in_loop).

Address time offered without the codes it leaves out
  The datasheet said that one address time programs 10 nA to 1 uA and offered
  the 4 us and 16 us lines with no word on which codes each serves. At 3 cm2/Vs
  the model's short line reads code 10 2.37 nA low at tt and 4.19 nA low at
  ff_hot, and codes from 512 to 629 at tt and to 821 at ff_hot up to 16.3 and
  26.3 nA low (make model-sweep), outside the function rows' bound. No row of
  the specification is missed by it, since the 10 nA row binds the 16 us line,
  but a user picking the short line for dark or upper codes at low mobility
  was led astray. The model page now lists the codes outside the bound by
  corner (a column written by the sweep), and the datasheet's opening and
  Line timing and the README say which codes the 4 us line leaves out and that
  only code 10 is shown programmed by the 16 us line (column and trim benches,
  schematic). The low codes stand in signoff/pending as low_codes.
