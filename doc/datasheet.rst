Balcor column driver
====================

Balcor drives one column of an AMOLED panel with 2T1C pixels. In one address
time it programs the addressed pixel's drive TFT to a data current from 10 nA to
1 uA, set by a 10-bit code with a 1 nA LSB, while up to 183 uA of the other
pixels' current flows in the same column power line. At a pixel mobility of
3 cm2/Vs the 4 us address time leaves two groups of codes outside the function
rows' bound (the larger of 2 nA and 2 % of the code's current): code 10 about
2.4 nA low at tt and 4.2 nA low at ff_hot, with codes up to 16 outside at
ff_hot, and codes from 512 to 629 at tt and to 821 at ff_hot up to 16 nA low at
tt and 26 nA at ff_hot (model; see Line timing). The 16 us address time programs
code 10 within that bound at every corner (schematic); no run shows an address
time that programs the other codes of these groups. The column line is both the
supply and the sense line, so the panel needs no extra sense line or pixel
transistor. The analog core runs on sg13_hv at 3.0 to 3.6 V and the sequencer on
sg13_lv at 1.08 to 1.32 V, on IHP SG13G2, from -20 to 70 C. A 6-bit production
trim takes out the zero-data offset of each column.

The circuit is the current-feedback compensation loop of T. Charisoulis, "Wide
Bandwidth - High Accuracy Control Loops in the presence of Slow Varying Signals
and Applications in Active Matrix Organic Light Emitting Displays and Sensor
Arrays" (dissertation, Lehigh University, 2014), chapter 5, with a second
sampled loop that cancels what the first one leaves behind.

Block diagram
-------------

::

                   vdda
     Cst2 + Rz ─┬─ Mreg (rppd) ─────────────┬───── DAC (10 b, 1 nA LSB)
     Reg(NC, vcol) ┘                         │
                                     NC ══ column line ══ other pixels ══ pixel
     A1(NC, vcol) ── Msens ──────────┘    │                           ▲ gate
                  (parked as a diode)  balancing sink ◄── Cb           │
                       ns ── Mb1 (gate held), R_ns  ▲                  │
                       └──► Gm (ns against Cst1 + trim) ─┴─ or ─► data line
     clk, line, data ──► sequencer (sg13_lv) ──► level shifters ──► switches

Operation
---------

Each line runs four steps, all timed by the sequencer from a 20 MHz clock.

1. **Reset.** The addressed row's scan is on and the data line sits at vpre, so
   the previous frame's current in the addressed pixel is switched off. Cb is
   recentred on the sink's mid-range, and the bias of Mb1 and of the sink's
   cascode is sampled onto hold capacitors, where it stays to the end of the
   line.
2. **Regulate.** Reg, a folded-cascode OTA, sets Mreg to carry the whole column
   current with NC at vcol, while Msens is parked as a diode. Mreg's gate is
   then held on Cst2 (20 pF).
3. **Balance.** A1 takes over NC through Msens. The residual that the hold left
   in Mreg (charge injection and kT/C on Cst2) now flows through Msens into ns,
   and Gm, comparing ns with the reference on Cst1, drives Cb until the
   balancing sink has taken the residual out.
4. **Program.** The scan opens the addressed pixel, the DAC sources the data
   current into NC, and Gm drives the pixel's gate until the pixel's current
   takes the DAC's current back out of ns. Gm opens at its coarse level, and
   each code range ends at its own level, the level the balance ended at:
   codes below 256 stay at the coarse level, codes from 256 to 511 end at the
   settling level and codes from 512 at the fine level. R_ns is doubled below
   code 512 for the whole line, so that the loop keeps its speed at low codes,
   and codes below 256 open the program step at four or eight times their
   current for 12 cycles of a short line (40 of a long one).

Ports
-----

The macro is the subcircuit ``balcor`` in ``spice/balcor.spice``; the sequencer
(``rtl/sequencer.sv``) makes its phase inputs.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Domain
     - Function
   * - ``vdda``, ``vss``
     - supply
     - analog supply 3.0 to 3.6 V, ground
   * - ``vddl``
     - supply
     - logic supply 1.08 to 1.32 V for the phase buffers
   * - ``ibias``
     - vdda
     - 10 uA bias current into the macro
   * - ``vcol``
     - vdda
     - column voltage reference, 1.8 V
   * - ``vpre``
     - vdda
     - data-line precharge reference, 0.4 V
   * - ``nc``
     - vdda
     - column power line, to the panel
   * - ``dl``
     - vdda
     - data line, to the addressed pixel's gate through its scan TFT
   * - ``scan``
     - vddl
     - scan window for the panel's gate driver
   * - ``trim0`` to ``trim5``
     - vdda
     - trim code, static during a line
   * - ``p_*``, ``p_*_b``
     - vddl
     - phases and DAC bits from the sequencer, true and complement

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Min
     - Typ
     - Max
   * - vdda (V)
     - 3.0
     - 3.3
     - 3.6
   * - vddl (V)
     - 1.08
     - 1.2
     - 1.32
   * - Temperature (C)
     - -20
     - 27
     - 70
   * - Data current (nA)
     - 1
     -
     - 1023
   * - Other pixels' column current Icol (uA)
     - 0
     -
     - 183
   * - Column line
     -
     - 3 kOhm, 6 pF
     -
   * - Pixel mobility (cm2/Vs)
     - 3
     -
     - 30

Line timing
-----------

Times are clock cycles of 50 ns from the edge that starts the line. P is 70 for
a 4 us address time and 310 for 16 us. The full table with every phase is in
``doc/sequencer.rst``.

=========  =================  ==============================================
Step       Cycles             What happens
=========  =================  ==============================================
Reset      0 to 10            scan on, data line at vpre, Cb recentred and
                              the biases sampled until cycle 18
Regulate   11 to 42           Reg sets Mreg, Msens parked as a diode
Balance    46 to 89           Gm drives Cb through the balance switch
Program    92 to 91 + P       scan on, DAC on, Gm drives the data line
Release    92 + P to 101 + P  scan off, then Gm and the DAC disconnect
=========  =================  ==============================================

The shortest line period is 172 cycles (8.6 us) for a 4 us address time and 412
cycles (20.6 us) for 16 us. The first line after ``rst_n`` regulates 60 cycles
longer, because Cst2 starts from vdda at power-up.

Hold ``rst_n`` low for at least 5 us after vdda and vddl are both up. With a
shorter reset the first line after power-up can fail at Icol 183 uA, because
Mreg's gate is still on its way down from vdda when the hold opens.

Which codes each address time programs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 4 us address time programs every code within the function rows' bound (an
error within the larger of 2 nA and 2 % of the code's current) at 30 cm2/Vs.
At 3 cm2/Vs it leaves the codes below outside it (model, ``make model-sweep``,
Icol 183 uA, each corner's schematic block runs; ``doc/model.rst`` lists every
run of codes). Codes 3 to 9 lie below the data range. The upper group starts
at code 512, where the program step ends at Gm's fine level with R_ns single.

=========  ==============  ==================  ==============  ==================
Corner     Low codes       Code 10             Upper codes     Worst upper code
=========  ==============  ==================  ==============  ==================
tt         3 to 10         -2.37 nA            512 to 629      -16.3 nA (512)
ss_cold    3 to 7          -1.04 nA (inside)   none            -10.1 nA (512,
                                                               inside 10.2 nA)
ff_hot     3 to 16         -4.19 nA            512 to 821      -26.3 nA (512)
=========  ==============  ==================  ==============  ==================

The transistor runs of the 4 us line find the same where they reach: codes 30,
100, 127, 128 and 300 after a line at another code (function_mid_codes) and code
1000 (error_1u) are within the bound at every corner and both mobilities
(schematic, CI run); no bench of the CI run programs a code of either group in
the 4 us line.

The 16 us address time programs code 10 within the bound at every corner and
both mobilities: at Icol 183 uA untrimmed (trim code 32) in the column bench
(function), and after trim at Icol 10 uA within 0.21 nA in the trim bench
(error_10n), both on the schematic. With the extracted front the trimmed 10 nA
line of 16 us reads 2.3 to 4.0 nA high at tt and ff_hot (``signoff/pending``,
extracted_in_loop). No run programs codes 11 to 16 or codes 512 to 821 in the
16 us line, and the model covers the 4 us line only, so this datasheet names no
address time that programs those codes at 3 cm2/Vs.

Trim procedure
--------------

The tester trims each column at 27 C, at the vdda the part will run at, with
lines of the 4 us address time and Icol 10 uA, as the trim bench does (it
searches at each corner's vdda). The trim moves the programming reference on
Cst1 by a charge step at the start of the program step, so the programmed
current moves by the step over R_ns, whatever Icol is. Below code 512, where
the trim is searched, one code moves it by 150 to 170 pA, so the 64 codes span
about +/-5 nA (trim bench, schematic, three corners). From code 512, where
R_ns is single, a code moves it about twice as far. The steps are:

1. Program one line at code 0 and read the slope of the data line during the
   program step. With the pixel below threshold, the slope is the residual
   current into the data line's capacitance, with its sign.
2. Program one line at code 1 with the same trim code, and take the slope
   that 1 nA adds.
3. Search the 6-bit code from 32 by successive approximation on the sign of
   the residual, reading one code-0 line per bit.
4. Report the residual before trim (at code 32) and after, from the slopes.

``balcor/trim.py`` holds the search and ``benches/trim.py`` runs it on the
transistors.

Results
-------

The table is written by ``scripts/datasheet_results.py`` from the sign-off run
that CI makes, and gives each row's worst figure at each corner. The Source
column says whether a figure comes from the schematic, the extracted core or the
model. The noise figure is an estimate: ngspice has no periodic noise analysis,
so it is the output noise from ``.noise`` over each sampled loop's noise
bandwidth, plus the sampled kT/C on Cst2, Cb and the pixel capacitor, referred
to the pixel current. The panel's share is given beside it: in the same run the
noise at Icol 183 uA is 3.1 to 6.1 nA over the corners, of which the other
pixels' channel noise alone is 1.2 to 3.8 nA (noise bench, schematic), so the
noise row is not met (see ``signoff/pending``). The run is ``signoff run
signoff/balcor.toml`` as CI makes it, and every figure comes from the schematic
unless its Source says otherwise.

.. results begin

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - ss_cold
     - ff_hot
     - Mismatch (12 samples, tt)
     - Source
   * - sink_recentred
     - at most 20
     - mV
     - 0.047 to 0.049
     - 4.331
     - 0.959 to 0.96
     - not run
     - schematic
   * - function_mid_codes
     - at most 0
     - 
     - 0
     - 0
     - 0
     - not run
     - schematic
   * - sink_reach_down
     - at least 2
     - uA
     - 2.393
     - 2.386
     - 2.396
     - not run
     - schematic
   * - sink_reach_up
     - at least 2
     - uA
     - 4.505
     - 4.531
     - 4.448
     - not run
     - schematic
   * - sink_gm
     - at most 10
     - uS
     - 4.939
     - 4.816
     - 5.043
     - not run
     - schematic
   * - error_1u_typical
     - at least -1, at most 1
     - %
     - -0.6813 to 0.5717
     - not run
     - not run
     - not run
     - schematic
   * - error_1u
     - at least -2, at most 2
     - %
     - -0.6813 to 0.5717
     - -0.1025 to 0.5148
     - -1.695 to 0.5531
     - not run
     - schematic
   * - error_10n
     - at least -1.5, at most 1.5
     - nA
     - 0.006087 to 0.04188
     - -0.01346 to 0.03878
     - -0.2013 to -0.1918
     - not run
     - schematic
   * - error_10n_mismatch
     - at least -1.5, at most 1.5
     - nA
     - not run
     - not run
     - not run
     - -0.4354 to 0.4122
     - schematic
   * - residual_trimmed
     - at least -0.4, at most 0.4
     - nA
     - not run
     - not run
     - not run
     - -0.05597 to 0.07646
     - schematic
   * - error_1n_stretch (stretch)
     - at least -0.5, at most 0.5
     - nA
     - -0.7502 to -0.07208
     - -0.668 to -0.01237
     - -0.8637 to -0.3123
     - not run
     - schematic
   * - phase_margin_reg
     - at least 55
     - deg
     - 77.82 to 84.37
     - 80.53 to 88.38
     - 74.93 to 81.75
     - not run
     - schematic
   * - phase_margin_a1
     - at least 45
     - deg
     - 66.27 to 66.79
     - 72.71 to 73.3
     - 59.49 to 60.05
     - not run
     - schematic
   * - phase_margin_balance
     - at least 45
     - deg
     - 54.32 to 54.49
     - 55.36 to 55.58
     - 53.82 to 53.98
     - not run
     - schematic
   * - phase_margin_program
     - at least 45
     - deg
     - 67.41 to 85.48
     - 65 to 84.84
     - 69.89 to 86.21
     - not run
     - schematic
   * - noise_183u
     - at most 2.5
     - nA
     - 3.665 to 5.4
     - 3.095 to 4.706
     - 4.272 to 6.09
     - not run
     - schematic
   * - noise_10u_stretch (stretch)
     - at most 0.5
     - nA
     - 2.739 to 3.649
     - 2.289 to 3.175
     - 3.24 to 4.152
     - not run
     - schematic
   * - power_typical
     - at most 0.6
     - mW
     - 0.5647
     - not run
     - not run
     - not run
     - schematic
   * - function_typical
     - at most 0
     - 
     - 0
     - not run
     - not run
     - not run
     - schematic
   * - function
     - at most 0
     - 
     - 0
     - 0
     - 0
     - not run
     - schematic
   * - startup
     - at most 0
     - 
     - 0
     - 0
     - 0
     - not run
     - schematic
   * - model_agreement
     - at least -0.5, at most 0.5
     - %
     - -0.04763 to 0.04056
     - -0.08722 to 0.05881
     - -0.06462 to 0.3364
     - not run
     - schematic
   * - sequencer_bench
     - at most 0
     - 
     - 0
     - not run
     - not run
     - not run
     - RTL
   * - sequencer_reset
     - at most 0
     - 
     - 0
     - not run
     - not run
     - not run
     - RTL
   * - sequencer_setup_slack
     - at least 0
     - ns
     - 8.383
     - not run
     - not run
     - not run
     - RTL
   * - sequencer_hold_slack
     - at least 0
     - ns
     - 0.098
     - not run
     - not run
     - not run
     - RTL
   * - sequencer_route
     - at most 0
     - 
     - 0
     - not run
     - not run
     - not run
     - RTL

.. results end

Plots
-----

The plots are made by ``scripts/datasheet_plots.py`` from the files of the same
sign-off run, and by the model's own page (``doc/model.rst``).

.. image:: datasheet_settling.png
   :alt: data line and pixel current over one 1 uA line

One line at code 1000, Icol 183 uA, 4 us, typical corner, both mobilities.

.. image:: datasheet_trim.png
   :alt: residual before and after trim over the mismatch samples

Zero-data residual before and after trim over the 12 mismatch samples, each
sample with its two cores (mobility 3 and 30), trim bench at tt (schematic).

.. image:: model_error.png
   :alt: model error against code at both mobilities

Error against code at both mobilities (model). This plot and the next come from
``make model-sweep`` and ``make model-noise`` on the revised front, with the
parameters from the model bench's block runs at each corner (schematic).

.. image:: model_noise.png
   :alt: model noise against Icol

Noise against Icol with the panel's share apart (model).

Layout
------

.. image:: front_layout.png
   :alt: drawn column front

The column front is drawn by ``layout/front.py`` from the kit's PCells, 253 um by
260 um, with A1's input pair in common centroid, Mreg interdigitated, the
capacitors as arrays of unit cap_cmim and the NMOS switches in a guard ring.
``signoff run signoff/balcor_front.toml`` finds no DRC error and an LVS match.
The rows above simulate the schematic. On the extracted front (``make
extracted``) the error at code 1000 and Icol 183 uA is +0.17 % and +0.75 % at tt,
+0.74 % and +0.59 % at ss_cold and -0.77 % and +0.88 % at ff_hot (3 and
30 cm2/Vs), so error_1u_typical and error_1u are met there (drawing before the
trim plates were enlarged). On the current drawing the trim at 27 C reaches the
zero-data residual (+1.9 to +3.1 nA before trim) and leaves it within 0.05 nA,
but the 10 nA line then reads +2.3 to +2.7 nA high at tt and +3.4 to +4.0 nA at
ff_hot, against the 1.5 nA of error_10n (ss_cold not run), as ``signoff/pending``
states.

