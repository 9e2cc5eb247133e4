Design review
=============

The plan was reviewed against the specification before design work started, and a second set of cases
was read from the plan and the specification later. Each finding below gives the failing case, its
severity, the fix and the testbench or run that covers it, with its state in this build. Figures are
from the schematic (every analog block as transistors, code and control through the level shifters).
"tt" means the figure was read at the typical corner with ``signoff sim``; the corner figures come from
the whole ``signoff run`` that CI makes, whose table is in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - R1
     - A common-mode step sees only each output's own picofarads, where a driver compensated by the
       piezo has about 7 degrees of margin, and in the differential mode the loop levels off instead
       of crossing.
     - serious
     - Each driver is stable on its own output capacitance: 20 pF Miller capacitor with a 125 kohm
       nulling resistor and a first stage degenerated to about 0.35 uS, so the loop crosses near
       1 kHz.
     - ``loop_driver`` probes drv P and drv N in turn in the full bridge at 1 nF and 10 nF, and both
       together as a common-mode probe (row ``stability_driver``). 77 degrees worst at tt.
   * - R2
     - Pulling both outputs to VSSA at power-down from code FF drives OUTN about 1 V below VSSA.
     - serious
     - ``bridge_clamp``: the drivers turn off and a 300 ohm switch shorts OUTP to OUTN, then a
       pull-down of about 100 nA takes the pair to VSSA.
     - ``powerdown`` enters from code FF at every corner and prints the lowest output voltage (row
       ``powerdown_entry``, at least -0.2 V). +0.2 mV at tt.
   * - R3
     - A start-up that senses missing core current injects all through power-down.
     - serious
     - pd arms the start-up (sense node low) and cuts its injector with a series switch, so it draws
       nothing in power-down and fires at the falling edge of pd.
     - ``powerdown`` prints the start-up branch current (row ``powerdown_startup``, 0.5 nA at tt);
       ``startup`` shows recovery from a supply dip with the channel enabled (0.14 ms at tt).
   * - R4
     - With VDD_LOGIC absent the shifters keep whatever state the VDDA ramp left.
     - serious
     - The shifters wake in a fixed state by sizing and capacitor asymmetry: PD to power-down, the
       others to 0. A weak cross-coupled NMOS pair holds the low node with no static current.
     - ``sequencing``: VDDA ramps in 10 us and in 1 ms with VDD_LOGIC absent, which arrives 1 ms
       after the ramp (rows ``sequencing_current``, ``sequencing_outputs``, ``sequencing_atest``).
       36 nA, 0.3 mV across the piezo and 1 mV on ATEST at tt.
   * - R5
     - Closing the VBG gate onto 100 pF at 0 V pulls VBG to tens of millivolts and stops the core.
     - serious
     - A follower, powered only while TPRE is high, precharges ATEST before the gate closes.
     - ``atest`` selects VBG, VREFL and VDAC in turn (row ``atest``, 0.16 mV worst at tt) and checks
       the unit PNP's emitter throughout (row ``atest_core``, 0.9996 of its value at tt).
   * - R6
     - SDA becomes valid too late for reads at 100 kHz with a 1 MHz clock.
     - serious
     - A 4 MHz system clock.
     - Not built yet: the register interface and its bench are on the pending list.
   * - R7
     - At 3.0 V, OUTP at code FF with 4% high gain reaches 2.595 V.
     - serious
     - Drivers swing to within 0.3 V of each rail at the slow corner (0.1 V to 2.9 V was read in the
       driver's own block runs).
     - ``function`` and ``transfer`` at the slow corner. ``swing`` holds both drivers with the gain
       network and the piezo at codes 00 and FF with every reference 4% low and 4% high (rows
       ``swing_margin``, at least 0.3 V, and ``swing_level``, at most 20 mV). 0.398 V to the upper
       rail and 4.7 mV worst error at slow, 0.489 V and 5.6 mV at fast.
   * - R8
     - Scaling by code/256 lands 1 LSB short at code FF.
     - minor
     - VCM - VREFL = 0.502 V, set by the reference divider with the ladder and Rs_n loads in place
       (0.50206 V at tt).
     - ``transfer`` prints ``gain_error_pct``; ``function`` reads code FF.
   * - R9
     - The gain-error budget left out about -0.8% of systematic terms.
     - minor
     - Bandgap amplifier offset sigma 0.40 mV, drv N loop gain above 50 dB.
     - ``transfer`` with 10 mismatch samples at every corner (row ``gain_error``); ``loop_driver``
       prints the drivers' low-frequency loop gain (``gain_drvn_db``, 52.6 dB at tt).
   * - R10
     - vgamp offset moves IOUT off the dump bus and bends the transfer.
     - minor
     - vgamp offset sigma 0.42 mV (75 samples at tt in its block runs).
     - ``transfer`` ``inl_lsb`` with 10 samples at every corner.
   * - R11
     - An NMOS input pair at 1.2 V keeps 0.15 V of tail headroom at the slow corner.
     - minor
     - PMOS pairs in the reference buffer, vgamp and the atest follower. The drivers keep an NMOS
       pair, because in weak inversion (W = 40 um, L = 2 um at 50 nA) its VGS is about 0.88 V at
       ss, -40 C, which leaves 0.33 V on the tail at 1.25 V.
     - The tail margin was read in the driver's block runs only. Printing the saturation margins in
       the loop testbenches is not done yet (pending).
   * - R12
     - Wired as first drawn, OUTP would stay at VCM for every code.
     - minor
     - VCM feeds vgamp (+), drv N (+) and drv P's Rg_p; drv P (+) is VDAC.
     - ``function`` at tt: 32 mV worst error over codes 00 to FF.
   * - S1
     - A write from code FF to 00 saturates both drivers while only picofarads hold the common
       mode, so one output could be pushed beyond a rail.
     - serious
     - None needed in this build: the case does not occur with these drivers. Both outputs slew
       together and stay between 0.43 V and 0.38 V below VDDA at every corner.
     - ``codestep`` writes FF to 00 in one step at every corner (rows ``codestep_low``, at least
       -0.2 V, and ``codestep_high``, at most 0.2 V above VDDA). Lowest output 0.428 V (fast),
       highest 0.38 V below VDDA (slow).
   * - S2
     - The follower needs TSEL to pick its node while TPRE is high, but the register table applied
       TSEL after the precharge.
     - serious
     - TSEL changes as TPRE rises and picks the follower's input at once; every output gate stays
       open while TPRE is high; TPRE falling closes the selected gate (decoded in ``atest_mux``).
     - ``atest`` drives that sequence. The register interface must follow it and is not built yet.

Gain error budget
-----------------

Every voltage that sets the transfer is VBG times a ratio of resistors, so the endpoint gain error is
the sum of the terms below. The systematic columns are read without mismatch from a copy of the
function testbench that also probes VBG, VDAC and both drivers' feedback nodes at the settled codes
00 and FF, each term given as its share of the 2.500 V differential span. The sigma column is an
estimate for each term from its devices' mismatch.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 10 33

   * - Term
     - tt
     - slow
     - fast
     - Sigma
     - Basis of the sigma
   * - VBG against 1.200 V
     - -0.00%
     - -0.06%
     - -0.35%
     - 0.37%
     - Bandgap amplifier offset, 0.40 mV multiplied by about 11 in the core
   * - VCM - VREFL against 0.50196 V x VBG / 1.20 V
     - +0.01%
     - -0.04%
     - +0.07%
     - 0.06%
     - Reference buffer pair, 0.6 mV on VBG (0.05%), and the divider's units (0.03%)
   * - Ladder Rf to R, with vgamp's gain
     - +0.01%
     - +0.00%
     - +0.02%
     - 0.055%
     - Rf of two units (0.049%) and the ladder's full-scale current (0.024% over 10 samples of the
       ladder testbench)
   * - Gain network ratios
     - +0.00%
     - +0.00%
     - +0.00%
     - 0.05%
     - 0.11% a unit, drv P 6:4 (0.043%) and drv N 5:2 (0.087%), each on half the span
   * - Drivers' loop gain
     - -0.02%
     - -0.01%
     - -0.04%
     - none
     - Read from the movement of each feedback node between codes 00 and FF
   * - Offsets
     - 0
     - 0
     - 0
     - 0.084%
     - vgamp, 0.42 mV on 502 mV. The drivers' offsets move both endpoints alike and leave the
       endpoint gain unchanged.
   * - Total
     - +0.00%
     - -0.12%
     - -0.29%
     - 0.39%
     - Root sum of squares

The lower leg of the reference divider is trimmed so that VCM - VREFL is 0.4183 of VBG with its real
loads: the ladder's input resistance (two of its units) and Rs_n (5 Mohm). The divider is built from
the ladder's own unit, so the ratio holds at every resistor corner. With the plan's allowance of
2.3 sigma for the worst of 10 samples, the budget gives about -1.2% at the fast corner against the
specification's 4%.

The transfer testbench reads the whole term with 10 mismatch samples:

.. list-table::
   :header-rows: 1
   :widths: 16 24 12 16 16

   * - Corner
     - Gain error
     - Sigma
     - INL, worst
     - DNL, worst
   * - slow
     - -1.01% to +0.59%
     - 0.48%
     - 0.44 LSB
     - 0.21 LSB
   * - fast
     - -1.26% to +0.58%
     - 0.54%
     - 0.28 LSB
     - 0.18 LSB

Without mismatch the slow corner reads -0.139%. The estimate leaves out the mismatch of the
bandgap's PNPs and resistors, and a sigma from 10 samples is itself uncertain by about 25%.

The ladder unit's own sigma was read in a block run outside CI: ngspice with the kit's tt_mm section
and 200 separate instances of each unit at 1 V, seed 1. The res_high_po_1p41 unit with l = 580 um
reads 0.069% (kit formula 0.072%), and the earlier res_high_po unit with w = 0.35 um and
l = 133.6 um reads 0.30%. Both have a mean of 133.9 kohm.
